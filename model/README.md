# Real-number model

## 1. Design

`clatune_model` is the filter in real numbers around the generator's own RTL. `pulsegen` and its
table drive four instances of `dtgm_model` and two of `integ_model`, so the windows are exactly
those of the chip at every code and range. vin and vout are differential voltages.

Each cell tracks while trk is high and holds on its falling edge, keeping the fraction ε of its
previous sample, held = (1 − ε)·g·v + ε·held. Each position has its own gain g and ε as the
frame bench measures them: the input cell on the 50 Ω source (GAIN_INPUT, RESIDUAL_INPUT), the
feedback cell on A2 (GAIN_FEEDBACK, RESIDUAL_FEEDBACK) and the damping and coupling cells on A1
(SAMPLE_GAIN, RESIDUAL). The v that a cell sampling an integrator takes is that integrator's charge
level plus its lead (LEAD1, LEAD2) times the ramp rate of the frame's last windowed substep,
because the op-amp output jumps past its level when the window current stops. While its window is
high a cell delivers GM0·held, less the charge of LOSS at the start of each window and of
START_LOSS more for a window that opens as its own track ends. The cells are connected as listed
below.

| cell | samples | window | integrator |
|------|---------|--------|------------|
| gm1_input | vin | on_f | A1, + |
| gm2_coupling | V1 | on_c | A2, + |
| gm3_damping | V1 | on_d | A1, − |
| gm4_feedback | V2 (vout) | on_f | A1, − |

Each integrator gathers its current on C1 or C2. Its output, which the step fits read, follows
A0/(1 + A0) times that charge over the capacitor through a first-order lag (LAG1 or LAG2), and vout
is the output of A2.
The DC gain is +1, as in the per-frame equations of "clatune architecture", section 2
(Frame timing).

Time runs in substeps of a half clock cycle divided by SUBSTEPS. An internal tick rises in the
middle of each substep, where the cells read trk and their windows, and falls at its end, where the
integrators step, so no generator edge can race an update. Over a substep the current is constant
and the lag is solved exactly for the ramp, so the state at every half-cycle boundary does not
depend on SUBSTEPS. SUBSTEPS must divide 781250, which keeps half a substep a whole number of
femtoseconds. The clock must switch on multiples of 1.5625 ns from time 0, and the model stops
with an error otherwise.

## 2. Parameters

The parameters of `clatune_model` and `model_tb` are listed below, in SI units.

| parameter | default | function |
|-----------|---------|----------|
| GM0 | 1.14e-3 | cell transconductance, differential (S) |
| C1 | 84e-12 | integrating capacitance of A1 (F) |
| C2 | 192e-12 | integrating capacitance of A2 (F) |
| A0 | 1000 | op-amp DC gain |
| LAG1 | 3.4e-9 | lag of A1 with its load (s) |
| LAG2 | 3.4e-9 | lag of A2 with its load (s) |
| RESIDUAL | 0.02 | previous sample left on the damping and coupling cells |
| SAMPLE_GAIN | 1 | held value of the damping and coupling cells per volt of A1 |
| RESIDUAL_FEEDBACK | 0.02 | previous sample left on the feedback cell |
| GAIN_FEEDBACK | 1 | held value of the feedback cell per volt of A2 |
| RESIDUAL_INPUT | 0.02 | previous sample left on the input cell |
| GAIN_INPUT | 1 | held value of the input cell per volt of vin |
| LEAD1, LEAD2 | 0 | ramp time that A1 and A2 stand past their levels at the sample (s) |
| LOSS | 0 | charge time lost at the start of every window (s) |
| START_LOSS | 0 | charge time lost more by a window that opens as its track ends (s) |
| SUBSTEPS | 10 | substeps a half cycle |

## 3. Testbench

`model_tb` drives clk with rising edges at every multiple of 3.125 ns and releases rst_n at
10.05 ns, as the transistor benches do. Its plusargs are listed below.

| plusarg | default | function |
|---------|---------|----------|
| +stimulus=step or sine | none | run type |
| +range=0 or 1 | 0 | high or low range |
| +code=N | none | tuning code |
| +amplitude=V | 0.2 (step), 0.1 (sine) | step height or sine peak, differential |
| +step_time=S | 216.30e-9 | step launch, inside the track cycle that ends at 218.75 ns |
| +stop=S | none | end of a step record |
| +record=PATH | none | step record |
| +points=PATH | none | sine points |
| +reading=frame or substep | frame | vout once a frame or at every substep |
| +response=PATH | standard output | sine response |

A step record has the header ` time  vout  vin  trk` and one row a substep, with trk written as
0 or 1.2 V and at 0.6 V on the boundary where it switches, so that its crossing lies on the edge.
The fits of `clatune_meas.fit` read it as they read an ngspice record.

Each line of a points file holds a frequency in hertz, the settling time and the DFT window, both
in frames. The window must hold a whole number of periods, so that the images around the frame
rate fall on other bins. The response is written as `frequency,gain,phase`, with the phase in
degrees. The frame reading takes vout on each rising edge of trk, where the step fits also read
it. The substep reading also takes the ramps inside the frame, so its response carries their hold
shape, which differs between the ranges.

## 4. Make targets

`model/model.mk` builds with Verilator (`--binary --timing`, two build jobs). Parameters are set
at compile time by `MODEL_PARAMS` as NAME=VALUE words or by `MODEL_OVERRIDES` as -G flags, and a
changed set rebuilds the binary in `MODEL_DIR`. Each parameter set needs its own `MODEL_DIR`. The
targets are listed below.

| target | function |
|--------|----------|
| model | `$(MODEL_DIR)/Vmodel_tb`, default `build/model` |
| model-step | step of `MODEL_CODE` (8) in `MODEL_RANGE` (0) to `MODEL_STOP` (2.22e-6) into `MODEL_RECORD` |
| model-icarus | `$(MODEL_DIR)/model_tb.vvp` for `vvp -n`, same plusargs |
| model-lint | `verilator --lint-only -Wall` |
| model-sweep | `tools/model_sweep.py $(MODEL_SWEEP_ARGS)` |
| model-clean | removes `MODEL_DIR` |

A typical step run is given below.

```
make -f model/model.mk model-step MODEL_DIR=build/model \
  MODEL_PARAMS="GM0=1.1435e-3 C1=84e-12 C2=192e-12 A0=1000 LAG1=3.4e-9 LAG2=3.4e-9 RESIDUAL=0.018" \
  MODEL_CODE=8 MODEL_STOP=2.22e-6 MODEL_RECORD=build/model/step_n8.txt
```

## 5. Sweep

`tools/model_sweep.py` runs 20 stepped sines from 0.1 to 4 times the nominal fc (n × 100 kHz, or
n × 12.5 kHz in the low range) at every code of both ranges, two runs at a time, and fits each
passband magnitude to a biquad with `clatune_meas.passband`. Each point settles for 3/fc and is
read over at least 64 frames. The sweep builds with one substep a half cycle, which gives the same
frame reading 6 to 12 times as fast. It writes `doc/model_sweep.csv` and the plots
`doc/model_sweep_response.png` and `doc/model_sweep_tracking.png`. `--param NAME=VALUE` replaces a
typical value.

Its typical values are the block figures of the model bench at the typical corner
(`doc/block_figures_typ.txt`, `make figures`), read through `clatune_meas.blocks`. Each code and
range also runs the step of `tools/sweep.py` and fits it with the same fitter, so that
`make compare` can hold the model's steps against the transistors'. With the committed figures
the step at n = 8 fits 805.8 kHz with Q = 0.730, and the passband 791.5 kHz with Q = 0.751. The
ranges differ by 0.9 % at n = 15 in the passband fits, because the input and feedback windows
open as the track ends only in the high range.

## 6. Verification

`tests/test_model.py` builds the model with A0 = 1e9 and compares the fitted step at n = 8 with the
per-cycle calculation (`clatune_meas.percycle`) on the committed table, within 1 % in fc and Q.
Doubling GM0 follows the calculation's fc ratio. A sample gain of 0.95 on A1's cells, a window
loss of 0.7 ns, and the leads, per-position gains and residuals and start loss of the frame bench
each give the calculation's fc and Q within 0.5 to 1 %, and move them by more than the tolerance.

The model bench of the sign-off (`benches/model.py`) builds the model at each corner with the
figures of the frame, opamp and integrating-capacitor benches, runs its step and the transistor
step at n = 8, and fits both with the same fitter. Its rows are model_agreement (fc within the
specification's 5 %) and model_q8 (Q within 3 %, a project row); the datasheet's section 7 gives
the figures.
