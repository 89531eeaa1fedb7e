# clatune

clatune is a fully differential second-order Butterworth lowpass for the analog baseband of a
multi-standard receiver on IHP SG13G2. Its cutoff is set only by the duty cycle of four identical
sampled transconductor cells: each cell samples its input on a hold capacitor once a frame and
steers its output current into an integrator for n of the N cycles of the frame, so
Gm_eff = Gm0 n/N. A SystemVerilog pulse generator on a 320 MHz clock makes the windows. Range and
code are pins: the high range covers 0.2 to 1.5 MHz (N = 16, 50 ns frames) and the low range
25 to 187.5 kHz (N = 128), with n = 2 to 15.

```
          input Gm1              C1                          C2
 vin ─50Ω─[S/H]─Gm─►┬──────────||───────┐   coupling Gm2   ┌───||───┐
                    ├─► A1 ──────────── V1 ──[S/H]─Gm─►─────┴─► A2 ──┴── V2 = vout ─► 2 pF
   damping Gm3  ◄──[S/H]── V1           │                           │
   feedback Gm4 ◄──[S/H]── V2 ──────────┴───────────────────────────┘

 clk 320 MHz ─► pulsegen ─► trk/on of groups D, F, C ─► clkdrv x4 ─► cell switches
                          └► cm1, cm2 ─► SC-CMFB of A1 and A2
 ibias 20 uA ─► bias tree, V_CM, V_B ─► every block
```

## 1. Results

Every figure below comes from the schematic: every analog block at transistor level with
estimated wire loads, and the generator in Verilator through d_cosim. No figure comes from the
model or an extracted layout yet. The rows of the specification at the typical corner (tt,
1.2 V, 27 C) are listed below. Every figure comes from the CI run of
`signoff run signoff/clatune.toml` on a clean clone (bench named in the last column), except the project's own
Q row at n = 15, which comes from `signoff run signoff/review.toml`, and Gm0, which comes from
`signoff sim signoff/clatune.toml cell --corner typ`.

| figure | limit | typical | bench |
|--------|-------|---------|-------|
| tuning error, worst of n = 4 and 8 against n = 15 | at most 5 % | 4.11 % | tuning |
| fitted fc at n = 8 | 720 to 880 kHz | 804 kHz | tuning |
| Q at n = 8 | 0.636 to 0.778 | 0.689 | tuning |
| DC gain at n = 8 | -1 to +1 dB | +0.05 dB | tuning |
| range error, low over high fc at n = 15 against 1/8 | at most 5 % | 10.3 % (missed) | range |
| HD3, 300 mVppd at 500 kHz, n = 15 | at most -45 dBc | -46.2 dBc | hd3 |
| input noise at 200 kHz, n = 15, estimate | at most 50 nV/rtHz | 44.5 at 27 C, 48.7 at 105 C | noise |
| op-amp phase margin, worse integrator | at least 55 deg | 83.1 deg | opamp |
| op-amp common-mode phase margin | at least 55 deg | 76.8 deg | opamp |
| analog power, generator excluded | at most 6 mW | 5.47 mW | power |
| tuning error over five mismatch samples | at most 5 % | 3.64 to 4.41 % | tuning |
| Q at n = 8 over five mismatch samples | 0.636 to 0.778 | 0.687 to 0.699 | tuning |
| Q at n = 15 (project row) | 0.636 to 0.778 | 1.56 (missed) | step15 |
| integrator lag and op-amp A0 | none | 3.40 ns, 68.6 dB | opamp |
| Gm0 of one cell, half circuit | none | 1.14 mS | cell |
| V_CM and V_B after the supply ramp | none | 299 mV, 122 mV | power |

The step responses of the tuning bench at the typical corner are plotted below (the records of
the same CI run, drawn by `tools/plot_step.py`, which `make sim` also runs).
The n = 15 step overshoots by about a third.

![Step responses at the typical corner](doc/step_typ.png)

The same run at the slow (ss, 1.08 V, -40 C) and fast (ff, 1.32 V, 105 C) corners gave the
figures below.

| figure | slow_cold | fast_hot |
|--------|-----------|----------|
| tuning error | 4.12 % | 8.46 % (missed) |
| range error | 8.15 % (missed) | 17.5 % (missed) |
| Q at n = 8 | 0.718 | 0.660 |
| DC gain at n = 8 | +0.05 dB | +0.07 dB |
| HD3 | -41.3 dBc (missed) | -43.7 dBc (missed) |
| input noise at 200 kHz, worst temperature | 48.3 nV/rtHz | 49.6 nV/rtHz |
| op-amp phase margin, worst temperature | 78.9 deg | 76.9 deg |
| integrator lag, worst temperature | 4.98 ns | 5.17 ns |
| Q at n = 15 (tuning bench) | 1.47 | 1.76 |

The misses share one cause. At the top high-range codes the steering windows run past the next
sampling instants, which adds loop delay and raises Q at n = 15 to 1.47 to 1.76. That pulls the
fitted fc at n = 15 low, which moves the tuning and range ratios, and the resonance near 1.5 MHz
lifts the third harmonic of 500 kHz. The per-cycle calculation of the ideal filter with the
first cut's values shows the same rise, to Q = 1.30 at n = 15 (`doc/percycle.rst`). A
code-dependent C1/C2 bank for the top codes corrects it in the calculation, but it is not built.

Every row missed here, and every part not built yet, stands with its reason in
`signoff/pending`, which CI prints.

## 2. Use

The main job simulates the typical corner and writes the step-response plot:

    make sim

CI runs the test suite and the sign-off:

    make test

`make test` builds the generator library (`make cosim`), runs pytest, and then runs
`signoff run` whole on every configuration in `signoff/`. It passes on SIGNOFF PASS or SIGNOFF
OPEN and fails on anything else. Only SIGNOFF PASS is signed off: SIGNOFF OPEN means that every
failing item stands in `signoff/pending`.

The project needs these tools:

| tool | use |
|------|-----|
| ngspice 45 with XSPICE d_cosim | every bench |
| IHP SG13G2 PDK under `$PDK_ROOT` | models and standard cells |
| Verilator | the generator in ngspice, and its tests |
| Python 3 with numpy, scipy, pytest, matplotlib (`requirements.txt`) | measurement code, tests, plot |
| signoff | the project's sign-off, run on `signoff/clatune.toml` |
| make, g++ | the build |

`.ci/run` installs the Python and Debian packages and prints its own wall time.

## 3. Blocks

Every block is one hand-written SPICE file in `spice/`. The leaves are listed as cells in
`signoff/clatune.toml`, and the levels above are included by the benches.
The blocks and where the first cut departs from the plan's numbers are given in the next table.
Its figures come from the opamp, cell and clkdrv benches at the typical corner
(`signoff sim signoff/clatune.toml BENCH --corner typ`).

| block | file | content | first cut against the plan |
|-------|------|---------|----------------------------|
| `dtgm` | `spice/dtgm.sp` | level-shifting sample on 8 pF cap_cmim a side with the gate plate at vb and half-size dummies, PMOS pair in source-tied wells with split 250 uA tails and R_S = 1 kohm between the sources, NMOS loads biased from a replica half-cell, NMOS steering to iout or vcm | Gm0 = 1.14 mS a side (plan 1.0 mS). The loads are 120 um by 4 um and the pair 240 um by 0.7 um, longer than planned, because their flicker noise dominated. |
| `opamp` | `spice/opamp.sp` | two-stage Miller op-amp, PMOS input with cascodes, push-pull output with a capacitive level shift to the PMOS, 10 pF Miller capacitor with a 0.68 kohm rppd, SC-CMFB on cm1 and cm2 | 1.05 mA (plan 1.0 mA). |
| `integ` | `spice/integ.sp` | op-amp with cint to the opposite output, C_VG = 8 pF and R_VG = 2 kohm a side | C1 = 90 pF and C2 = 138 pF (plan 82 and 137 pF), C1/C2 = 0.65 (plan 0.60), set for fc near 800 kHz and Q near 0.69 at n = 8. |
| `clkdrv` | `spice/clkdrv.sp` | trk by two inversions and trkb by a pass gate and one inversion with a crossing latch, on and onb from a cross-coupled NAND pair that overlaps at both edges | edges up to 127 ps (plan below 120 ps), on/onb overlap 97 and 113 ps (plan 20 to 100 ps), at the typical corner. |
| `bias` | `spice/bias.sp` | NMOS mirror tree from the 20 uA bench current, V_CM and V_B as 10 uA into rppd behind NMOS followers with matched diodes | V_CM and V_B follow the rppd sheet resistance, so they move with the resistor corner (plan within 15 mV). |
| `clatune` | `spice/clatune.sp` | four dtgm, two integ, four clkdrv and the bias block, with estimated wire loads | as planned |
| `pulsegen` | `rtl/pulsegen.sv` | the schedule of groups D, F and C and the CMFB phases, code and range taken at the frame start, codes 0 and 1 act as 2 | as planned. The benches run it through `benches/gen.sp` with a 150 ps flop delay and a kit `sg13g2_buf_1` on every output. |

## 4. Measurement

`python/clatune_meas` is the measurement code of the benches' post scripts. Its step fit takes
the step time and size from the source record and fits vout with a lowpass biquad step of free
gain, offset, f0, Q and dead time, the dead time held within one frame either way. The reported
fc is the fitted f0. The same fitter serves the per-cycle calculation of the ideal filter
(`python3 -m clatune_meas.percycle table`, run from `python/`), whose table for every code is kept
in `doc/percycle.rst`.

The noise figure is an estimate, because ngspice has no periodic noise analysis. The noise bench
runs `.noise` on one cell in its on phase (track closed, output steered), on each integrator with
its loads, and adds by formula the N/n folding of the cells' white noise, each cell's sampled
kT/C and the op-amp output noise that the damping, coupling and feedback cells hold, each
referred to the input by its position's gain.

The transient benches start the integrators at the common mode with `.ic`. Their operating point
converges only by ngspice's transient fallback, because the gate plates of the cells float until
their first track cycle, and signoff notes this for the tuning, range and hd3 benches. The power
bench instead ramps the supply from zero with no `.ic` and shows the start-up: V_CM is at 213 mV
after 1 us and at 298 mV after 2 us.
