# Pulse generator

## 1. Design

`pulsegen` makes the track and steer pulses of the three cell groups (D, F and C) and the two
CMFB phases of clatune from the 320 MHz clock (cycle 3.125 ns). A cycle counter runs through a
frame of N = 16 cycles (50 ns) in the high range or N = 128 cycles (400 ns) in the low range.
Code and range are sampled only on the edge that starts cycle 0 of a frame.

Each ON window has its own down-counter, loaded with n when the window opens. A window that runs
past the end of its frame therefore keeps the width of the frame that opened it, and a change of
code or range never gives a runt or a stretched pulse. Every output is driven directly by a flop.

## 2. Ports

The ports of `pulsegen` are listed below.

| port      | direction | function                                           |
|-----------|-----------|----------------------------------------------------|
| clk       | in        | 320 MHz clock, outputs change on its rising edge   |
| rst_n     | in        | reset, active low, asserted asynchronously         |
| range     | in        | 0 for the high range (N = 16), 1 for the low range (N = 128) |
| code[3:0] | in        | width n of the ON windows, codes 0 and 1 act as 2  |
| trk_d     | out       | track, group D (damping)                           |
| on_d      | out       | steer, group D                                     |
| trk_f     | out       | track, group F (input and feedback)                |
| on_f      | out       | steer, group F                                     |
| trk_c     | out       | track, group C (coupling)                          |
| on_c      | out       | steer, group C                                     |
| cm1, cm2  | out       | CMFB phases of both op-amps                        |

## 3. Frame schedule

Cycle c of a frame is the clock period that follows the rising edge starting it. The outputs are
high in the cycles below, the same cycle numbers serving both ranges.

| output | high in cycles (mod N) |
|--------|------------------------|
| trk_d  | N − 1                  |
| on_d   | 0 to n − 1             |
| trk_f  | 4                      |
| on_f   | 5 to n + 4             |
| trk_c  | 11                     |
| on_c   | 12 to n + 11           |
| cm1    | 1 and 2                |
| cm2    | 7 and 8                |

In the high range, on_f and on_c run into the next frame at large n (on_f at n = 15 covers cycles
5 to 15 and 0 to 3). Each group's ON window ends before its next track cycle at every code.

## 4. Reset

While rst_n is low every output is low, so all cells dump and none tracks. The release of rst_n
is retimed by two flops. Counting as edge 1 the first rising edge of clk that samples rst_n high,
edges 1 and 2 leave every output low, and edge 3 starts cycle 0 of the first frame (on_d rises,
and code and range are sampled). In the Verilator co-simulation every flop starts at zero, which
is the reset state, so a run that never asserts rst_n also starts its first frame on the third
edge.

## 5. Co-simulation

`make cosim` builds `build/cosim/pulsegen_cosim.so` for the XSPICE `d_cosim` model. It runs the
Verilator steps of ngspice's `vlnggen` script on `pulsegen_cosim.sv`, a wrapper with one input
vector and one output vector. The shim maps element 0 of each vector in the SPICE instance to the
most significant bit, so the instance lists its nodes in this order:

| vector  | SPICE order                                             |
|---------|---------------------------------------------------------|
| input   | clk rst_n range code3 code2 code1 code0                 |
| output  | trk_d on_d trk_f on_f trk_c on_c cm1 cm2                |

The benches use the subcircuit `gen` in `benches/gen.sp`, which senses its inputs at vddd/2, runs
the library through `d_cosim`, gives the outputs 100 ps edges and drives each through a kit
`sg13g2_buf_1` at transistor level. The deck defines the model at top level:

```
.model pulsegen_cosim d_cosim simulation="$ROOT/build/cosim/pulsegen_cosim.so"
```

The fixture was run alone, with 5 fF on each output, a clock of PULSE(0 vddd 0 50p 50p 1.5125n
3.125n), rst_n rising from 10.00 to 10.05 ns and `tran 20p`. Edge 3 after the release is the
clock edge at 18.75 ns. The timing at each corner is given below.

| corner              | first frame start (on_d at vddd/2) | clk to output at vddd/2 |
|---------------------|------------------------------------|-------------------------|
| tt, 1.2 V, 27 °C    | 19.908 ns                          | 1.13 ns                 |
| ss, 1.08 V, −40 °C  | 19.942 ns                          | 1.17 ns                 |
| ff, 1.32 V, 105 °C  | 19.889 ns                          | 1.11 ns                 |

The CPU time of the fixture alone over 1 µs at tt depends on the time step of the run, as the
next table shows.

| run                                   | time points per µs | CPU per simulated µs |
|---------------------------------------|--------------------|----------------------|
| `tran 20p 1u`                         | 55,800             | 47 s                 |
| `tran 100p 1u`                        | 18,600             | 19 s                 |
| `tran 100p 1u`, gear, reltol 1e-4     | 28,000             | 28 s                 |

Note that 1.0 ns of the clock-to-output delay is the default `delay` of `d_cosim`. Almost all of
the CPU time is spent in the eight buffers, since the bridges and the Verilator model alone took
0.4 s per µs.

Each `tran` in a deck restarts the Verilator model from its zero state. A sequence of `tran`,
`reset`, `alter` of the code sources and a second `tran` gave the same waveforms as a fresh run
with that code, to the last digit, for codes 4, 8 and 15, and so did the same sequence without
`reset`. Note that `reset` discards every earlier
`alter`, so each step must set all four code sources again.

## 6. Verification

`tests/test_pulsegen.py` builds the RTL with `verilator --binary` and a file-driven testbench,
and compares the outputs before and after every rising edge with a Python model of the schedule.
It covers n = 2, 8 and 15 in both ranges, code and range changes in mid-frame, codes 0 and 1,
reset in the middle of a window that spans two frames, and a seeded random sequence.
