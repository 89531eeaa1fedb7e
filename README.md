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

Every cell tracks its input in the last cycle of the frame and holds it for the rest, and its
gate plate opens before its far plate. Every steering window ends in the cycle before that common
sample, so each frame is one step of a forward-Euler state equation and both ranges follow the
same equations per frame. The input and feedback windows are n cycles wide. The damping and
coupling windows take their widths in half cycles from a table (`rtl/pulsegen_table.sv`) that
removes the forward-Euler warping. `make table` computes it from the per-frame poles with the
block figures that the model bench measures at the typical corner (`doc/block_figures_typ.txt`),
then centres codes 4 to 15 between slow_cold and fast transistors and passives at 1.32 V and
-40 C, from the block figures and every code's measured tracking at those two corners.

The product's datasheet is `doc/datasheet.rst`. It gives the pins, the frame timing and the
window table, code and range changes and reset, the electrical characteristics over the corners
and in mismatch, the real-number model, the generator's verification and flow, and the drawn cell.

## 1. Results

The rows of the specification are listed below at the typical corner (tt, 1.2 V, 27 C),
slow_cold (ss, 1.08 V, -40 C, slow passives) and fast_hot (ff, 1.32 V, 105 C, fast passives).
Every figure comes from run T, `.ci/run` on a clean clone of commit 89460d0, which runs
`signoff run` on `signoff/clatune.toml`, `signoff/review.toml` and `signoff/dtgm.toml`. The
analog figures are transistor-level simulations in ngspice with the drawn `dtgm` extracted and
every other block as schematic with estimated wire loads, and the generator in Verilator through
d_cosim. signoff marks these rows as schematic in its own tables, because only `dtgm` is drawn.

| row | limit | typ | slow_cold | fast_hot | source |
|-----|-------|-----|-----------|----------|--------|
| tuning, worst of n = 4 and 8 against n = 15 | at most 5 % | 0.91 % | 4.44 % | 1.56 % | extracted |
| tuning over five mismatch samples | at most 5 % | 0.42 to 1.42 % | | | extracted |
| range, low over high fc at n = 15 against 1/8 | at most 5 % | 0.95 % | 2.02 % | 2.90 % | extracted |
| Q at n = 8 | 0.636 to 0.778 | 0.668 | 0.684 | 0.662 | extracted |
| Q at n = 8 over five mismatch samples | 0.636 to 0.778 | 0.660 to 0.678 | | | extracted |
| HD3, 300 mVppd at 500 kHz, n = 15 | at most -45 dBc | -50.2 dBc | -48.7 dBc | -47.1 dBc | extracted |
| input noise at 200 kHz, n = 15, estimate, worst of -40, 27 and 105 C | at most 50 nV/rtHz | 42.3 | 42.2 | 42.7 | extracted |
| op-amp phase margin, worst of three load states and three temperatures | at least 55 deg | 75.3 deg | 78.7 deg | 73.2 deg | extracted |
| op-amp common-mode phase margin, same | at least 55 deg | 69.3 deg | 71.3 deg | 67.3 deg | extracted |
| analog power, generator excluded | at most 6 mW | 5.93 mW | | | extracted |
| fitted fc at n = 8 (main_typ) | 720 to 880 kHz | 789 kHz | 709 kHz, no limit | 846 kHz, no limit | extracted |
| DC gain at n = 8 | -1 to +1 dB | +0.02 dB | +0.04 dB | -0.00 dB | extracted |
| model fc at n = 8 against the transistors | at most 5 % | 0.91 % | 1.43 % | 1.35 % | model and extracted |
| generator's self-checking bench, mismatches | 0 | 0 | | | logic |
| reset test, outputs wrong or unknown after reset | 0 | 0 | | | logic |
| generator setup slack, slow and fast Liberty, 5 % derate | at least 0 ns | 0.201 ns | | | routed layout |
| generator hold slack, same | at least 0 ns | 0.075 ns | | | routed layout |
| generator violations after detailed routing | 0 | 0 | | | routed layout |
| op-amp phase margin at 1.08 and 1.32 V, project row | at least 55 deg | 75.1 deg | 76.0 deg | 72.0 deg | extracted |
| op-amp common-mode phase margin at 1.08 and 1.32 V, project row | at least 55 deg | 69.0 deg | 70.8 deg | 67.3 deg | extracted |
| HD3 with fast passives, both supplies at 1.08 V, 105 C, project row | at most -45 dBc | | | -45.3 dBc | extracted |
| tuning with fast passives, both supplies at 1.32 V, -40 C, project row | at most 5 % | | | 4.32 % | extracted |
| every code 4 to 14 against n = 15 at the same crossing, project row | at most 5 % | | | 4.53 % (n = 5) | extracted |
| Q at n = 15, project row | 0.636 to 0.778 | 0.712 | 0.748 | 0.711 | extracted |
| gate plate open before the far plate, project row | at least 50 ps | 146 ps | 246 ps | 98 ps | extracted |
| V_CM switch on after both plates open, project row | at least 1 ps | 158 ps | 320 ps | 98 ps | extracted |
| model Q at n = 8 against the transistors, project row | at most 3 % | 4.49 %, missed | 5.50 %, missed | 4.95 %, missed | model and extracted |
| track residual, worst position, project row | at most 5 % | 15.8 %, missed | 24.8 %, missed | 15.0 %, missed | extracted |

Every row of the specification is met at every corner and in the mismatch run. The stretch rows
gate nothing and miss: HD3 misses -55 dBc at every corner, and the noise misses 35 nV/rtHz at 27
and 105 C (34.4 nV/rtHz at -40 C). The op-amp rows take the worst of both integrators in
the three load states of the frame (track cycle, window and dump), and the project's rows read
them again at both ends of the supply. HD3 keeps least margin with fast transistors and
passives, both supplies at 1.08 V and 105 C, and a project row reads it there. The tuning keeps
least margin between slow_cold and fast transistors and passives at 1.32 V and -40 C, where two
project rows read the codes bench (every code 4 to 15). The window table is centred between
those two corners from their measured tracking, and C1 is 88 pF, which narrows the spread
between them (design failures, section 1.13). Two project rows are missed and stand in
`signoff/pending`. The track residual is left by A1 still moving at the sample after the charge
that its two sampling cells draw in the one track cycle. The op-amp's compensation zero sits near
the crossover with every cell holding, so that no load state loses its margin, and A1 recovers
from the kick more slowly than a lower zero would allow (datasheet, section 4.5). The model's Q is
4.5 to 5.5 % above the transistors' (datasheet, section 7). The drawn cell passes
`signoff/dtgm.toml` (DRC clean, LVS matched, its charge row), and the four planted faults
(`tests/faults/`) were caught.

## 2. Use

The main job simulates the step at n = 8 at the typical corner and plots it in
`build/step8_typ.png`. Its simulation took 120 to 123 s of CPU time at commit 23f2d89, three
runs beside three others:

    make sim

CI runs the test suite and the sign-off:

    make test

`make test` installs the Python packages of `requirements.txt`, builds the generator's d_cosim
library (`make cosim`) and the extraction of the drawn cell, runs pytest, and then runs
`signoff run` whole on every configuration in `signoff/`. It passes on SIGNOFF PASS or SIGNOFF
OPEN only. The other targets are listed below.

| target | function |
|--------|----------|
| `make typical` | every bench of the specification's rows at typical, one after another, with the steps plotted in `build/step_typ.png` |
| `make gen` | the generator's self-checking bench and reset test (`tb/run_gen.sh`) |
| `make flow` | the stock OpenROAD flow of the generator (`flow/run.sh`) |
| `make figures` | the model bench at typical and at the two corners that the table is centred over, which keeps their block figures in `doc/block_figures_*.txt` |
| `make tracking` | the codes bench (every code 4 to 15) at those two corners, which keeps the tracking in `doc/tracking_*.txt` |
| `make table` | the window table from those records (`rtl/pulsegen_table.sv`) |
| `make model-sweep` | stepped sines and steps of every code of both ranges on the model, outside CI (`doc/model_sweep.csv` and plots) |
| `make sweep` | steps of every code of both ranges on transistors at typical, outside CI (`doc/sweep_typ.csv` and plot) |
| `make compare` | the model's steps against the transistors' at every code, from the last two sweeps |
| `make crossed` | each block's shortest bench and the HD3 bench at the crossed corners of `signoff/crossed/crossed.toml`, outside CI |
| `make plots` | the datasheet's step, tracking, model-step and noise plots from the last `make signoff` |
| `make layout`, `make extract` | the drawn cell and its extraction with fingers merged |

`signoff` is the project's sign-off and a tool that the project needs. Its last line is the
verdict: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in
`signoff/pending`, which `make test` prints. The tools are listed below.

| tool | use |
|------|-----|
| signoff | the sign-off of `signoff/clatune.toml` (the specification's rows), `signoff/review.toml` (the project's rows) and `signoff/dtgm.toml` (the drawn cell) |
| ngspice 45 with XSPICE d_cosim | every analog bench |
| IHP SG13G2 PDK under `$PDK_ROOT` | models, standard cells, Liberty and PCells |
| KLayout with its Python module | the cell's layout script |
| Verilator 5 | the generator in ngspice, the real-number model and the generator's bench |
| Icarus Verilog 13 | the generator's reset test |
| OpenROAD-flow-scripts with Yosys (`read_slang`) and OpenROAD | the generator's flow |
| Python 3 with numpy, scipy, pytest, matplotlib (`requirements.txt`) | measurement code, tests, plots |
| make, g++ | the build |

## 3. Sources

The project is laid out as listed below.

| folder | content |
|--------|---------|
| `spice/` | one hand-written SPICE file per analog block |
| `benches/` | ngspice decks of every bench, their post scripts and the model bench |
| `rtl/` | the pulse generator, its window table and the d_cosim wrapper (`rtl/README.md`) |
| `model/` | the real-number model and its testbench (`model/README.md`) |
| `tb/` | the generator's self-checking bench, its reference and the reset test |
| `flow/` | the generator's OpenROAD flow (`flow/README.md`) |
| `layout/` | the layout script of `dtgm` |
| `python/clatune_meas/` | fits, figures, the per-cycle calculation and the table command |
| `signoff/` | sign-off configurations, the locked limits and the pending list |
| `tests/` | pytest, test inputs (`tests/cases/`) and planted faults (`tests/faults/`) |
| `tools/` | sweeps, plots and the finger merge of the extraction |
| `doc/` | datasheet, design review, design failures, per-cycle tables and plots |

## 4. CI time

`.ci/run` on a clean clone of commit 89460d0 (run T) passed in 4105 s with 348.7 CPU-minutes on
8 cores, over both aims (35 minutes and 150 CPU-minutes), and the aim stands in
`signoff/pending`. Most of it is the machine: the n = 8 step of commit 4b34ca8, the last commit
before the codes bench, took 204 s of CPU time alone on it right after run T, against 120 to
123 s in run J's time, and every bench of run T took 1.6 to 2 times its run J minutes. The
design's own share is the codes bench, whose twelve steps took 15.1 minutes with four at once
(about 35 CPU-minutes at run J's speed), pytest, which rose from about 2 to 4.7 minutes with the
table's centring tests, and 6 % more CPU for the n = 8 step with C1 at 88 pF and the new table
(216 s against 204 s, the same machine). The earlier record follows. Run Q, on commit aee4e65,
passed in 2020 s with 161.9 CPU-minutes, runs N and P within both aims (138.5 and 139.8
CPU-minutes), and run J in 1921 s with 160.0 CPU-minutes. On 2 cores run T's 348.7 CPU-minutes
would take at least 175 minutes, past CI's 120.

The minutes of each run of run T, printed by `make signoff`, are listed below by bench.

| configuration | part | bench | runs | minutes |
|---------------|------|-------|------|---------|
| clatune | rows | tuning | 8 | 143.2 |
| clatune | rows | hd3 | 4 | 29.1 |
| clatune | rows | range | 3 | 25.0 |
| clatune | rows | model (two simulations at once) | 3 | 19.9 |
| clatune | rows | opamp | 27 | 19.8 |
| clatune | rows | codes (four simulations at once) | 1 | 15.1 |
| clatune | fault | cint2_digits (tuning at typ) | 1 | 13.3 |
| clatune | rows | power | 1 | 9.3 |
| review | rows | cell | 3 | 8.2 |
| dtgm | rows | dtgm | 3 | 7.0 |
| clatune | fault | miller_cap (opamp) | 9 | 5.6 |
| clatune | rows | flow | 1 | 4.4 |
| clatune | rows | noise | 9 | 1.8 |
| clatune | rows | clkdrv | 3 | 1.0 |
| clatune | rows | gen | 1 | 0.7 |
| clatune | fault | window_off_by_one (gen) | 1 | 0.6 |
| all runs | | | 78 | 303.9 |

### 4.1 Profile of a filter run

The n = 8 step of the tuning bench at typical (2.22 us, 44 frames) was profiled with
`.options acct` on the machine of run E, one run at a time beside at most eight others on the 8
cores. The results are
listed below. Device evaluation takes 85 % of the analysis time and the matrix factor 8 %, so the
cost is the number of transistors times the Newton iterations. Each step bench saves five vectors.

| run | transistors | accepted / rejected time points a frame | iterations a frame | CPU | fc, Q |
|-----|-------------|------------------------------------------|--------------------|-----|-------|
| stage 4 driver, kept (main at 5936056) | 396 | 318 / 88 | 1352 | 324 s | 796.15 kHz, 0.6964 |
| the same without the 0.5 ns step cap | 396 | 290 / 91 | 1333 | 334 s | 796.35 kHz, 0.6961 |
| the same with the stage 3 driver (no trkg phase) | 316 | 254 / 56 | 1008 | 197 s | 796.94 kHz, 0.6916 |
| stage 3 as it was (10d963d, relative tolerance 1e-3) | 316 | | | 266 s | 797.41 kHz, 0.6918 |
| steering gated by trkb in place of the delay line, not kept | 364 | 301 / 81 | 1246 | 305 to 352 s | 796.77 kHz, 0.6975 |

The generator makes 12 output edges a frame. Each trk edge then switches seven stages one after
another in each of the four drivers, and each window edge three, so the time points cluster in
the nanosecond after each edge. d_cosim reported "XSPICE time is behind vtime" 38 times in the
stage 4 step and 25 times with the gated steering, 79 to 86 times in a whole tuning run, each where
the analog time fell back behind the generator after a rejected step. A whole tuning run (7.66 us)
took 18.2 CPU-minutes at typical with four other runs beside it.

Stage 3's own n = 8 step cost 266 s on that machine, so the rise to stage 4 was about a fifth,
not the threefold that the earlier runs suggested. A driver without the delay line took 8 % of
the iterations, but it opened the n = 15 windows late and moved the tracking at slow_cold to
5.35 %, so it was not kept (section 1.10 of the design failures). The rest of the cost is the
filter itself, about 2.2 CPU-minutes per simulated microsecond, and the specification's runs
simulate about 114 us of the whole filter (three corners of tuning, range, hd3 and the model's
step, five mismatch samples, the power run and the C2 fault's tuning run).

Simulator settings were compared on the same steps against the bench's own settings. None that
saves time keeps every fit within 0.1 %, so none is taken. The figures are listed below.

| setting | iterations | fit against the bench's settings |
|---------|------------|----------------------------------|
| `method=gear` | +24 % (stage 3 driver) | not read |
| `trtol=20` | unchanged | unchanged |
| `chgtol=2e-14` | -13 % at n = 8, -15 % at n = 4 | fc within 0.04 % at n = 4 and 8, but 0.11 % low at n = 15 (high range) |
| `chgtol=5e-14` | -26 % at n = 8, -29 % in the range bench, -31 % in hd3 | Q at n = 15 0.3 % high, range error 0.16 point, HD3 0.14 dB |
| `chgtol=5e-14 reltol=3e-3` | -32 % at n = 8 | Q at n = 8 0.09 % high, not read at n = 15 |

A 0.6 us step took 72 to 77 s of CPU time alone, 55 to 63 s with six others beside it and 74 to
82 s with eight to ten others, so the load on the 8 cores raises a run's CPU time by a tenth at
most. Stage 4's CI ran its
three configurations at once with every core each, up to 24 runs. `make signoff` now gives the
filter's configuration every core but one and runs the others one after another on that core.

### 4.2 Minutes by bench in run J

The minutes of each run of run J, printed by `make signoff` (`tools/run_times.py`, the wall time
of each run on its own core), are listed below by bench.

| configuration | part | bench | runs | minutes |
|---------------|------|-------|------|---------|
| clatune | rows | tuning | 8 | 75.8 |
| clatune | rows | hd3 | 4 | 16.6 |
| clatune | rows | range | 3 | 14.6 |
| clatune | rows | model (two simulations at once) | 3 | 10.6 |
| clatune | rows | opamp | 27 | 10.1 |
| clatune | fault | cint2_digits (tuning at typ) | 1 | 7.3 |
| review | rows | cell | 3 | 5.1 |
| clatune | rows | power | 1 | 4.8 |
| clatune | fault | miller_cap (opamp) | 9 | 3.2 |
| dtgm | rows | dtgm | 3 | 2.7 |
| clatune | rows | flow | 1 | 2.3 |
| clatune | rows | noise | 9 | 1.1 |
| clatune | rows | gen | 1 | 0.5 |
| clatune | rows | clkdrv | 3 | 0.5 |
| clatune | fault | window_off_by_one (gen) | 1 | 0.3 |
| all runs | | | 77 | 155.6 |

The minutes are each run's wall time. They leave out pytest (about 2 minutes), the builds, DRC
and LVS. The opamp bench runs 27 times, nine for the specification's rows at each corner's own
supply and eighteen for the project's rows at 1.08 and 1.32 V.
