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
and nothing else.

The product's datasheet is `doc/datasheet.rst`. It gives the pins, the frame timing and the
window table, code and range changes and reset, the electrical characteristics over the corners
and in mismatch, the real-number model, the generator's verification and flow, and the drawn cell.

## 1. Results

The rows of the specification are listed below at the typical corner (tt, 1.2 V, 27 C),
slow_cold (ss, 1.08 V, -40 C, slow passives) and fast_hot (ff, 1.32 V, 105 C, fast passives).
Every figure comes from run C, `.ci/run` on a clean clone of commit 6a31fee, which runs
`signoff run` on `signoff/clatune.toml`, `signoff/review.toml` and `signoff/dtgm.toml`. The
analog figures are transistor-level simulations in ngspice with the drawn `dtgm` extracted and
every other block as schematic with estimated wire loads, and the generator in Verilator through
d_cosim. signoff marks these rows as schematic in its own tables, because only `dtgm` is drawn.

| row | limit | typ | slow_cold | fast_hot | source |
|-----|-------|-----|-----------|----------|--------|
| tuning, worst of n = 4 and 8 against n = 15 | at most 5 % | 2.31 % | 2.22 % | 4.55 % | extracted |
| tuning over five mismatch samples | at most 5 % | 1.91 to 2.61 % | | | extracted |
| range, low over high fc at n = 15 against 1/8 | at most 5 % | 1.50 % | 2.59 % | 3.69 % | extracted |
| Q at n = 8 | 0.636 to 0.778 | 0.696 | 0.716 | 0.687 | extracted |
| Q at n = 8 over five mismatch samples | 0.636 to 0.778 | 0.691 to 0.707 | | | extracted |
| HD3, 300 mVppd at 500 kHz, n = 15 | at most -45 dBc | -50.0 dBc | -48.2 dBc | -46.2 dBc | extracted |
| input noise at 200 kHz, n = 15, estimate, worst of -40, 27 and 105 C | at most 50 nV/rtHz | 42.6 | 42.6 | 43.1 | extracted |
| op-amp phase margin, worst temperature | at least 55 deg | 71.9 deg | 74.6 deg | 70.2 deg | extracted |
| op-amp common-mode phase margin, worst temperature | at least 55 deg | 69.7 deg | 71.8 deg | 67.6 deg | extracted |
| analog power, generator excluded | at most 6 mW | 5.59 mW | | | extracted |
| fitted fc at n = 8 (main_typ) | 720 to 880 kHz | 796 kHz | 706 kHz, no limit | 848 kHz, no limit | extracted |
| DC gain at n = 8 | -1 to +1 dB | +0.03 dB | +0.06 dB | +0.04 dB | extracted |
| model fc at n = 8 against the transistors | at most 5 % | 1.21 % | 2.15 % | 2.19 % | model and extracted |
| generator's self-checking bench, mismatches | 0 | 0 | | | logic |
| reset test, outputs wrong or unknown after reset | 0 | 0 | | | logic |
| generator setup slack, slow and fast Liberty, 5 % derate | at least 0 ns | 0.254 ns | | | routed layout |
| generator hold slack, same | at least 0 ns | 0.076 ns | | | routed layout |
| generator violations after detailed routing | 0 | 0 | | | routed layout |
| Q at n = 15, project row | 0.636 to 0.778 | 0.685 | 0.722 | 0.680 | extracted |
| gate plate open before the far plate, project row | at least 50 ps | 146 ps | 246 ps | 98 ps | extracted |
| V_CM switch on after both plates open, project row | at least 1 ps | 158 ps | 320 ps | 98 ps | extracted |
| model Q at n = 8 against the transistors, project row | at most 3 % | 4.85 %, missed | 6.26 %, missed | 5.50 %, missed | model and extracted |
| track residual, worst position, project row | at most 5 % | 21.2 %, missed | 30.0 %, missed | 20.8 %, missed | extracted |

Every row of the specification is met at every corner and in the mismatch run. The stretch rows
gate nothing and miss: HD3 misses -55 dBc at every corner, and the noise misses 35 nV/rtHz except
at -40 C (34.9 nV/rtHz). Two project rows are missed and stand in `signoff/pending`. The track
residual is left by A1's recovery from the charge that its two sampling cells draw in the one
track cycle (datasheet, section 4.5). The model's Q is 4.9 to 6.3 % above the transistors',
because it takes the previous sample of A1's cells (13 to 22 %) more strongly than the circuit
shows (datasheet, section 7). The drawn cell passes `signoff/dtgm.toml` (DRC clean, LVS matched,
its charge row), and the four planted faults (`tests/faults/`) were caught.

## 2. Use

The main job simulates the step at n = 8 at the typical corner, a few minutes, and plots it in
`build/step8_typ.png`:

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
| `make figures` | the model bench at typical, which keeps its block figures in `doc/block_figures_typ.txt` |
| `make table` | the window table from those figures (`rtl/pulsegen_table.sv`) |
| `make model-sweep` | stepped sines and steps of every code of both ranges on the model, outside CI (`doc/model_sweep.csv` and plots) |
| `make sweep` | steps of every code of both ranges on transistors at typical, outside CI (`doc/sweep_typ.csv` and plot) |
| `make compare` | the model's steps against the transistors' at every code, from the last two sweeps |
| `make crossed` | each block's shortest bench at the crossed corners of `signoff/crossed/crossed.toml`, outside CI |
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

`.ci/run` on a clean clone of commit 6a31fee (run C) took 4135 s on 8 cores, against the
30 minutes aimed at. Every test and every sign-off verdict of that run came out as in section 1,
but the script then stopped on its own CPU-time line, a `read` that met the end of its input under
`set -e`. With that line fixed, `.ci/run` on a clean clone of commit d0ac3a1 (run D, the same
circuits and figures) passed in 4234 s with 360.9 CPU-minutes, against the 180 aimed at. The
transient benches dominate. In run C the specification's rows of `signoff/clatune.toml` took
2623 s and its three planted faults, run after them, 1242 s, most of it the C2 fault's tuning run.
The eight tuning runs (three corners and five mismatch samples, 7.7 us of simulation each) took
about 19 CPU-minutes each when all eight ran at once, against 5.5 at stage 3, because the stage 4
driver adds 18 transistors to each of the four clkdrv and its delay line and sense stages add
switching events to every filter run. The step benches now run at a relative tolerance of 2e-3
and every transient at looser abstol, vntol and trtol, which cut a run by about a third, and the
q15 row reads the tuning bench's own n = 15 step. The project's rows of `signoff/review.toml` took
421 s and the drawn cell about 4 minutes. A machine with 2 cores was not tried.
