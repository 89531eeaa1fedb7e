# clatune

clatune is a fully differential second-order Butterworth lowpass for the analog baseband of a
multi-standard receiver on IHP SG13G2. Its cutoff is set only by the duty cycle of four identical
sampled transconductor cells: each cell samples its input on a hold capacitor once a frame and
steers its output current into an integrator for part of the frame, so Gm_eff = Gm0 n/N. A
SystemVerilog pulse generator on a 320 MHz clock makes the windows. Range and code are pins: the
high range covers 0.2 to 1.5 MHz (N = 16, 50 ns frames) and the low range 25 to 187.5 kHz
(N = 128), with n = 2 to 15.

```
          input Gm1              C1                          C2
 vin ─50Ω─[S/H]─Gm─►┬──────────||───────┐   coupling Gm2   ┌───||───┐
                    ├─► A1 ──────────── V1 ──[S/H]─Gm─►─────┴─► A2 ──┴── V2 = vout ─► 2 pF
   damping Gm3  ◄──[S/H]── V1           │                           │
   feedback Gm4 ◄──[S/H]── V2 ──────────┴───────────────────────────┘

 clk 320 MHz ─► pulsegen ─► trk, on_d, on_f, on_c ─► clkdrv x4 ─► cell switches
                          └► cm1, cm2 ─► SC-CMFB of A1 and A2
 ibias 20 uA ─► bias tree, V_CM, V_B ─► every block
```

Every cell tracks its input in the last cycle of the frame and holds it for the rest. Every
steering window ends in the cycle before that common sample, so each frame is one step of a
forward-Euler state equation and both ranges follow the same equations per frame. The input and
feedback windows are n cycles wide. The damping and coupling windows take their widths in half
cycles from a table (`rtl/pulsegen_table.sv`) that removes the forward-Euler warping, computed by
`python3 -m clatune_meas.table` from the per-frame poles and centred on transistor steps.

## 1. Results

Every figure below comes from transistor-level simulation in ngspice with the generator in
Verilator through d_cosim. No figure comes from the real-number model, which is not built yet.
Two runs are quoted:

| run | netlist | made by |
|-----|---------|---------|
| extracted | the drawn `dtgm` extracted by Magic with its fingers merged (`make extract`), every other block as schematic with estimated wire loads | `.ci/run` on a clean clone of commit 07b0853 (`signoff run` on `signoff/clatune.toml`, `signoff/review.toml` and `signoff/dtgm.toml`); the clean-clone run of 461c120 and `make signoff` at 67b2cab gave the same figures |
| schematic | every block as schematic with estimated wire loads | `signoff run signoff/clatune.toml` and `signoff run signoff/review.toml` at commit ccc93b4 |

signoff marks each row's netlist as schematic in its tables also in the extracted run, because
only `dtgm` is drawn. The rows of the specification and the project's own rows are listed below,
each as extracted (schematic) at the typical corner (tt, 1.2 V, 27 C), slow_cold (ss, 1.08 V,
-40 C, slow passives) and fast_hot (ff, 1.32 V, 105 C, fast passives).

| row | limit | typ | slow_cold | fast_hot | bench |
|-----|-------|-----|-----------|----------|-------|
| tuning, worst of n = 4 and 8 against n = 15 | at most 5 % | 0.77 (0.63) % | 3.46 (3.66) % | 2.27 (2.12) % | tuning |
| range, low over high fc at n = 15 against 1/8 | at most 5 % | 0.68 (0.61) % | 1.23 (1.08) % | 3.01 (2.96) % | range |
| Q at n = 8 | 0.636 to 0.778 | 0.692 (0.692) | 0.705 (0.706) | 0.685 (0.685) | tuning |
| HD3, 300 mVppd at 500 kHz, n = 15 | at most -45 dBc | -49.7 (-49.9) dBc | -48.2 (-48.2) dBc | -46.1 (-46.0) dBc | hd3 |
| input noise at 200 kHz, n = 15, estimate, worst of -40, 27 and 105 C | at most 50 nV/rtHz | 42.3 (42.4) | 42.3 (42.3) | 42.8 (42.9) | noise |
| op-amp phase margin, worst temperature | at least 55 deg | 71.9 (71.9) deg | 74.6 (74.6) deg | 70.2 (70.2) deg | opamp |
| op-amp common-mode phase margin, worst temperature | at least 55 deg | 69.7 (69.6) deg | 71.8 (71.7) deg | 67.6 (67.5) deg | opamp |
| analog power, generator excluded | at most 6 mW | 5.53 (5.52) mW | | | power |
| fitted fc at n = 8 (main_typ) | 720 to 880 kHz | 797 (794) kHz | 709 kHz, no limit | 850 kHz, no limit | tuning |
| DC gain at n = 8 | -1 to +1 dB | +0.03 (+0.04) dB | +0.05 (+0.05) dB | +0.05 (+0.06) dB | tuning |
| Q at n = 15, project row | 0.636 to 0.778 | 0.722 (0.721) | 0.749 (0.748) | 0.724 (0.722) | step15 |
| track residual, project row | at most 5 % | 6.5 (6.8) %, missed | 15.1 (15.7) %, missed | 4.6 (4.9) % | cell |

The stretch rows are printed and gate nothing: HD3 misses -55 dBc at every corner and the noise
misses 35 nV/rtHz except at -40 C (34.6 to 34.7 nV/rtHz). The fixed-seed mismatch run of the
tuning bench (five samples at the typical corner) gave the figures below.

| row | limit | extracted | schematic |
|-----|-------|-----------|-----------|
| tuning over five mismatch samples | at most 5 % | 0.50 to 1.00 % | 0.48 to 1.02 % |
| Q at n = 8 over five mismatch samples | 0.636 to 0.778 | 0.691 to 0.706 | 0.685 to 0.700 |

Every binding row of the specification that is on transistors is met at every corner and in the
mismatch run, on the extracted cell. The track residual, a budget of the plan kept as a project
row, is missed at typical and slow_cold and stands in `signoff/pending` after three recorded
attempts. The model, the generator's bench, its reset test and its flow are not built yet and
stand there too.

The fitted cutoffs of the extracted run are listed below (tuning bench).

| corner | fc at n = 4 | fc at n = 8 | fc at n = 15 | Q at n = 15 | tracking at n = 4 and 8 |
|--------|-------------|-------------|--------------|-------------|-------------------------|
| typ | 401.4 kHz | 797.4 kHz | 1506.7 kHz | 0.722 | -0.09 and -0.77 % |
| slow_cold | 359.5 kHz | 708.8 kHz | 1302.9 kHz | 0.749 | +3.46 and +2.00 % |
| fast_hot | 423.1 kHz | 849.9 kHz | 1623.6 kHz | 0.724 | -2.27 and -1.85 % |

The power bench of the extracted run reads V_CM = 299 mV and V_B = 122 mV after the supply ramp
(213 mV after 1 us and 295 mV after 2 us), and 4.61 mA from the supply.

The drawn cell (`doc/dtgm_layout.png`, from `layout/dtgm.py`) is 212.4 um by 166.6 um and passes
`signoff run signoff/dtgm.toml`: DRC clean, LVS matched, and its own row, the charge of an
8-cycle window against twice a 4-cycle one, within 0.16 % at every corner (limit 1 %).

![The drawn dtgm cell](doc/dtgm_layout.png)

The step responses of the tuning bench at the typical corner in the extracted run are plotted
below (`tools/plot_step.py`, which `make sim` also runs on its own records).

![Step responses at the typical corner](doc/step_typ.png)

### Every code

`make sweep` stepped every code of both ranges on transistors at the typical corner, with the
extracted cell, at commit 461c120 (record `doc/sweep_typ.csv`, plot below). Every code from 4 to
14 tracks n/15 within -0.76 to +1.77 %, and Q stays within 0.674 to 0.750 at every code from 2 to
15 of both ranges (aim within 4 % and 0.65 to 0.76). Code 2 reads -3.8 % (high) and -2.9 % (low).

![Tracking error and Q of every code](doc/sweep_typ.png)

### Crossed corners

Each block's shortest bench was run once at three crossings that the specification's ranges
allow beyond its three corners (`make crossed`, outside CI, at commit 67b2cab with the driver
bench's operating point). The figures are listed below.

| figure | ss, 1.08 V, -40 C, fast passives | ff, 1.08 V, 105 C, slow passives | ff, 1.32 V, -40 C, slow passives |
|--------|----------------------------------|----------------------------------|----------------------------------|
| Q at n = 15 (limit 0.636 to 0.778) | 0.777 | 0.713 | 0.705 |
| fc at n = 15 | 1866 kHz | 1124 kHz | 1404 kHz |
| op-amp PM, CM PM, lag | 74.0 deg, 68.3 deg, 2.48 ns | 79.8 deg, 73.0 deg, 4.76 ns | 68.8 deg, 77.5 deg, 2.21 ns |
| Gm0, track residual | 1.234 mS, 9.3 % | 1.014 mS, 11.1 % | 1.197 mS, 4.6 % |
| V_CM, V_B | 239 mV, 99 mV | 328 mV, 135 mV | 345 mV, 142 mV |
| cell tail V_SD, pair V_SD, load V_DS | 522, 239, 319 mV | 545, 227, 308 mV | 697, 318, 305 mV |
| driver edges, crossing, overlap | 206, 82, 200-204 ps | 108, 32, 128-137 ps | 67, 13, 83-89 ps |

No block stopped working. Q at n = 15 comes within 0.001 of its limit with fast passives at the
slow cold corner, where the fast passives raise fc by 43 % over slow_cold and V_CM falls to
239 mV, because V_CM and V_B are a bench current times an rppd. The track residual and the
driver's budgets miss at the crossings as at the locked corners. The driver bench at ff, 1.32 V
and -40 C first had no operating point, because its cell's gate plates floated, and now starts
them at vb and vcm.

## 2. Use

The main job simulates the typical corner and writes the step-response plot:

    make sim

CI runs the test suite and the sign-off:

    make test

Both install the Python packages of `requirements.txt` and build the generator's d_cosim library
(`make cosim`) first. `make test` runs pytest and then `signoff run` whole on every configuration
in `signoff/`, and it passes on SIGNOFF PASS or SIGNOFF OPEN only. `make sweep` steps every code of
both ranges on transistors at the typical corner, outside CI, and writes `doc/sweep_typ.csv` and
`doc/sweep_typ.png`. `make crossed` runs each block's shortest bench at the crossed corners of
`signoff/crossed/crossed.toml`, outside CI. `make layout` draws the transconductor cell into
`build/layout/dtgm.gds`, and `make extract` extracts it and merges its fingers for the filter
benches.

`signoff` is the project's sign-off and a tool that the project needs. Its last line is the
verdict: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in
`signoff/pending`, which `make test` prints. The tools are listed below.

| tool | use |
|------|-----|
| signoff | the sign-off of `signoff/clatune.toml` (the specification's rows), `signoff/review.toml` (the project's rows) and `signoff/dtgm.toml` (the drawn cell) |
| ngspice 45 with XSPICE d_cosim | every bench |
| IHP SG13G2 PDK under `$PDK_ROOT` | models, standard cells and PCells |
| KLayout with its Python module | the cell's layout script |
| Verilator | the generator in ngspice, and its tests |
| Python 3 with numpy, scipy, pytest, matplotlib (`requirements.txt`) | measurement code, tests, plots |
| make, g++ | the build |

## 3. Blocks

Every block is one hand-written SPICE file in `spice/`. The leaves are listed as cells in the
sign-off configurations, and the levels above are included by the benches. The next table gives
each block and its figures against the plan's budgets.

The figures come from the extracted run of section 1 (cell bench of `signoff/review.toml`, opamp
and power benches of `signoff/clatune.toml`) and, for the driver, from
`signoff sim signoff/clatune.toml clkdrv --corner CORNER` at commit 5efd619, where the driver
loads the extracted cell. Each entry reads typ / slow_cold / fast_hot.

| block | file | content | figures, typ / slow_cold / fast_hot | plan |
|-------|------|---------|-------------------------------------|------|
| `dtgm` | `spice/dtgm.sp`, drawn by `layout/dtgm.py` | level-shifting sample on 8 pF cap_cmim a side with the gate plate at vb and half-size dummies, PMOS pair in source-tied wells with split 250 uA tails and R_S = 1 kohm between the sources, NMOS loads biased from a replica half-cell, NMOS steering to iout or vcm | Gm0 1.148 / 1.133 / 1.110 mS; previous sample left 1.8 / 6.0 / 1.1 %; kick on A1 8.4 / 10.5 / 9.2 %, of which 4.7 / 9.2 / 3.5 % is left at the end of the track cycle | 1.0 mS; residual below 5 % |
| `opamp` | `spice/opamp.sp` | two-stage Miller op-amp, PMOS input with cascodes, push-pull output with a capacitive level shift to the PMOS, 8 pF Miller capacitor with a 0.68 kohm rppd, SC-CMFB on cm1 and cm2 | PM 71.9 / 74.6 / 70.2 deg and CM PM 69.7 / 71.8 / 67.6 deg, worst of -40, 27 and 105 C; lag 3.22 / 3.31 / 3.18 ns at 27 C and 2.30 to 4.62 ns over -40 to 105 C; A0 68.6 / 68.6 / 68.2 dB at 27 C and at least 63.2 dB; 1.05 / 1.02 / 1.07 mA | PM and CM PM at least 55 deg, lag 2 to 5 ns, A0 at least 60 dB |
| `integ` | `spice/integ.sp` | op-amp with cint to the opposite output, C_VG = 8 pF and R_VG = 2 kohm a side; C1 = 84 pF and C2 = 192 pF (`.param cint1`, `cint2`) | fc at n = 8 of 797 kHz at typical with the table | 84 and 192 pF as a start |
| `clkdrv` | `spice/clkdrv.sp` | trk by two inversions and trkb by three with a crossing latch, 100 um output PMOS; on and onb from a cross-coupled NAND pair that overlaps at both edges | edges 101 / 197 / 75 ps; trk-trkb crossing 26 / 85 / 14 ps; on/onb overlap 122-130 / 197-203 / 91-99 ps; on delay asymmetry 37 / 57 / 31 ps, driving the extracted cell | edges below 120 ps, crossing within 30 ps, overlap 20 to 100 ps |
| `bias` | `spice/bias.sp` | NMOS mirror tree from the 20 uA bench current, V_CM and V_B as 10 uA into rppd behind NMOS followers with matched diodes | V_CM 295 / 288 / 292 mV, V_B 122 / 119 / 121 mV; cell tail V_SD 624 / 458 / 821 mV, pair V_SD 268 / 305 / 193 mV, load V_DS 308 / 317 / 306 mV | V_CM 0.30 V and V_B 0.12 V within 15 mV; tail at least 0.32 V, load 0.27 V |
| `clatune` | `spice/clatune.sp` | four dtgm, two integ, four clkdrv and the bias block, with estimated wire loads on its own nets | see section 1 | |
| `pulsegen` | `rtl/pulsegen.sv`, `rtl/pulsegen_table.sv` | trk in cycle N - 1, windows ending in cycle N - 2, coupling and damping widths in half cycles from the generated table, CMFB phases in cycles 1-2 and 7-8 | run in ngspice through `benches/gen.sp` with a 150 ps flop delay and kit buffers on every output | |

The misses of the plan's budgets are the driver's edges and crossing at slow_cold, its overlap at
typical and slow_cold, its on delay asymmetry, and the track residual at slow_cold and typical.
The driver's misses are paid for in the tuning rows, which hold at every corner. The residual row stands in `signoff/pending` with its three recorded
attempts (`doc/design_failures.rst`, section 1.7).

## 4. Measurement

`python/clatune_meas` is the measurement code of the benches' post scripts. Every step is
launched inside a track cycle. The fit starts at that sample, reads the output once a frame at the
rising edge of `trk` (the windows have ended and the hold capacitors' kick has not begun), holds
the offset at the reading before the step, and fits a lowpass biquad step of free gain, f0, Q and
dead time, the dead time free from -1 to +2 frames. The reported fc is the fitted f0. The same
fitter serves the per-cycle calculation (`python3 -m clatune_meas.percycle`, run from `python/`),
whose tables are kept in `doc/percycle.rst`.

The noise figure is an estimate, because ngspice has no periodic noise analysis. The noise bench
runs `.noise` on one cell in its on phase (track closed, output steered) and on each integrator
with its loads. The post script adds the N/n folding of the cells' white noise, each cell's
sampled kT/C and the op-amp output noise that the cells hold. The damping and coupling cells
sample A1 at the same instant, so A1's held noise is one error on V1, referred to the input by
abs(j w C1)/Gm1.

The transient benches give the gate plates of the cells and the integrator outputs their
operating point with `.ic`, so the operating point is solved by gmin stepping. The power bench
instead ramps the supply from zero and shows the start-up.

## 5. CI time

`.ci/run` on a clean clone of commit 07b0853, alone on the machine, took 943 s on 8 cores. Its
pytest part took 57 s, and the three sign-off configurations ran side by side: the
specification's rows of `signoff/clatune.toml` took 831 s, the project's rows 260 s and the drawn
cell about 160 s. The transient benches dominate, above all the eight tuning runs (three corners
and five mismatch samples, 7.7 us of simulation each, about 5.5 CPU-minutes each). The bench
clock is a digital source and every transient caps its step at 0.5 ns, so a simulated
microsecond costs about 0.7 CPU-minutes against 3.5 in the first cut. An earlier clean-clone run
of commit 461c120 took 1385 s while three ngspice runs of `make sweep` shared the machine, with
the same figures. A machine with 2 cores was not tried.
