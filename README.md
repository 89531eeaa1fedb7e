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

RESULTS

## 2. Use

The main job simulates the typical corner and writes the step-response plot:

    make sim

CI runs the test suite and the sign-off:

    make test

Both install the Python packages of `requirements.txt` and build the generator's d_cosim library
(`make cosim`) first. `make test` runs pytest and then `signoff run` whole on every configuration
in `signoff/`, and it passes on SIGNOFF PASS or SIGNOFF OPEN only. `make sweep` steps every code of
both ranges on transistors at the typical corner, outside CI, and writes `doc/sweep_typ.csv` and
`doc/sweep_typ.png`. `make layout` draws the transconductor cell into `build/layout/dtgm.gds`.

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

BLOCKS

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

CITIME
