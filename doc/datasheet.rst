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
     - duty cycle of the cells only, fc(n)/fc(15) within 5 % of n/15, read at the three corners
       and at every code with fast transistors and passives, 1.32 V and −40 °C (section 4)
   * - supply and temperature
     - 1.08 to 1.32 V, −40 to 105 °C
   * - analog power
     - 5.93 mW at the typical corner, generator excluded (run T)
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
     - two-stage Miller op-amp with PMOS input, push-pull output of 0.31 mA a side through a
       capacitive level shift, 10 pF Miller capacitors with 0.42 kΩ rppd nulling resistors,
       SC-CMFB on cm1 and cm2
   * - integ
     - ``spice/integ.sp``
     - op-amp with C1 = 88 pF or C2 = 192 pF to the opposite output, 8 pF and 2 kΩ from each
       virtual ground
   * - clkdrv
     - ``spice/clkdrv.sp``
     - trkg, trk and trkb from a non-overlapping generator in which each phase waits on the
       one before it, so the gate plate opens first and the far plate goes to vcm last; on and
       onb from a cross-coupled NAND pair that makes before it breaks, behind a balanced delay
       line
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

Each cell's driver turns trk into three phases. When the track ends the gate-plate switches open
first (trkg), which takes the sample on the gate side, then the far-plate switches (trk), and only
then do the V_CM switches close (trkb). When the track starts trkb opens first. Each phase waits
on the one before it, so the order holds at every corner (section 4.5).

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
θ = ω0T·√(1 − 1/(4Q²)), Q = 1/√2 and ω0 = 2π·n·100 kHz. For each code the table first takes the
damping and coupling widths that best meet that pole pair in the per-cycle calculation, and two
further passes aim the poles where the calculation's own step fits, which the rows judge, meet
the target. This placement takes the block figures of the model bench at the typical corner
(``doc/block_figures_typ.txt``). These are the frame bench's charge lines into A1 and A2, its
window loss and the extra loss of a window that opens as its track ends, each integrator's sample
lead, and each position's held value and previous sample, with A0 and the lags from the opamp
bench and C1 from the integrating networks at the corner.

fc(15) moves against the lower codes over the corners, most between slow transistors and passives
at 1.08 V and −40 °C (slow_cold) and fast transistors and passives at 1.32 V and −40 °C, where the
tracking of a code lies up to 8.7 points apart. The table is therefore centred between those two
corners. For each of them the model bench's block figures (``doc/block_figures_slow_cold.txt``,
``doc/block_figures_fast_cold.txt``) and every code's step measured there by the codes bench
(``doc/tracking_slow_cold.txt``, ``doc/tracking_fast_cold.txt``, which name the table they ran with)
give the calculation's miss at each code. The entries of codes 4 to 15 are then chosen so that
the worst of the two corners, the calculation plus its measured miss, stands nearest n/15, with
every Q that the corners would read within 0.64 to 0.775. The table is generated by
``make table`` (``python3 -m clatune_meas.table``) with the command line and the records written
in its header, and the generator reads it as two constant functions of the package
``pulsegen_table``. ``make figures`` and ``make tracking`` write the records. Its entries are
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
     - 7
     - 8
     - 10
     - 12
     - 14
     - 17
     - 18
     - 20
     - 23
     - 24
     - 26
     - 28
     - 29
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
     - 21
     - 23
     - 23
     - 24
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
from zero with the filter running at n = 15. V_CM reached 248 mV after 1 µs and 296 mV after 2 µs
at the typical corner (run J of section 4).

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
   * - T
     - ``.ci/run`` on a clean clone of commit 89460d0 (``signoff run`` on
       ``signoff/clatune.toml``, ``signoff/review.toml`` and ``signoff/dtgm.toml``)
     - extracted dtgm, other blocks schematic; model; logic
   * - U
     - ``signoff sim`` of the codes bench at typ and fast_hot on a scratch copy of commit
       665cc17 with C1 = 88 pF and the table of ``doc/tracking_fast_cold.txt`` (code 10's damping
       window 21 half cycles, against 20 in the committed table)
     - extracted dtgm, other blocks schematic, every code
   * - J
     - ``.ci/run`` on a clean clone of commit 23f2d89, with C1 = 84 pF and the table from the
       typical block figures alone
     - extracted dtgm, other blocks schematic; model; logic
   * - L
     - ``signoff sim`` of the kick bench at the three corners, at commit 23f2d89 (C1 = 84 pF)
     - extracted dtgm, other blocks schematic
   * - Y
     - ``make crossed`` at commit 23f2d89 (C1 = 84 pF, the earlier table)
     - extracted dtgm, other blocks schematic, crossed corners
   * - E
     - ``.ci/run`` on a clean clone of commit 33e2d69, with the op-amp's earlier 0.68 kΩ
       nulling resistors
     - extracted dtgm, other blocks schematic; model; logic
   * - C
     - ``.ci/run`` on a clean clone of commit 6a31fee, before the op-amp's output stage was
       made stiffer
     - extracted dtgm, other blocks schematic; model; logic
   * - A
     - ``.ci/run`` on a clean clone of commit 6db7403, before the gate plate got its own phase
       and before the table was taken from block figures
     - extracted dtgm, other blocks schematic
   * - S
     - ``make sweep`` at commit 6a31fee (``doc/sweep_typ.csv``)
     - extracted dtgm, every code at the typical corner
   * - M
     - ``make model-sweep`` at commit 6a31fee (``doc/model_sweep.csv``), with the block figures of
       ``doc/block_figures_typ.txt``
     - model, every code

4.2 Specification rows
----------------------

The rows of the specification are listed below with their limit, the typical figure and the
worst figure over the three corners, all from run T on the extracted cell unless the source says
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
     - 0.91 %
     - 4.44 % (slow_cold)
     - extracted
     - tuning
   * - range error, low over high fc at n = 15 against 1/8
     - ≤ 5 %
     - 0.95 %
     - 2.90 % (fast_hot)
     - extracted
     - range
   * - Q at n = 8
     - 0.636 to 0.778
     - 0.668
     - 0.662 (fast_hot), 0.684 (slow_cold)
     - extracted
     - tuning
   * - fc at n = 8
     - 720 to 880 kHz, typ only
     - 789 kHz
     - 709 kHz (slow_cold), 846 kHz (fast_hot), no limit
     - extracted
     - tuning
   * - DC gain at n = 8
     - −1 to +1 dB
     - +0.02 dB
     - +0.04 dB (slow_cold)
     - extracted
     - tuning
   * - HD3, 300 mVppd at 500 kHz, n = 15
     - ≤ −45 dBc
     - −50.2 dBc
     - −47.1 dBc (fast_hot)
     - extracted
     - hd3
   * - input noise at 200 kHz, n = 15, worst of −40, 27 and 105 °C (estimate)
     - ≤ 50 nV/√Hz
     - 42.3 nV/√Hz
     - 42.7 nV/√Hz (fast_hot)
     - extracted
     - noise
   * - op-amp phase margin, worst of both loops, three load states and three temperatures
     - ≥ 55°
     - 75.3°
     - 73.2° (fast_hot)
     - extracted
     - opamp
   * - op-amp common-mode phase margin, same
     - ≥ 55°
     - 69.3°
     - 67.3° (fast_hot)
     - extracted
     - opamp
   * - analog power, generator excluded
     - ≤ 6 mW, typ only
     - 5.93 mW
     -
     - extracted
     - power
   * - model fc at n = 8 against the transistors at the same corner
     - ≤ 5 %
     - 0.91 %
     - 1.43 % (slow_cold)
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
     - 0.201 ns (slow Liberty)
     - routed layout
     - flow
   * - hold slack, slow and fast corners, 5 % derate
     - ≥ 0 ns
     -
     - 0.075 ns (fast Liberty)
     - routed layout
     - flow
   * - violations after detailed routing
     - 0
     - 0
     -
     - routed layout
     - flow

The two stretch rows are printed and gate nothing. HD3 misses −55 dBc at every corner (−47.1 to
−50.2 dBc), and the noise misses 35 nV/√Hz at 27 and 105 °C (34.4 nV/√Hz at −40 °C). The flow
rows come from run T's own flow run.

Of sixteen crossings of process, passives, supply and temperature run on a scratch copy (design
failures, section 1.12), the five with the least HD3 margin have fast passives, and the least of all
is fast transistors with both supplies at 1.08 V and 105 °C, where the project row hd3_fast_lowv
reads −45.3 dBc against at most −45 dBc (run T, extracted). The cells' steering switches are 24 µm
wide, because at that crossing their gate drive sets the swing of the cell's output node, and the
cell's output conductance turns that swing into distortion (design failures, section 1.12).

The opamp bench breaks each integrator's differential and common-mode loops between the output
stage and everything it drives, and reads them with the filter's loads in the three load states
of the frame: the track cycle (the output cells track, every window is off), a window (the
virtual-ground cells steer, every cell holds) and the dump (every cell holds, every window is
off). Its bias currents and V_CM come from bias blocks, as in the filter. The worst state is
listed below for each corner (run J, extracted cell, op-amp schematic, C1 = 84 pF). In run T,
with C1 = 88 pF, the worst differential loop read 75.3°, 78.7° and 73.2° and the worst
common-mode loop 69.3°, 71.3° and 67.3° (typ, slow_cold, fast_hot). Two project rows read the same figures at 1.08 and 1.32 V
with the three temperatures at every corner, and in run T their worst is 72.0° (fast_hot, 1.08 V, 105 °C)
for the differential loops and 67.3° (fast_hot, 1.32 V, −40 °C) for the common-mode loops.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - worst of both integrators and three temperatures
     - typ
     - slow_cold
     - fast_hot
   * - track cycle
     - 75.4°
     - 78.8°
     - 73.4°
   * - window
     - 82.9°
     - 84.0°
     - 82.7°
   * - dump
     - 82.2°
     - 83.2°
     - 82.1°
   * - common-mode loop, worst state
     - 69.3°
     - 71.2°
     - 67.3°
   * - highest crossover
     - 116 MHz
     - 111 MHz
     - 114 MHz

4.3 Mismatch
------------

The tuning bench was also run on five fixed-seed mismatch samples at the typical corner, each
device with its own draw. The spread is given below (run T, extracted).

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - parameter
     - limit
     - five samples
   * - tuning error
     - ≤ 5 %
     - 0.42 to 1.42 %
   * - Q at n = 8
     - 0.636 to 0.778
     - 0.660 to 0.678

4.4 Fitted cutoffs
------------------

The fitted cutoffs of the tuning bench at each corner are listed below (run T, extracted). The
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
     - 394.8 kHz
     - 788.9 kHz
     - 1467.3 kHz
     - 0.712
     - +0.91 and +0.81 %
   * - slow_cold
     - 356.6 kHz
     - 708.8 kHz
     - 1280.6 kHz
     - 0.748
     - +4.44 and +3.78 %
   * - fast_hot
     - 418.5 kHz
     - 846.2 kHz
     - 1594.2 kHz
     - 0.711
     - −1.56 and −0.48 %

The codes bench steps every code 4 to 15 in its own simulation, fits each over the window of the
every-code sweep (3 µs at n = 4, else 2 µs or 1.2 periods of n × 100 kHz), and reads
fc(n)/fc(15) against n/15. Its tracking is listed below, at the crossing where fc(15) stands
highest against the lower codes (run T, where fc(15) reads 1996 kHz), and at typ and fast_hot
(run U). slow_cold stands furthest the other way. The table is centred between the two, from the
records in ``doc/tracking_*.txt`` (section 3.2).

.. list-table::
   :header-rows: 1

   * - n
     - ff, fast passives, 1.32 V, −40 °C (run T)
     - typ (run U)
     - fast_hot (run U)
   * - 4
     - −4.32 %
     - +0.94 %
     - −1.53 %
   * - 5
     - −4.53 %
     - +0.63 %
     - −1.54 %
   * - 6
     - −4.12 %
     - +0.90 %
     - −1.06 %
   * - 7
     - −3.47 %
     - +1.37 %
     - −0.43 %
   * - 8
     - −3.46 %
     - +0.83 %
     - −0.44 %
   * - 9
     - −3.31 %
     - +0.72 %
     - −0.62 %
   * - 10
     - −3.69 %
     - +1.36 %
     - +0.53 %
   * - 11
     - −1.70 %
     - +1.03 %
     - +0.50 %
   * - 12
     - −1.16 %
     - +1.26 %
     - +0.56 %
   * - 13
     - −1.83 %
     - −0.29 %
     - −0.62 %
   * - 14
     - −0.34 %
     - +0.20 %
     - +0.25 %

With the table of run U, slow_cold read +4.42 % at n = 4 and every code 4 to 14 between +0.89
and +4.42 % (``doc/tracking_slow_cold.txt``). Run U's table differs from the committed one only
in code 10's damping window, so its code 10 does not stand for the committed table.

4.5 Block figures
-----------------

The frame bench (``benches/frame.sp``) runs inside the model bench at every corner. One cell on a
stiff input steers into A1 and a second into A2 for windows of 2, 4, 8, 12 and 15 cycles, each
ending where the track cycle starts, and the damping and coupling cells on A1, the feedback cell
on A2 and an input cell on the 50 Ω source sample with the filter's timing. Its figures are listed
below (run T, extracted). The charge line is the settled change of the integrator per volt held
and per cycle over widths 2 to 12, its intercept the window loss, and the window of 15 cycles,
which opens as its cell's track ends, loses the start loss more. The sample lead is the ramp time
by which an integrator stands past its settled level when the cells sample it right after a
window. Each position's held value is given per volt of its node at a steady level, and its
previous sample as the share of a 30 to 60 mV step that is left.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - figure
     - typ
     - slow_cold
     - fast_hot
   * - charge line into A1, per cycle (Gm0 3.125 ns / C1)
     - 0.03985
     - 0.03622
     - 0.04245
   * - charge line into A2, per cycle
     - 0.01847
     - 0.01677
     - 0.01977
   * - window loss into A1 and A2
     - 0.11, 0.12 ns
     - 0.16, 0.17 ns
     - 0.10, 0.12 ns
   * - start loss of a window that opens as the track ends
     - 0.93 ns
     - 1.34 ns
     - 0.76 ns
   * - sample lead of A1 and A2
     - 1.01, 7.25 ns
     - 0.04, 4.53 ns
     - 0.72, 8.79 ns
   * - held value per volt, A1's cells, feedback cell, input cell
     - 0.989, 1.005, 0.998
     - 0.989, 1.005, 0.997
     - 0.985, 1.006, 0.998
   * - previous sample, A1's cells, feedback cell, input cell
     - 13.8, 9.3, 3.2 %
     - 20.7, 14.1, 9.5 %
     - 12.4, 9.3, 2.2 %
   * - Gm0 of the reference cell, stiff input
     - 1.171 mS
     - 1.163 mS
     - 1.138 mS
   * - op-amp DC gain and lags of A1 and A2 at the corner's temperature
     - 69.4 dB, 3.54 and 3.35 ns
     - 71.4 dB, 3.42 and 3.25 ns
     - 58.3 dB, 4.65 and 4.17 ns

The cell bench (``benches/cell.sp``) measures the track residual of every position as it runs in
the filter, each with its own driver: a driver cell steps the node in a window that ends well
before the track, so the op-amp's settling stays out of it. Its figures are listed below (run T,
extracted), as previous sample plus the kick left at a steady level. The row reads the worst
position and misses at every corner.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - position
     - typ
     - slow_cold
     - fast_hot
   * - input, 25 Ω a side
     - 3.32 + 0.12 = 3.44 %
     - 9.12 + 0.36 = 9.48 %
     - 2.43 − 0.71 = 3.14 %
   * - feedback, on A2
     - 7.96 − 0.15 = 8.11 %
     - 15.66 + 0.08 = 15.73 %
     - 7.83 − 0.95 = 8.78 %
   * - damping and coupling, on A1
     - 15.12 + 0.68 = 15.80 %
     - 23.75 + 1.03 = 24.78 %
     - 14.90 + 0.06 = 14.95 %

The cause was measured before a lever was chosen, at slow_cold on the extracted cell before the
gate plate got its own phase, by tracking for one, two and three cycles. The previous sample of
each position is listed below. The input falls about twentyfold a cycle, the track RC of the
switches with the 25 Ω source. A1 and A2 overshoot their new levels by 3 to 7 % after two cycles
and stay there, which is the op-amps' recovery from the charge that the hold capacitors draw, and
wider switches cannot remove it.

.. list-table::
   :header-rows: 1

   * - position
     - 1 cycle
     - 2 cycles
     - 3 cycles
   * - input
     - 6.47 %
     - 0.33 %
     - 0.01 %
   * - A1
     - 22.37 %
     - −5.28 %
     - −6.83 %
   * - A2
     - 13.59 %
     - −4.52 %
     - −2.99 %

The kick bench (``benches/kick.sp``, bench kick of ``signoff/review.toml``) holds A1 with its C1,
C_VG, R_VG, CMFB and wire loads, steps it by about 48 mV with a driver cell, and lets two cells
with their own drivers track it for one, two and three cycles. It prints the held error against
A1's settled level, and the part of the step by which V1 is still off its level 10 ns after the
track, with its time constant. Its figures are listed below (run L, extracted cell, op-amp
schematic).

.. list-table::
   :header-rows: 1
   :widths: 22 30 26 22

   * - corner
     - held error, 1 / 2 / 3 cycles
     - slow part after the track
     - time constant
   * - typ
     - −13.2 / +7.4 / +5.2 %
     - 2.00 / 1.53 / 0.79 %
     - 5.4 / 5.3 / 5.2 ns
   * - slow_cold
     - −24.1 / +4.5 / +5.5 %
     - 2.06 / 1.96 / 1.21 %
     - 6.1 / 6.0 / 5.9 ns
   * - fast_hot
     - −8.9 / +7.8 / +4.7 %
     - 1.77 / 1.22 / 0.59 %
     - 5.0 / 5.0 / 5.0 ns

A stiff 1 µF on V_B, V_CM, A1's bias or the CMFB node leaves the slow part unchanged. It is held
on the Miller capacitors behind R_Z. The output stage delivers the hold capacitors' charge, which
leaves on the Miller capacitors a charge that only the first stage can return, so the virtual
ground carries a lobe about as large as its first dip and drains it through R_Z C_C (5 to 6 ns).
Draining it within the track needs the compensation zero above the crossover with the cells
tracking, which took about 1.2 mW more at typical in a trial, against 0.41 mW left. The zero sits
instead near the crossover with every cell holding (0.42 kΩ, near 50 MHz), because a zero placed
for the tracking load lifts the crossover toward 200 MHz once the cells hold and leaves the loops
at 21 to 48° (design failures, section 1.11). The recovery from the kick is slower for it.

Three attempts then lowered the track resistance, on the schematic with the gate-plate phase and
an earlier op-amp (A1's residual at typ / slow_cold / fast_hot): far-plate switches of 80 µm and gate-plate
switches of 40 µm (14.2 / 21.5 / 14.4 %), 120 µm and 60 µm (12.3 / 19.3 / 12.6 %, typical edge
139 ps), and 80 µm and 60 µm with V_CM switches of 16 µm (12.7 / 18.9 / 12.8 %, HD3 −50.5 dBc at
typ). None reaches 5 %, and the drawn cell keeps the sizes of the gate-plate fix until the third
is drawn. A track per group over the cycles that each window leaves free, and a faster A1, are
the remaining levers (section 10).

The driver figures are listed below (run T, extracted load).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - figure
     - typ
     - slow_cold
     - fast_hot
   * - gate plate open before the far plate (at least 50 ps)
     - 146 ps
     - 246 ps
     - 98 ps
   * - V_CM switch on after both plates open (above 0)
     - 158 ps
     - 320 ps
     - 98 ps
   * - V_CM switch off before the far plate closes
     - 163 ps
     - 330 ps
     - 100 ps
   * - slowest edge (plan below 120 ps)
     - 84 ps
     - 172 ps
     - 67 ps
   * - on and onb overlap, rise and fall (plan 20 to 100 ps)
     - 79, 100 ps
     - 125, 149 ps
     - 60, 78 ps
   * - on delay asymmetry (plan within 30 ps)
     - 19 ps
     - 13 ps
     - 13 ps
   * - trk fall before on rise, window that opens as the track ends (plan at least 0)
     - 2 ps
     - 13 ps
     - 6 ps

4.6 Crossed corners
-------------------

Each block's shortest bench and the hd3 bench were run once at three crossings that the
specification's ranges allow beyond its three corners (run Y, ``make crossed`` at commit 23f2d89,
extracted cell, every other block schematic). The figures are listed below.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - figure
     - ss, 1.08 V, −40 °C, fast passives
     - ff, 1.08 V, 105 °C, slow passives
     - ff, 1.32 V, −40 °C, slow passives
   * - Q at n = 15 (limit 0.636 to 0.778)
     - 0.751
     - 0.682
     - 0.673
   * - fc at n = 15
     - 1899 kHz
     - 1152 kHz
     - 1418 kHz
   * - HD3, 300 mVppd at 500 kHz, n = 15 (limit −45 dBc)
     - −46.1 dBc
     - −54.0 dBc
     - −53.4 dBc
   * - op-amp PM, CM PM, A1's lag
     - 78.6°, 70.0°, 2.90 ns
     - 79.7°, 70.9°, 5.12 ns
     - 68.3°, 69.9°, 3.06 ns
   * - Gm0, track residual
     - 1.274 mS, 16.3 %
     - 1.037 mS, 25.4 %
     - 1.218 mS, 7.2 %
   * - V_CM, V_B
     - 246 mV, 99 mV
     - 330 mV, 135 mV
     - 346 mV, 142 mV
   * - cell tail V_SD, pair V_SD, load V_DS
     - 522, 252, 306 mV
     - 550, 228, 303 mV
     - 705, 313, 302 mV
   * - driver edges, crossing, overlap
     - 174, 282, 126-150 ps
     - 89, 167, 83-106 ps
     - 55, 105, 54-70 ps

No block stopped working. V_CM falls to 246 mV with fast passives, because V_CM and V_B are a
bench current times an rppd.

5. Typical characteristics
==========================

The step responses of the tuning bench at the typical corner are plotted below (run T,
extracted, drawn by ``tools/plot_step.py``).

.. image:: step_typ.png

The passband of every code in both ranges, from the stepped-sine sweep of the model, is plotted
below (run M, ``tools/model_sweep.py``). The two ranges differ only in the frequency scale and at
n = 15, where the input and feedback windows of the high range open as the track ends.

.. image:: model_sweep_response.png

Tracking error and Q against the code are plotted below for the transistors and the model, drawn
by ``tools/plot_datasheet.py``. The plot still shows the stage 3 design and window table (the
transistor sweep at commit 461c120 and the model sweep at commit faa6db2) and was not redrawn.
The present table's every-code tracking on transistors is listed in section 4.4 (runs T and U).
With an earlier table the model's own steps (run M) tracked n/15 within −3.7 to +2.0 % at codes
2 to 14 and read Q from 0.69 to 0.76 over the codes of both ranges.

.. image:: tracking_typ.png

The noise estimate is broken down below by its parts at each corner and temperature (run T,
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
fraction ε of its previous sample with its position's held value per volt g,
held = (1 − ε)·g·v + ε·held, and delivers Gm0·held while its window is high, less a fixed charge
at the start of each window and more for a window that opens as its own track ends. A cell that
samples an integrator takes its charge level plus its sample lead times the last ramp rate,
because the op-amp output jumps past its level when the window current stops. The output that
the step fits read follows A2's level through a first-order lag. ``model/README.md`` lists the
parameters and the testbench.

The model bench (``benches/model.py``) takes every parameter from block simulations at the same
corner, through the sign-off netlist: the frame bench (section 4.5), A0 and the lags from the
opamp bench, and C1 from the integrating networks at the corner's MIM, with C2 set by the charge
line into A2. It runs the transistor step and the model's step at n = 8 and fits both with the
same fitter. The figures are listed below (run T).

.. list-table::
   :header-rows: 1

   * - corner
     - fc model
     - fc transistors
     - error (≤ 5 %)
     - Q model
     - Q transistors
     - error (≤ 3 %, project row)
   * - typ
     - 796.0 kHz
     - 788.9 kHz
     - 0.91 %
     - 0.698
     - 0.668
     - 4.49 %, missed
   * - slow_cold
     - 718.9 kHz
     - 708.8 kHz
     - 1.43 %
     - 0.721
     - 0.684
     - 5.50 %, missed
   * - fast_hot
     - 857.6 kHz
     - 846.2 kHz
     - 1.35 %
     - 0.695
     - 0.662
     - 4.95 %, missed

Before the frame bench the model read Q 13 to 15 % above the transistors. Most of that was the
feedback cell's sample of A2, which stands about 8 ns of the coupling ramp past A2's level and
carries a share of V1 into A1 as damping, and the kick that the old cell bench read from a
disturbed start ("clatune design failures", section 1.9). What was left in run C was 4.9 to
6.3 %, with the present op-amp and steering switches 4.4 to 5.5 % (run J), and with C1 at 88 pF
4.5 to 5.5 % (run T). In run C, at the
typical corner, the per-cycle calculation, which the model follows within 1 %, reads Q at n = 8 of
0.730 with the measured previous samples, 0.724 with A1's set to zero and 0.708 with every
position's set to zero, against 0.696 on transistors. A probe of the filter's step at n = 8, made
before the gate plate got its own phase, showed the held values following A1 with less memory
than the frame bench's steps of 30 to 60 mV give. Neither that difference nor the last 1.7 % is yet traced to a block figure, so
the model_q8 row stands open. The step at n = 8 of both is plotted below (run T, typical corner).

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
The figures are listed below (run T).

.. list-table::
   :header-rows: 1
   :widths: 50 20 30

   * - figure
     - limit
     - run T
   * - mismatches of the self-checking bench (368 frames, 32904 half cycles)
     - 0
     - 0
   * - wrong, unknown or high-impedance outputs after reset (1498 samples)
     - 0
     - 0
   * - worst setup slack, slow and fast Liberty, 5 % derate, 320 MHz
     - ≥ 0 ns
     - 0.201 ns
   * - worst hold slack, same
     - ≥ 0 ns
     - 0.075 ns
   * - violations after detailed routing
     - 0
     - 0

Two planted faults guard the generator and the model. An off-by-one in the rising-edge part of
every window (``tests/faults/window_off_by_one.patch``) must fail the bench's row, and two digits
swapped in C2 (``tests/faults/cint2_digits.patch``) must fail main_typ on the transistors while
the model, which reads C2 from the netlist, moves with them. In run T the bench counted 1698
mismatches with the window fault, and main_typ read 936.0 kHz (limit 720 to 880 kHz) with the C2
fault. The model bench was run with the C2 fault at stage 3 (a copy of commit 6db7403), where it
read C2 = 129.1 pF and put the model at 955.5 kHz against 946.4 kHz on the transistors, up from
792.0 kHz. It was not repeated with the frame bench, which now sets the model's C2 from the
charge line into A2.

9. Layout
=========

The transconductor cell is drawn in common centroid by ``layout/dtgm.py`` with the kit's PCells,
and is 212.4 µm by 166.6 µm. ``signoff run signoff/dtgm.toml`` found it DRC clean and LVS matched,
and its own row, the charge of an 8-cycle window against twice a 4-cycle one, lies within 0.40 %
at every corner (limit 1 %, run T). The gate-plate switches take their own phase, trkg, on a lane
and port of their own. The filter benches simulate its extraction with the fingers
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
     - a project row, missed at every corner after four recorded attempts: the A1 position
       reads 15.8, 24.8 and 15.0 % (run T, section 4.5). Its best figures, 9.8, 20.4 and 11.2 %
       (run E), came with a compensation zero that left the op-amp loops at 21 to 48° once the
       cells held. A1's slow part after the kick stays, because draining it within the track
       needs about 1.2 mW more. A track per group is not built, and the third switch attempt's
       sizes are not drawn.
   * - window table
     - made by ``make table`` from the present circuit's block figures and centred between
       slow_cold and fast transistors and passives at 1.32 V and −40 °C (section 3.2). Its
       records come from scratch runs of the model and codes benches on commit 665cc17 with
       C1 = 88 pF, and the table they ran with differs from the committed one only in code 10's
       damping window (21 against 20 half cycles). Every code is read only at that fast corner
       in CI, and at typ, slow_cold and fast_hot on a scratch copy (design failures, section
       1.13). Slow transistors and passives at 1.08 V and 105 °C are not read: trk then rises
       0.7 ns after its clock edge, after the benches launch their step, so the fit refuses the
       record.
   * - model Q
     - a project row, missed: the model reads Q at n = 8 above the transistors at every corner
       (4.5 to 5.5 %, run T, section 7; 4.8 % at fast_hot in run J, before C1 went to
       88 pF). Its Q and tracking against the transistors at every code are not yet compared.
   * - driver budgets
     - the slow_cold edge (172 ps) and the make-before-break overlap (100 ps at typ, 125 to
       149 ps at slow_cold) exceed the plan's budgets. They are not rows of the specification.
       trk falls 2 to 13 ps before on rises (run T), as the plan asks.
   * - CI time
     - a pending item: run T took 4105 s and 348.7 CPU-minutes on 8 cores, against 35 minutes
       and 150. The machine ran the same step 1.7 times as slowly as in run J's time, and the
       codes bench and the table's tests add to it (README, section 4).
   * - layout
     - only dtgm is drawn. Its wires are not matched beyond the devices, and no density or
       antenna check is run.
   * - noise
     - an estimate from ``.noise`` and formulas (section 6), not a periodic noise analysis
   * - modes
     - response shapes and power-down are not built
