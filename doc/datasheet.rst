=====================================================
clatune: duty-cycle tuned Butterworth lowpass filter
=====================================================

1. Description
==============

clatune is a fully differential second-order Butterworth lowpass for the analog baseband of a
multi-standard receiver in IHP SG13G2. Its cutoff is set only by the duty cycle of four identical
sampled transconductor cells. Each cell samples its input on a hold capacitor once a frame and
steers its output current into an integrator for n of the N cycles of the frame, so its effective
transconductance is Gm0·n/N. A SystemVerilog pulse generator on a 320 MHz clock makes the track
pulse and the steering windows. The tuning code n and the range are logic pins, and the absolute
cutoff is untrimmed.

The main features are listed below.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - feature
     - value
   * - response
     - second-order Butterworth lowpass, DC gain 1, fully differential
   * - high range
     - fc = n × 100 kHz, n = 2 to 15 (0.2 to 1.5 MHz), frame of 16 cycles (50 ns)
   * - low range
     - fc = n × 12.5 kHz, n = 2 to 15 (25 to 187.5 kHz), frame of 128 cycles (400 ns)
   * - tuning
     - duty cycle of the cells only, fc(n)/fc(15) within 5 % of n/15
   * - supply and temperature
     - 1.08 to 1.32 V, −40 to 105 °C
   * - analog power
     - 5.53 mW at the typical corner, generator excluded
   * - common mode
     - 0.30 V at the input and the output
   * - process
     - IHP SG13G2, low-voltage MOS, cap_cmim and rppd

The signal path and the clocking are drawn below.

.. code-block:: text

             Gm1 input              C1                          C2
    vin ─50Ω─[S/H]─Gm─►┬───────────||──────┐   Gm2 coupling   ┌───||───┐
                       ├─► A1 ──────────── V1 ──[S/H]─Gm─►─────┴─► A2 ──┴── V2 = vout ─► 2 pF
             Gm3 damping   ◄──[S/H]── V1   │                          │
             Gm4 feedback  ◄──[S/H]── V2 ──┴──────────────────────────┘

    clk 320 MHz ─► pulsegen ─► trk, on_d, on_f, on_c ─► clkdrv ×4 ─► cell switches
                             └► cm1, cm2 ─► SC-CMFB of A1 and A2
    ibias 20 µA ─► bias tree, V_CM, V_B ─► every block

The continuous-time prototype is H(s) = −(Gm1·Gm2/C1·C2) / (s² + s·Gm3/C1 + Gm2·Gm4/C1·C2),
following "Reconfigurable Analog Baseband Filter", section 6.2.3. The four cells are the same
design, so the DC gain is Gm1/Gm4 = 1 and ωc follows n. The filter is sampled, and ωc·T reaches
0.47 rad per frame at n = 15 in the high range, so the per-frame equations of section 3.1 set fc
and Q, not the prototype.

The blocks are listed in the next table. Each analog block is one hand-written SPICE file.

.. list-table::
   :header-rows: 1
   :widths: 14 26 60

   * - block
     - source
     - function
   * - dtgm
     - ``spice/dtgm.sp``, drawn by ``layout/dtgm.py``
     - level-shifting sample on 8 pF cap_cmim a side with the gate plate at V_B, PMOS pair in
       source-tied wells with split 250 µA tails and a 1 kΩ rppd between the sources, NMOS
       loads from a replica half-cell, NMOS steering to the integrator or to V_CM
   * - opamp
     - ``spice/opamp.sp``
     - two-stage Miller op-amp with PMOS input, push-pull output through a capacitive level
       shift, 8 pF Miller capacitors with rppd nulling resistors, SC-CMFB on cm1 and cm2
   * - integ
     - ``spice/integ.sp``
     - op-amp with C1 = 84 pF or C2 = 192 pF to the opposite output, 8 pF and 2 kΩ from each
       virtual ground
   * - clkdrv
     - ``spice/clkdrv.sp``
     - trk and trkb with a crossing latch, on and onb from a cross-coupled NAND pair that
       makes before it breaks
   * - bias
     - ``spice/bias.sp``
     - mirror tree from the 20 µA pin current, V_CM = 0.30 V and V_B = 0.12 V as a current
       into rppd behind followers with matched diodes
   * - clatune
     - ``spice/clatune.sp``
     - four dtgm, two integ, four clkdrv and the bias block
   * - pulsegen
     - ``rtl/pulsegen.sv``, ``rtl/pulsegen_table.sv``
     - frame counter, track pulse, windows with widths in half cycles from the window table,
       CMFB phases

2. Pins
=======

The analog macro ``clatune`` and the generator ``pulsegen`` are delivered as two views. The
generator's outputs drive the macro's phase inputs through kit buffers on the logic supply. The
pins of both are listed below.

.. list-table::
   :header-rows: 1
   :widths: 16 12 12 60

   * - pin
     - view
     - direction
     - function
   * - vinp, vinn
     - clatune
     - in
     - differential input at V_CM = 0.30 V, driven from 25 Ω a side
   * - voutp, voutn
     - clatune
     - out
     - differential output at V_CM, for a load of 2 pF a side
   * - trk
     - clatune
     - in
     - track phase of every cell
   * - on_d, on_f, on_c
     - clatune
     - in
     - steering windows of group D (damping), F (input and feedback) and C (coupling)
   * - cm1, cm2
     - clatune
     - in
     - CMFB phases of both op-amps
   * - ibias
     - clatune
     - in
     - 20 µA reference current into the pin
   * - vdd, vss
     - clatune
     - supply
     - analog supply, 1.08 to 1.32 V
   * - clk
     - pulsegen
     - in
     - 320 MHz clock (cycle Tc = 3.125 ns)
   * - rst_n
     - pulsegen
     - in
     - reset, active low, asserted asynchronously
   * - range
     - pulsegen
     - in
     - 0 for the high range (N = 16), 1 for the low range (N = 128)
   * - code[3:0]
     - pulsegen
     - in
     - tuning code n, codes 0 and 1 act as 2
   * - trk, on_d, on_f, on_c, cm1, cm2
     - pulsegen
     - out
     - phases of the macro, high at the logic supply vddd

3. Operation
============

3.1 Frame timing
----------------

A frame is N = 16 cycles in the high range and N = 128 cycles in the low range. Every cell tracks
its input in the last cycle of the frame (N − 1) and holds it for the rest of the frame. Every
steering window ends with cycle N − 2, just before that common sample, and starts as many cycles
earlier as it is wide. Outside its window a cell dumps its current to V_CM. The window widths are
given below, with w = max(n, 2).

.. list-table::
   :header-rows: 1
   :widths: 12 40 48

   * - group
     - cells
     - window
   * - F
     - input Gm1 and feedback Gm4
     - w cycles
   * - D
     - damping Gm3
     - DAMPING_HALF(w) half cycles, from the window table
   * - C
     - coupling Gm2
     - COUPLING_HALF(w) half cycles, from the window table
   * - trk
     - every cell
     - cycle N − 1
   * - cm1, cm2
     - both CMFBs
     - cycles 1 and 2, cycles 7 and 8

Because every window is complete before the next sample, each frame is one step of a forward-Euler
state equation. With a = Gm0·Tc and the widths in cycles (n_D, n_C), the equations are given
below.

.. code-block:: text

    V1[k+1] = V1[k] + (a/C1)·(n·(u[k] − V2[k]) − n_D·V1[k])
    V2[k+1] = V2[k] + (a/C2)·n_C·V1[k]

The timing relative to the sample is the same in both ranges, so a code gives the same equations
per frame in either range, and the low-range fc is 1/8 of the high-range fc at every code, corner,
lag and track residual, to within the integrators' leakage over the longer frame. The DC gain is
exactly 1.

3.2 Window table
----------------

Left uncorrected, forward Euler raises fc above the prototype by 6 % at n = 4 and 18 % at n = 15
and raises Q from 0.75 to 1.06. The damping and coupling windows therefore take their widths from
a table in half cycles. The target poles are z = e^(−y ± jθ) with y = ω0T/(2Q),
θ = ω0T·√(1 − 1/(4Q²)), Q = 1/√2 and ω0 = 2π·n·100 kHz. For each code the table takes the damping
and coupling widths that best meet the sum and product of that pole pair in the per-cycle
calculation, which carries the op-amp lag, the previous-sample residual and a window loss and a
damping gain fitted to transistor steps at the typical corner (``doc/percycle.rst``). Per-code
trims then move the targets of codes 2, 3, 4, 8 and 15 onto the transistor steps. The table is
generated by ``python3 -m clatune_meas.table`` with the command line written in its header, and the
generator reads it as two constant functions of the package ``pulsegen_table``. Its entries are
listed below, in half cycles.

.. list-table::
   :header-rows: 1

   * - n
     - 2
     - 3
     - 4
     - 5
     - 6
     - 7
     - 8
     - 9
     - 10
     - 11
     - 12
     - 13
     - 14
     - 15
   * - F (2n)
     - 4
     - 6
     - 8
     - 10
     - 12
     - 14
     - 16
     - 18
     - 20
     - 22
     - 24
     - 26
     - 28
     - 30
   * - D
     - 4
     - 6
     - 8
     - 10
     - 12
     - 14
     - 16
     - 18
     - 20
     - 21
     - 23
     - 25
     - 27
     - 28
   * - C
     - 5
     - 8
     - 10
     - 12
     - 14
     - 16
     - 17
     - 19
     - 20
     - 22
     - 23
     - 24
     - 25
     - 26

An odd count opens its window on the falling clock edge in the middle of a cycle. That half cycle
comes from a falling-edge flop that stays high for a whole cycle and is ORed with the rising-edge
flop of the whole cycles. The two overlap by half a cycle, so the OR cannot glitch. Every other
output comes straight from a flop.

3.3 Code and range changes
--------------------------

Code and range are sampled only on the rising clock edge that starts cycle 0 of a frame, and the
frame then runs whole on those values. Every window ends before the track cycle, so a change can
neither cut a window short nor stretch one, and the first frame with the new code already has
its full windows. The filter then moves to its new cutoff with its own step response, starting
from the state that the previous code left on C1 and C2. A range change works the same way. The
generator's bench changes code and range at the frame start, one edge after it, in the track
cycle and inside the windows, and the outputs followed the schedule in every case (section 8).

Code and range must come from a register on clk. The flow times them as launched between 0.10 and
0.70 ns after a rising clock edge at the slow and fast corners, with the 5 % derate. A change that
is not synchronous to clk can be taken in part at a frame start, so that one frame runs on a mix
of old and new bits. Its windows are still whole, but that frame steps the filter at a code that
is neither the old nor the new one.

3.4 Reset and start-up
----------------------

While rst_n is low every output of the generator is low, so every cell dumps its current to V_CM
and none tracks. C1 and C2 keep their charge, which the virtual-ground resistors and the op-amps'
finite gain bleed away. Assertion clears every flop at once. The release is retimed by two flops,
so the first two rising edges that see rst_n high leave every output low and the third starts
cycle 0 of the first frame, where code and range are sampled. The first track pulse follows in
cycle N − 1 of that frame.

The analog part has no enable. The bias block has no feedback loop, so V_CM and V_B follow the
supply and the reference current as soon as they are present. The power bench ramps the supply
from zero with the filter running at n = 15. V_CM reached 213 mV after 1 µs and 295 mV after 2 µs
at the typical corner (run B of section 4).

4. Electrical characteristics
=============================

4.1 Conditions and runs
-----------------------

Unless noted otherwise, every figure is taken with a 50 Ω differential source at V_CM, a load of
2 pF a side, the 20 µA reference, the generator in Verilator through ngspice's d_cosim with a kit
buffer at transistor level on every output, and the corners listed below.

.. list-table::
   :header-rows: 1
   :widths: 16 14 12 12 46

   * - corner
     - MOS
     - supply
     - temperature
     - passives (rppd, MIM, HBT)
   * - typ
     - tt
     - 1.20 V
     - 27 °C
     - typical
   * - slow_cold
     - ss
     - 1.08 V
     - −40 °C
     - worst case (slow)
   * - fast_hot
     - ff
     - 1.32 V
     - 105 °C
     - best case (fast)

Every step is launched inside a track cycle. Its fit starts at that sample, reads the output
once a frame at the rising edge of trk (the windows have ended and the hold capacitors' kick has
not begun), holds the offset at the reading before the step, and fits a lowpass biquad step of
free gain, f0, Q and dead time, the dead time free from −1 to +2 frames. The stated fc is the
fitted f0. The same fitter (``python/clatune_meas/fit.py``) reads the transistor steps, the model's
steps and the per-cycle calculation.

Each figure names its source: the transistors with the drawn cell extracted (extracted), the
transistors with every block as schematic (schematic), or the real-number model (model). Only
dtgm is drawn. Every other block is simulated as schematic with estimated wire loads, also in the
extracted runs. The runs that made the figures are listed below.

.. list-table::
   :header-rows: 1
   :widths: 8 52 40

   * - run
     - made by
     - source
   * - A
     - ``.ci/run`` on a clean clone of commit 6db7403 (``signoff run`` on
       ``signoff/clatune.toml``, ``signoff/review.toml`` and ``signoff/dtgm.toml``)
     - extracted dtgm, other blocks schematic; model; logic
   * - B
     - ``.ci/run`` on a clean clone of commit 07b0853, before the model and the generator's
       benches were added, with the same circuits and figures as run A
     - extracted dtgm, other blocks schematic
   * - S
     - ``make sweep`` at commit 461c120 (``doc/sweep_typ.csv``)
     - extracted dtgm, every code at the typical corner
   * - M
     - ``make model-sweep`` at commit faa6db2 (``doc/model_sweep.csv``), with the block figures of
       run A at the typical corner
     - model, every code
   * - X
     - ``make crossed`` at commit 67b2cab
     - extracted dtgm, crossed corners

4.2 Specification rows
----------------------

The rows of the specification are listed below with their limit, the typical figure and the
worst figure over the three corners, all from run A on the extracted cell unless the source says
otherwise. ``signoff`` judges each at every corner, and every row is met.

.. list-table::
   :header-rows: 1
   :widths: 30 14 12 20 12 12

   * - parameter
     - limit
     - typ
     - worst (corner)
     - source
     - bench
   * - tuning error, fc(n)/fc(15) against n/15, worst of n = 4 and 8
     - ≤ 5 %
     - 0.77 %
     - 3.46 % (slow_cold)
     - extracted
     - tuning
   * - range error, low over high fc at n = 15 against 1/8
     - ≤ 5 %
     - 0.68 %
     - 3.01 % (fast_hot)
     - extracted
     - range
   * - Q at n = 8
     - 0.636 to 0.778
     - 0.692
     - 0.685 (fast_hot), 0.705 (slow_cold)
     - extracted
     - tuning
   * - fc at n = 8
     - 720 to 880 kHz, typ only
     - 797 kHz
     - 709 kHz (slow_cold), 850 kHz (fast_hot), no limit
     - extracted
     - tuning
   * - DC gain at n = 8
     - −1 to +1 dB
     - +0.03 dB
     - +0.05 dB (fast_hot)
     - extracted
     - tuning
   * - HD3, 300 mVppd at 500 kHz, n = 15
     - ≤ −45 dBc
     - −49.7 dBc
     - −46.1 dBc (fast_hot)
     - extracted
     - hd3
   * - input noise at 200 kHz, n = 15, worst of −40, 27 and 105 °C (estimate)
     - ≤ 50 nV/√Hz
     - 42.3 nV/√Hz
     - 42.8 nV/√Hz (fast_hot)
     - extracted
     - noise
   * - op-amp phase margin, worst of both loops and three temperatures
     - ≥ 55°
     - 71.9°
     - 70.2° (fast_hot)
     - extracted
     - opamp
   * - op-amp common-mode phase margin, same
     - ≥ 55°
     - 69.7°
     - 67.6° (fast_hot)
     - extracted
     - opamp
   * - analog power, generator excluded
     - ≤ 6 mW, typ only
     - 5.53 mW
     -
     - extracted
     - power
   * - model fc at n = 8 against the transistors at the same corner
     - ≤ 5 %
     - 0.67 %
     - 3.21 % (slow_cold)
     - model and extracted
     - model
   * - generator's bench, mismatches
     - 0
     - 0
     -
     - logic
     - gen
   * - reset test, unknown or wrong outputs after reset
     - 0
     - 0
     -
     - logic
     - gen
   * - setup slack, slow and fast corners, 5 % derate
     - ≥ 0 ns
     -
     - 0.221 ns (slow Liberty)
     - routed layout
     - flow
   * - hold slack, slow and fast corners, 5 % derate
     - ≥ 0 ns
     -
     - 0.077 ns (fast Liberty)
     - routed layout
     - flow
   * - violations after detailed routing
     - 0
     - 0
     -
     - routed layout
     - flow

The two stretch rows are printed and gate nothing. HD3 misses −55 dBc at every corner (−46.1 to
−49.7 dBc), and the noise misses 35 nV/√Hz except at −40 °C (34.6 to 34.7 nV/√Hz).

4.3 Mismatch
------------

The tuning bench was also run on five fixed-seed mismatch samples at the typical corner, each
device with its own draw. The spread is given below (run A, extracted).

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - parameter
     - limit
     - five samples
   * - tuning error
     - ≤ 5 %
     - 0.50 to 1.00 %
   * - Q at n = 8
     - 0.636 to 0.778
     - 0.691 to 0.706

4.4 Fitted cutoffs
------------------

The fitted cutoffs of the tuning bench at each corner are listed below (run A, extracted). The
absolute cutoff moves with Gm0/C over the corners, because it is untrimmed, while the ratios hold.

.. list-table::
   :header-rows: 1

   * - corner
     - fc, n = 4
     - fc, n = 8
     - fc, n = 15
     - Q, n = 15
     - tracking, n = 4 and 8
   * - typ
     - 401.4 kHz
     - 797.4 kHz
     - 1506.7 kHz
     - 0.722
     - −0.09 and −0.77 %
   * - slow_cold
     - 359.5 kHz
     - 708.8 kHz
     - 1302.9 kHz
     - 0.749
     - +3.46 and +2.00 %
   * - fast_hot
     - 423.1 kHz
     - 849.9 kHz
     - 1623.6 kHz
     - 0.724
     - −2.27 and −1.85 %

4.5 Block figures
-----------------

The block figures that the plan budgets are listed below, each as typ / slow_cold / fast_hot
(run A, extracted, from the cell, opamp, power and model benches, and from the driver bench at
commit 5efd619 for clkdrv).

.. list-table::
   :header-rows: 1
   :widths: 34 40 26

   * - parameter
     - figure
     - plan
   * - Gm0 of one cell
     - 1.148 / 1.133 / 1.110 mS
     - 1.0 mS
   * - previous sample left on C_H
     - 1.8 / 6.0 / 1.1 %
     -
   * - kick of the hold capacitors on A1, and what is left at the sample
     - 8.4 / 10.5 / 9.2 %, 4.7 / 9.2 / 3.5 % left
     -
   * - track residual, previous sample and kick left together
     - 6.5 / 15.1 / 4.6 %, missed at typ and slow_cold
     - at most 5 %
   * - Q at n = 15
     - 0.722 / 0.749 / 0.724
     - 0.636 to 0.778
   * - op-amp DC gain at 27 °C, and lowest at 105 °C
     - 68.6 / 68.6 / 68.2 dB, at least 63.2 dB
     - at least 60 dB
   * - integrator lag at 27 °C (1/(2π f_unity))
     - 3.22 / 3.31 / 3.18 ns, 2.30 to 4.62 ns over −40 to 105 °C
     - 2 to 5 ns
   * - C1 and C2 at the corner (cap_cmim)
     - 84.0 and 192.1 / 92.4 and 211.2 / 75.7 and 172.9 pF
     - 84 and 192 pF
   * - V_CM and V_B
     - 295 / 288 / 292 mV and 122 / 119 / 121 mV
     - 0.30 and 0.12 V within 15 mV
   * - driver edges, trk crossing, on/onb overlap
     - 101 / 197 / 75 ps, 26 / 85 / 14 ps, 122-130 / 197-203 / 91-99 ps
     - below 120 ps, within 30 ps, 20 to 100 ps

The track residual and the driver's budgets miss at some corners. Their cost is carried by the
tuning and range rows, which hold at every corner, and the track residual stands as an open row
(section 10).

4.6 Crossed corners
-------------------

Each block's shortest bench was run once at three crossings that the specification's ranges allow
beyond its three corners (run X). The figures are listed below.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - figure
     - ss, 1.08 V, −40 °C, fast passives
     - ff, 1.08 V, 105 °C, slow passives
     - ff, 1.32 V, −40 °C, slow passives
   * - Q at n = 15 (limit 0.636 to 0.778)
     - 0.777
     - 0.713
     - 0.705
   * - fc at n = 15
     - 1866 kHz
     - 1124 kHz
     - 1404 kHz
   * - op-amp PM, CM PM, lag
     - 74.0°, 68.3°, 2.48 ns
     - 79.8°, 73.0°, 4.76 ns
     - 68.8°, 77.5°, 2.21 ns
   * - Gm0, track residual
     - 1.234 mS, 9.3 %
     - 1.014 mS, 11.1 %
     - 1.197 mS, 4.6 %
   * - V_CM, V_B
     - 239 mV, 99 mV
     - 328 mV, 135 mV
     - 345 mV, 142 mV
   * - cell tail V_SD, pair V_SD, load V_DS
     - 522, 239, 319 mV
     - 545, 227, 308 mV
     - 697, 318, 305 mV
   * - driver edges, crossing, overlap
     - 206, 82, 200-204 ps
     - 108, 32, 128-137 ps
     - 67, 13, 83-89 ps

No block stopped working. Q at n = 15 comes within 0.001 of its limit with fast passives at the
slow cold corner, where the fast passives raise fc by 43 % over slow_cold and V_CM falls to
239 mV, because V_CM and V_B are a bench current times an rppd.

5. Typical characteristics
==========================

The step responses of the tuning bench at the typical corner are plotted below (run A,
extracted, drawn by ``tools/plot_step.py``).

.. image:: step_typ.png

The passband of every code in both ranges, from the stepped-sine sweep of the model, is plotted
below (run M, ``tools/model_sweep.py``). The two ranges differ only in the frequency scale,
because the model has no leakage over the longer low-range frame.

.. image:: model_sweep_response.png

Tracking error and Q against the code are plotted below for the transistors (run S, extracted)
and for the model (run M), drawn by ``tools/plot_datasheet.py``. On transistors every code from 4
to 14 tracks n/15 within −0.76 to +1.77 %, and Q lies between 0.674 and 0.750 at every code of
both ranges. The model reads fc up to 9.1 % above n/15 at the low codes and Q up to 0.84, because it
leaves out the window loss and the extra damping that the table was centred on (section 7).

.. image:: tracking_typ.png

The noise estimate is broken down below by its parts at each corner and temperature (run A,
extracted, drawn by ``tools/plot_datasheet.py``). The parts add in power.

.. image:: noise_breakdown.png

6. Noise estimate
=================

ngspice has no periodic noise analysis and its devices are silent in transient, so the input
noise of this clocked filter is an estimate from ``.noise``. The noise bench runs ``.noise`` on one
cell in its on phase, with its track switches closed and its output steered, and on each
integrator with its loads. ``benches/post_noise.py`` adds the four parts listed below, each
referred to the input at 200 kHz and n = 15 in the high range.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - part
     - method
   * - cells in the on phase
     - the white part of the cell's output current noise (read at 20 MHz), scaled by N/n for the
       duty cycle ("Reconfigurable Analog Baseband Filter", equation 6.8), and its flicker part
       at 200 kHz without folding
   * - sampled kT/C
     - 4kT/(C_H·f_s) for each cell, differential and one-sided, with f_s = 20 MHz
   * - op-amp noise held by the cells
     - the integrated output noise of each integrator from 1 MHz to 2 GHz, spread over f_s/2.
       The damping and coupling cells sample A1 at the same instant, so A1's held noise is one
       error on V1, referred by abs(jωC1)/Gm1
   * - virtual-ground network
     - the equivalent current noise at each virtual ground (op-amp input and R_VG), referred by
       the cell transconductance

Each cell part is referred by its position's gain: 1 for the input and feedback cells, Gm3/Gm1
for damping and abs(jωC1 + Gm3)/Gm1 for coupling. The estimate treats the parts as uncorrelated, and
it folds no noise through the sampling other than by the formulas above. It is a figure to hold
against the limit, not a measurement.

7. Real-number model
====================

``model/clatune_model.sv`` is the filter in real numbers around the generator's own RTL, table
included, and runs in Verilator. Each cell samples at the falling edge of trk, keeping the
fraction ε of its previous sample and losing the fraction k of an op-amp output to the kick,
held = (1 − ε)(1 − k)·v + ε·held, and delivers Gm0·held while its window is high. Each integrator
gathers its charge on C1 or C2, and the op-amp output follows A0/(1 + A0) of that charge over the
capacitor through a first-order lag. The kick applies to the coupling and damping cells on A1,
where the cell bench measures it. The feedback cell's kick on A2 is not measured and is taken as
zero. ``model/README.md`` lists the parameters and the testbench.

The model bench (``benches/model.py``) takes the parameters from block simulations at the same
corner, through the sign-off netlist: Gm0, ε and k from the cell bench, A0 and the lags from the
opamp bench (group delay of each closed integrator loop at 1 MHz), and C1 and C2 from the
integrating networks of ``spice/integ.sp`` at the corner's MIM. It runs the transistor step and
the model's step at n = 8 and fits both with the same fitter. The figures are listed below (run
A).

.. list-table::
   :header-rows: 1

   * - corner
     - Gm0
     - ε
     - k
     - A0
     - lag A1, A2
     - C1, C2
     - fc model
     - fc transistors
     - error
     - Q model, transistors
   * - typ
     - 1.148 mS
     - 1.8 %
     - 4.7 %
     - 68.6 dB
     - 3.10, 2.84 ns
     - 84.0, 192.1 pF
     - 792.0 kHz
     - 797.4 kHz
     - 0.67 %
     - 0.783, 0.692
   * - slow_cold
     - 1.133 mS
     - 6.0 %
     - 9.2 %
     - 70.3 dB
     - 2.81, 2.60 ns
     - 92.4, 211.2 pF
     - 686.0 kHz
     - 708.8 kHz
     - 3.21 %
     - 0.802, 0.705
   * - fast_hot
     - 1.110 mS
     - 1.1 %
     - 3.5 %
     - 63.2 dB
     - 4.05, 3.50 ns
     - 75.7, 172.9 pF
     - 864.6 kHz
     - 849.9 kHz
     - 1.73 %
     - 0.790, 0.685

The model's fc agrees with the transistors within 3.2 % at every corner, but its Q is 13 to 15 %
higher, and it tracks the low codes up to 9 % above n/15 where the transistors hold within 2 %.
The per-cycle calculation needs the same two corrections, a window loss of 0.70 ns and a damping
gain of 1.07, to meet the transistor steps, and neither has yet been traced to a block figure, so
the model leaves them out. The model is therefore used for the passband shape and for relative
figures, and the transistors for tracking and Q. The step at n = 8 of both is plotted below (run
A, typical corner).

.. image:: model_step_typ.png

8. Pulse generator
==================

The generator is verified by a self-checking testbench in Verilator, an Icarus reset test and the
kit's stock OpenROAD flow (``rtl/README.md``, ``flow/README.md``). The self-checking bench drives
the generator inside the model and compares all six outputs in every half cycle with a reference
written from the frame schedule of section 3.1. Its cases are every code of both ranges, codes 0
and 1, code and range changes at and around the frame start and inside the windows, reset in the
middle of a frame in either range and clock phase, and a seeded random sequence. The reset test
starts every flop unknown and asserts reset with the clock stopped low, stopped high and running.
The figures are listed below (run A).

.. list-table::
   :header-rows: 1
   :widths: 50 20 30

   * - figure
     - limit
     - run A
   * - mismatches of the self-checking bench (368 frames, 32904 half cycles)
     - 0
     - 0
   * - wrong, unknown or high-impedance outputs after reset (1498 samples)
     - 0
     - 0
   * - worst setup slack, slow and fast Liberty, 5 % derate, 320 MHz
     - ≥ 0 ns
     - 0.221 ns
   * - worst hold slack, same
     - ≥ 0 ns
     - 0.077 ns
   * - violations after detailed routing
     - 0
     - 0

Two planted faults guard the generator and the model. An off-by-one in the rising-edge part of
every window (``tests/faults/window_off_by_one.patch``) must fail the bench's row, and two digits
swapped in C2 (``tests/faults/cint2_digits.patch``) must fail main_typ on the transistors while
the model, which reads C2 from the netlist, moves with them. In run A the bench counted 1747
mismatches with the window fault, and main_typ read 946.4 kHz (limit 720 to 880 kHz) with the C2
fault. The model bench was also run at the typical corner on a copy of commit 6db7403 with the C2
fault applied (``signoff sim signoff/clatune.toml model --corner typ``). It read C2 = 129.1 pF and
put the model at 955.5 kHz against 946.4 kHz on the transistors, up from 792.0 kHz, with Q 1.08
against 0.96.

9. Layout
=========

The transconductor cell is drawn in common centroid by ``layout/dtgm.py`` with the kit's PCells,
and is 212.4 µm by 166.6 µm. ``signoff run signoff/dtgm.toml`` found it DRC clean and LVS matched,
and its own row, the charge of an 8-cycle window against twice a 4-cycle one, lies within 0.16 %
at every corner (limit 1 %, run A). The filter benches simulate its extraction with the fingers
merged back into multi-finger devices (``make extract``). A planted open in the degeneration
resistor (``tests/faults/rs_open.patch``) fails LVS.

.. image:: dtgm_layout.png

10. Limitations
===============

The open items are listed below. Each stands in ``signoff/pending`` or is recorded in the design
failure notes.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - item
     - state
   * - track residual
     - a budget of the plan kept as a project row, missed at typ (6.5 %) and slow_cold (15.1 %)
       after three recorded attempts, met at fast_hot (4.6 %). The tuning and range rows hold.
   * - driver budgets
     - edges and crossing at slow_cold, overlap at typ and slow_cold, and on delay asymmetry miss
       the plan's budgets. They are not rows of the specification.
   * - window table
     - centred empirically at the typical corner with per-code trims, not from block figures
   * - model
     - Q 13 to 15 % above the transistors and low-code tracking up to 9 % off (section 7)
   * - layout
     - only dtgm is drawn. Its wires are not matched beyond the devices, and no density or
       antenna check is run.
   * - noise
     - an estimate from ``.noise`` and formulas (section 6), not a periodic noise analysis
