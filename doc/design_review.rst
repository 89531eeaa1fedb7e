=====================================
clatune design review findings
=====================================

1. Findings
===========

The plan was reviewed before design by reviewers who saw only the requirements and the plan, and
a second reading of the plan added finding 10. Severity is high where a binding row fails as first
planned and medium where it fails at one corner or takes most of a margin. The findings, their
fixes and the test or run that covers each are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - 0
     - All cells sampling in cycle 0 give -9 % tuning at n = 4, -5 % at n = 8 and Q = 0.90.
     - high
     - Groups D, F and C sample in cycles N-1, 4 and 11, with C1/C2 = 0.60 (``rtl/pulsegen.sv``,
       ``spice/clatune.sp``).
     - tuning, range and q rows of ``signoff/clatune.toml`` at every corner;
       ``tests/test_pulsegen.py`` checks the windows; ``tests/test_percycle.py``.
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
     - Steps start at a frame start, and the fit has a free dead time within one frame either
       way (``python/clatune_meas/fit.py``), the same fitter for every record.
     - ``tests/test_fit.py`` on delayed ideal biquads and ``tests/test_percycle.py`` on the
       per-cycle case; tuning and range rows.
   * - 5
     - With the coupling window from cycle 11 a 3 ns lag gives -2.6 to -3.0 % at n = 8.
     - medium
     - Coupling window from cycle 12, op-amp lag centred on 3.5 ns.
     - the opamp bench prints ``lag_ns``; tuning and range rows; model_agreement once the model
       exists (pending).
   * - 6
     - A class-A output stage needs gm2 of 8.6 to 9.9 mS for 55 degrees at 50 MHz, 5.6 to 6.8 mW.
     - medium
     - Push-pull second stage with a capacitive level shift to the PMOS, 0.25 mA a side
       (``spice/opamp.sp``), C_VG = 8 pF.
     - opamp_pm and opamp_cm_pm rows at every corner and temperature; power row.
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
     - Faults go to the short benches (opamp, power), the mismatch run takes the tuning bench
       only.
     - ``.ci/run`` prints its own wall time. The first cut's CI run took 3045 s on 8 cores, more
       than planned, because every 320 MHz clock edge is a breakpoint and a simulated microsecond
       costs about 3.5 minutes instead of one. No fault is built yet.
   * - 10
     - In the high range at n = 15 the F and C windows run past the next sampling instants. The
       per-cycle calculation gives Q = 0.99 for ideal cells and 1.12 with a 3.5 ns lag, while the
       q row tests only n = 8. On transistors Q reaches 1.56 at typical and 1.76 at fast_hot,
       which also moves the tuning, range and hd3 rows.
     - high
     - Not fixed. At the plan's values a code-dependent C1/C2 bank with a new schedule holds Q
       within 0.65 to 0.76 for every code in the calculation, but it changes the integrators, the
       generator and the ports, so it waits for its own review.
     - ``python3 -m clatune_meas.percycle table``; row q15 of ``signoff/review.toml`` holds the
       fitted Q of the n = 15 step to 0.707 +-10 % at the typical corner. It reads 1.56 on
       transistors and stands in ``signoff/pending``.
