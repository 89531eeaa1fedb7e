=====================================
clatune design review findings
=====================================

1. Findings
===========

The plan was reviewed before design by reviewers who saw only the requirements and the plan.
Findings 0 to 9 come from that review. The first cut was built on it with a staggered schedule,
and its results and a second reading of the plan gave findings 10 to 13. The frame timing was then
changed to a common sample with a coupling-window table, findings 14 to 18 come from a review of
that revision, and finding 19 from a trial of it on the first cut's circuit. Severity is high
where a binding row fails as first planned and medium where it fails at one corner or takes most
of a margin. The findings, their fixes and the test or run that covers each are listed in the
table below.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - 0
     - All cells sampling in cycle 0 with windows of n cycles give -9 % tuning at n = 4, -5 % at
       n = 8 and Q = 0.90 (forward-Euler warping of the sampled loop).
     - high
     - First fixed by the staggered groups of the first cut, which failed at the top codes
       (finding 10). Now the common sample stays, and the coupling and damping windows take
       their widths in half cycles from a table computed from the per-frame poles
       (``python3 -m clatune_meas.table``, ``rtl/pulsegen_table.sv``).
     - tuning, range and q rows of ``signoff/clatune.toml`` at every corner;
       ``tests/test_pulsegen.py`` checks every window against the table;
       ``tests/test_percycle.py``; ``make sweep``.
   * - 1
     - One cell at 2 x 160 uA with gm R_S = 1.5 swings 47 % of its bias, and the filter gives
       -44 dBc against -45 dBc.
     - high
     - 2 x 250 uA a cell with R_S = 1 kohm and gm near 3 mS, so gm R_S is near 3.
     - hd3 row at every corner (``benches/hd3.sp``).
   * - 2
     - V_CM from a divider and a follower falls to about 0.11 V at the slow corner and rises to
       0.50 V at the fast one.
     - high
     - V_CM and V_B are a mirrored current into rppd behind a follower whose V_GS a matched diode
       cancels (``spice/bias.sp``). They follow the rppd sheet resistance only.
     - main_gain, tuning and hd3 rows at slow_cold and fast_hot; the power bench prints
       ``vcm_mv`` and ``vb_mv``.
   * - 3
     - With the pair's gates at V_CM the PMOS tail has 0.10 V or less at ss, 1.08 V and -40 C.
     - high
     - Level-shifting sample: the gate plate sits at V_B in track and carries V_B - v_in in hold,
       and the pair sits in source-tied wells (``spice/dtgm.sp``).
     - hd3 and tuning rows at slow_cold.
   * - 4
     - A fit of gain, fc and Q alone reads +17 % at n = 4, +13 % at n = 8 and +33 % for the range.
     - high
     - The fit has a free dead time (``python/clatune_meas/fit.py``), now from -1 to +2 frames
       (finding 13), and the same fitter serves every record.
     - ``tests/test_fit.py`` on delayed ideal biquads and ``tests/test_percycle.py`` on the
       per-cycle case; tuning and range rows.
   * - 5
     - With the coupling window from cycle 11 a 3 ns lag gives -2.6 to -3.0 % at n = 8.
     - medium
     - The table is computed with the measured lag, and the op-amp's Miller capacitors were cut
       to 8 pF so that the lag stays below 5 ns at fast_hot and 105 C (4.6 ns).
     - the opamp bench prints ``lag_ns`` at every corner and temperature; tuning and range rows;
       the model bench takes the lags from the opamp bench and its model_agreement row holds
       at every corner.
   * - 6
     - A class-A output stage needs gm2 of 8.6 to 9.9 mS for 55 degrees at 50 MHz, 5.6 to 6.8 mW.
     - medium
     - Push-pull second stage with a capacitive level shift to the PMOS, 0.25 mA a side
       (``spice/opamp.sp``), C_VG = 8 pF.
     - opamp_pm and opamp_cm_pm rows at every corner and temperature; power row; the planted
       fault ``miller_cap`` must fail opamp_pm.
   * - 7
     - Three cells at 15 uA a side each shift the input CM of A1 by 90 mV through R_VG.
     - medium
     - NMOS loads biased from a replica half-cell whose load sits near vcm (``spice/dtgm.sp``),
       R_VG = 2 kohm.
     - main_gain and tuning rows at every corner; the power bench prints ``vg1_cm_mv`` and
       ``vg2_cm_mv``.
   * - 8
     - The noise budget leaves out the op-amp noise that the damping, coupling and feedback cells
       hold, 27 nV/rtHz more.
     - medium
     - The estimate adds the held op-amp noise of A1 and A2, integrated from 1 MHz to 2 GHz
       (``benches/noise.sp``, ``benches/post_noise.py``).
     - noise row at every corner and temperature; ``tests/test_noise.py``.
   * - 9
     - Faults that rerun the tuning bench at three corners take 84 minutes on two cores.
     - medium
     - Faults go to the short benches (the opamp bench), the mismatch run takes the tuning bench
       only.
     - ``.ci/run`` prints its own wall time (finding 18).
   * - 10
     - With the staggered schedule the F and C windows of the top high-range codes run past the
       next sampling instants. The calculation gives Q = 0.99 at n = 15 for ideal cells, and the
       first cut read 1.47 to 1.76 on transistors, which failed the range row at every corner,
       tuning at fast_hot and hd3 at both extremes. The q row tests only n = 8.
     - high
     - Common sample in cycle N - 1, every window ending in cycle N - 2, and the coupling-window
       table (``rtl/pulsegen.sv``).
     - row q15 of ``signoff/review.toml`` at every corner; tuning, range and hd3 rows; Q of every
       code of both ranges in ``doc/percycle.rst`` and ``make sweep``.
   * - 11
     - A C1/C2 bank for high-range codes 10 to 15 holds Q in the calculation, but the low range
       keeps other equations, and at +23 % Gm0/C with a 10 % track residual the range error
       reaches 9 to 17 %.
     - high
     - Not built. The common sample gives both ranges the same equations per frame, so the range
       is exact by construction.
     - range row at every corner.
   * - 12
     - A free offset in the step fit moves the fitted fc of a low-range staircase by 4 % at equal
       residual.
     - high
     - The offset is held at the reading taken at the start of the step's track cycle, the level
       of the frame before the step.
     - ``tests/test_fit.py`` (offset held, staircase of the per-cycle calculation against its own
       poles).
   * - 13
     - With the common sample the forward-Euler delay puts the fitted dead time at 40 to 52 ns at
       n = 15 in the high range, and the fit stops at a bound of one frame.
     - high
     - Steps are launched inside the track cycle, the fit starts at that sample, reads the output
       once a frame just before each track cycle, and leaves the dead time free from -1 to +2
       frames.
     - ``tests/test_fit.py`` on a biquad delayed by 1.5 frames with an offset before the step.
   * - 14
     - The first table of the revision was computed at Gm0 = 1 mS and gave fc(8) = 613 kHz, below
       main_typ's 720 kHz.
     - high
     - The table is computed at the measured Gm0 (1.14 mS) and C1 = 84 pF, C2 = 192 pF, then
       centred on transistor steps at typical.
     - main_typ and q rows; the generating line of ``rtl/pulsegen_table.sv``.
   * - 15
     - The hold capacitors' kick on the op-amp output was claimed to leave 25 % after the track
       cycle.
     - wrong as stated
     - Kept as a requirement: the residual stays below 5 % at every corner, measured with A1
       loaded by its two cells.
     - row track_residual of ``signoff/review.toml`` (``benches/cell.sp``) at every corner. On
       the extracted cell it reads 6.5 % at typical, 15.1 % at slow_cold and 4.6 % at fast_hot,
       and it stands in ``signoff/pending`` after three recorded attempts.
   * - 16
     - The tracking budget adds to 6 % (schedule, rounding, edge asymmetry, charge injection and
       the make-before-break loss).
     - high at +14 % Gm0/C
     - Table centred on transistor steps at typical with the corner spread in view.
     - tuning row at every corner and in the mismatch run; ``make sweep``.
   * - 17
     - The shorter coupling window at n = 15 folds more noise, about 0.7 nV/rtHz more at fast_hot.
     - medium
     - The damping and coupling cells sample A1 at the same instant, so A1's held noise is one
       error on V1, referred to the input by abs(j w C1)/Gm1.
     - noise row at every corner and temperature; ``tests/test_noise.py`` (known answer).
   * - 18
     - CI stays above 44 minutes at 3.5 CPU-minutes per simulated microsecond.
     - medium
     - The bench clock is a digital source (XSPICE d_osc), so only the generator's output edges
       break the analog solution, and every transient caps its step at 0.5 ns.
     - the CI wall time, printed by ``.ci/run`` and recorded in the README.
   * - 19
     - The first cut's circuit with the calculation's table read -10.8 % tracking at n = 4 and Q
       of 0.60 to 0.67 at typical.
     - high
     - C1/C2 and the table are centred on transistor steps at typical: the per-cycle calculation
       is fitted to the steps by a window loss and a damping gain, and the table is computed
       from the fitted calculation (``python3 -m clatune_meas.table --centre``).
     - tuning, q and range rows at every corner; ``make sweep`` on transistors
       (``doc/sweep_typ.csv``: codes 4 to 14 within -0.76 to +1.77 %, Q of every code of both
       ranges within 0.674 to 0.750 at typical).
