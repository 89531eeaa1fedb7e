# Pulse generator

## 1. Design

`pulsegen` makes the track pulse, the steering windows of the three cell groups (D, F and C) and
the two CMFB phases of clatune from the 320 MHz clock (cycle 3.125 ns). A cycle counter runs
through a frame of N = 16 cycles (50 ns) in the high range or N = 128 cycles (400 ns) in the low
range. Cycle k of a frame is the clock period that follows its rising edge k. Code and range are
sampled only on the edge that starts cycle 0, and a frame always runs whole on the values sampled
there.

Every cell samples in the same cycle, the last of the frame. Each steering window ends at the
rising edge that starts that track cycle, so no window crosses a frame boundary and a change of
code or range can neither cut a window short nor stretch one. On the frame start edge the widths
come straight from the code pins, so a window that opens in cycle 0 (on_f at n = 15 in the high
range) already has the new code.

The widths of the D and C windows are counted in half cycles and taken from `pulsegen_table.sv`. A
window with an odd count opens at the falling clock edge in the middle of a cycle. That first half
cycle comes from a falling-edge flop that stays high for a whole cycle, and the window is the OR of
it and a rising-edge flop. The two overlap by half a cycle, so the OR cannot glitch. on_d and on_c
are driven through that OR gate, and every other output comes straight from a flop.

## 2. Ports

The ports of `pulsegen` are listed below.

| port      | direction | function                                                      |
|-----------|-----------|---------------------------------------------------------------|
| clk       | in        | 320 MHz clock                                                 |
| rst_n     | in        | reset, active low, asserted asynchronously                    |
| range     | in        | 0 for the high range (N = 16), 1 for the low range (N = 128)  |
| code[3:0] | in        | tuning code n, codes 0 and 1 act as 2                         |
| trk       | out       | track, every cell                                             |
| on_d      | out       | steer, group D (damping)                                      |
| on_f      | out       | steer, group F (input and feedback)                           |
| on_c      | out       | steer, group C (coupling)                                     |
| cm1, cm2  | out       | CMFB phases of both op-amps                                   |

## 3. Frame schedule

With w = max(n, 2), the outputs are high in the cycles below, in both ranges.

| output | high                                                             |
|--------|------------------------------------------------------------------|
| trk    | cycle N − 1                                                      |
| on_f   | cycles N − 1 − w to N − 2                                        |
| on_d   | the last DAMPING_HALF(w) half cycles before cycle N − 1          |
| on_c   | the last COUPLING_HALF(w) half cycles before cycle N − 1         |
| cm1    | cycles 1 and 2                                                   |
| cm2    | cycles 7 and 8                                                   |

An even count of h half cycles opens its window on the rising edge of cycle N − 1 − h/2. An odd
count opens it on the falling edge in cycle N − 2 − (h − 1)/2.

## 4. Width table

`pulsegen_table.sv` holds the package `pulsegen_table` with the functions DAMPING_HALF(w) and
COUPLING_HALF(w), each a case statement with one entry for every value of w. The tables are
functions rather than array parameters, because Icarus reads neither packed nor unpacked array
parameters. In this form the file also reads in Verilator and in Yosys, with either `read_slang`
or `read_verilog -sv`. It is written by `make table` (`python3 -m clatune_meas.table` from
`python/`) from the block figures in `doc/block_figures_typ.txt`, and must be read ahead of
`pulsegen.sv`. Entries 0 and 1 repeat entry 2.

Every entry must lie between 2 and 30 half cycles. At 30 the window fills cycles 0 to 14 of a
high-range frame, and a single half cycle cannot be made without running into the track cycle.
The module holds any entry outside that range to the nearer limit.

## 5. Reset

While rst_n is low every output is low, so all cells dump and none tracks. Assertion clears every
flop at once. The release is retimed by two flops. Counting as edge 1 the first rising edge of clk
that samples rst_n high, edges 1 and 2 leave every output low, and edge 3 starts cycle 0 of the
first frame, where code and range are sampled. The first trk is therefore high from edge N + 2. In
the Verilator co-simulation every flop starts at zero, which holds the generator in reset, so a run
that never asserts rst_n also starts its first frame on edge 3.

## 6. Co-simulation

`make cosim` builds `build/cosim/pulsegen_cosim.so` for the XSPICE `d_cosim` model. It runs the
Verilator steps of ngspice's `vlnggen` script on `pulsegen_table.sv`, `pulsegen_cosim.sv` and
`pulsegen.sv`. The wrapper has one input vector and one output vector, and the shim maps element 0
of each vector in the SPICE instance to the most significant bit. The instance therefore lists its
nodes in the order below.

| vector  | SPICE order                              |
|---------|------------------------------------------|
| input   | clk rst_n range code3 code2 code1 code0  |
| output  | trk on_d on_f on_c cm1 cm2               |

In the benches (`benches/gen.sp`) the clock reaches the wrapper as a digital node from an XSPICE
`d_osc`, so only the generator's output edges break the analog solution, and every transient caps
its step at 0.5 ns so that those edges keep their time. A regenerated table changes the library,
so `make cosim` must be run again after it. The library
alone, run through ideal bridges in ngspice, gave the same half cycles as the testbench at codes 12
and 14, including the falling-edge start of on_c at code 12.

Each `tran` in a deck restarts the Verilator model from its zero state. Note that `reset`
discards every earlier `alter`, so each step of a deck must set all four code sources again.

## 7. Verification

The self-checking testbench `tb/pulsegen_tb.sv` runs the generator inside the real-number model
(`model/clatune_model.sv`) in Verilator. It compares all six outputs in every half cycle with
`tb/pulsegen_reference.sv`, a reference written from the frame schedule of section 3 and the reset
of section 5, which takes only the entries of the table functions from the generator's sources. It
covers every code of both ranges (codes 0 and 1 checked to give the high time of code 2), code and
range changes at and around the frame start, in the track cycle and inside the windows, reset
asserted inside a frame in either clock phase and either range, a reset shorter than a cycle, a
release cut short, reset from time zero and a seeded random sequence. It prints `failures = N`.

The reset test `tb/pulsegen_reset_tb.sv` runs in Icarus Verilog from the unknown power-up state of
every flop. Reset is asserted with the clock stopped low, stopped high and running, and as a pulse
shorter than a cycle, and the stopped-clock cases are reset again from the middle of a frame. Every
output sample that differs from the reference while reset holds or in the cycles after its release
counts, an unknown or high-impedance one included, and the test prints `x_after_reset = N`. `tb/run_gen.sh` builds and runs both and is the
gen bench of the sign-off, whose rows gen_bench and gen_reset require zero.

`tests/test_pulsegen.py` builds the RTL with `verilator --binary` and the file-driven testbench
`tests/pulsegen_driver.sv`. It logs the outputs before and after both edges of every cycle and
compares them with a Python model of the schedule, which reads its widths from the table file. The
cases are listed below.

| case         | content                                                                  |
|--------------|--------------------------------------------------------------------------|
| code         | every code in both ranges                                                |
| code change  | changes at a frame start, one edge after it, in the track cycle and inside the windows |
| range change | the same positions for a change of range                                 |
| reset        | assertion just after a window opens in either range, a one-cycle reset, a release cut short |
| power up     | no reset pulse, as in the co-simulation                                  |
| random       | a seeded sequence of codes, ranges and resets                            |

The timing cases run on the committed table and on a test table with an odd count at every entry,
written to `build/tests/pulsegen/`. A third test table with entries outside 2 to 30 checks the
limits.

The module must also pass `verilator --lint-only -Wall` and Yosys with `read_slang`, reading
`pulsegen_table.sv` first.
