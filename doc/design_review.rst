=====================================
clatune design review findings
=====================================

1. Findings
===========

The plan was reviewed before design by reviewers who saw only the requirements and the plan.
Findings 0 to 9 come from that review. The first cut was built on it with a staggered schedule,
and its results and a second reading of the plan gave findings 10 to 13. The frame timing was then
changed to a common sample with a coupling-window table, findings 14 to 18 come from a review of
that revision, and finding 19 from a trial of it on the first cut's circuit. Findings 20 to 25
come from a review of the plan for the sampling edge, the block figures and the modes, and
findings 26 to 31 from the waveforms and the CI run of the sampling-edge work and a review of the
plan for settling and the CI budget. Finding 32 comes from the op-amps' loops probed in the
filter in each load state, and findings 33 and 34 from HD3 and the tuning at crossings of the
supply and temperature ranges. Severity is high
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
     - row q15 of ``signoff/clatune.toml`` (``tuning.q15``) at every corner; tuning, range and hd3
       rows; Q of every code of both ranges in ``make sweep``.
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
     - The table is computed from the block figures of the model bench at typical
       (``doc/block_figures_typ.txt``, ``make figures``), which carry Gm0, C1 and C2 as the
       frame bench's charge lines into both integrators.
     - main_typ and q rows; the generating line and the figures in the header of
       ``rtl/pulsegen_table.sv``.
   * - 15
     - The hold capacitors' kick on the op-amp output was claimed to leave 25 % after the track
       cycle.
     - wrong as stated
     - Kept as a requirement: the residual stays below 5 % at every corner, measured for every
       position as it runs in the filter (finding 22).
     - row track_residual of ``signoff/review.toml`` (``benches/cell.sp``) at every corner. It
       stands in ``signoff/pending`` after three recorded attempts (finding 22).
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
     - First centred on transistor steps by a fitted window loss and damping gain. The frame
       bench traced the difference to block figures (finding 21): each integrator's output
       stands past its level at the sample (the sample lead), the cells keep 3 to 15 % of their
       previous sample, and a window that opens as the track ends loses 0.5 ns more. The table
       is now computed from those figures alone.
     - tuning, q and range rows at every corner; the model_q8 row; ``make sweep`` against
       ``make model-sweep``.
   * - 20
     - Both plates' switches took trk, so the far plate opened 7 to 11 ps before the gate plate on
       the driver bench's replica thresholds, and at fast_hot the V_CM switch conducted 6 ps
       before the gate plate opened.
     - high
     - clkdrv gives the gate-plate switches their own phase, trkg, in a non-overlapping generator
       in which each phase waits on the one before it (``spice/clkdrv.sp``).
     - rows gate_first (at least 50 ps) and vcm_after (above 0) of ``signoff/clatune.toml`` from
       the clkdrv bench at every corner; hd3 and tuning rows.
   * - 21
     - A frame bench read at the next sample counts the op-amp's lag twice and lengthens the
       low-code windows.
     - high
     - The charge lines are read with the integrator settled, and the table command is tested
       on a lag-only record, for which it finds no loss. The frame bench also found the
       integrators' outputs past their levels at the sample, not lagging, which the calculation
       and the model now take as a sample lead.
     - ``tests/test_blocks.py`` (lag-only record, known loss, garbled records); row model_q8 of
       ``signoff/clatune.toml`` at every corner; ``make sweep`` against ``make model-sweep``.
   * - 22
     - A longer track has no margin at n = 15, and the cause of the residual at slow_cold was not
       known.
     - high
     - Measured first: at slow_cold a second track cycle takes the input position from 6.5 to
       0.3 %, the switches' RC, while A1 and A2 overshoot their new level by 3 to 7 % and stay,
       their own recovery from the hold capacitors' charge. Wider switches were the first lever
       (three attempts); per-group tracks and a faster A1 are not built.
     - row track_residual at every corner, per position (``benches/cell.sp``); the track-length
       table of the datasheet, section 4.5.
   * - 23
     - The response shapes run out of coupling window at the top codes.
     - high
     - Not built yet (modes).
     - none yet
   * - 24
     - Power-down leaves nodes floating and wakes without a sequence.
     - high
     - Not built yet (modes).
     - none yet
   * - 25
     - Stages 4 to 6 had no CI time budget.
     - medium
     - The frame bench runs inside the model bench, the step benches run at a relative tolerance
       of 2e-3, every transient at looser abstol, vntol and trtol, and the q15 row reads the
       tuning bench's own n = 15 step.
     - the CI wall and CPU time printed by ``.ci/run`` and recorded in the README.
   * - 26
     - The residual on A1 is A1 still moving at the sample: at typ with one track cycle the two
       cells pull V1 41 % of the step toward the old sample, and V1 still moves at 15 mV/ns when
       the gate plate opens. Wider switches cannot remove it.
     - high
     - A stiffer output stage in the op-amp (section 1.10 of the design failures) took A1's
       residual from 21.2 to 9.8 % at typ and from 30.0 to 20.4 % at slow_cold (run E). The coupling
       cell's earlier track, which leaves A1 one cell in the last cycle, is not built yet.
     - row track_residual of ``signoff/review.toml`` per position at every corner
       (``benches/cell.sp``); the kick bench (``benches/kick.sp``).
   * - 27
     - A1 keeps a slow part after the kick (6.7 % of the step at slow_cold with two cycles), which
       R_VG does not set.
     - high
     - The kick bench traced it to the Miller capacitor behind R_Z, whose charge only the first
       stage can return. Removing it needs the compensation zero above the crossover, about
       1.2 mW more at typ against 0.41 mW left, so it stays. The stiffer output stage shrank it
       with the first dip; the held error at two and three cycles fell from 7.5 and 7.9 % to 5.8
       and 1.5 % at typ.
     - the kick bench at typ and slow_cold (``signoff sim signoff/review.toml kick``); opamp_pm
       and opamp_cm_pm rows at every corner and temperature.
   * - 28
     - V_B is kicked by 11 mV at every track start and recovers over about 30 ns, so groups that
       track at different times would sample different V_B.
     - medium
     - Not built yet (V_B held stiff, with the tracks per group).
     - none yet
   * - 29
     - Tracks of all the free cycles open the damping and coupling windows as their tracks end in
       the high range only, and move f0(15) by 1.3 to 2.2 % against the low range.
     - high
     - Not built yet (tracks fixed per group, equal in both ranges).
     - none yet
   * - 30
     - A table placed over the three corners would centre the calculation, which overstates the
       tracking, not the transistors, and put fast_hot near -6.9 %.
     - high
     - Not built yet. The table stays from the typical corner's block figures.
     - none yet
   * - 31
     - CI took 263 and 361 CPU-minutes, which a 2-core machine does not finish within CI's 120
       minutes.
     - high
     - The filter runs were profiled (README, section 4). The cell bench's step cap went from 50
       to 200 ps, and the filter's configuration takes every core but one with the others beside
       it, so that no run waits for a core. A leaner driver saved 8 % of a run and moved the
       tracking, and no simulator setting that saves time keeps the fits within 0.1 %, so the
       budget of 150 CPU-minutes is not met.
     - the CPU and wall time printed by ``.ci/run`` and the minutes of every run printed by
       ``make signoff``.
   * - 32
     - With the cells holding, the loops crossed near 210 MHz and the phase margin fell to 21
       degrees at -40 C.
     - high
     - Nulling resistors from 0.68 to 0.42 kOhm, zero near the light-load crossover.
     - opamp_pm and opamp_pm_supply rows, three load states.
   * - 33
     - HD3 read −43.8 dBc at ff, fast passives, 1.08 V on both supplies and 105 °C, which no corner
       ran.
     - medium
     - Steering switches 8 to 24 µm; the drivers' NAND pairs three times wider.
     - hd3_fast_lowv row; ``make crossed``.
   * - 34
     - Tuning 9.2 % (n = 6) at ff, fast passives, 1.32 V, −40 °C, which no corner ran.
     - high
     - C1 88 pF; table centred between that crossing and slow_cold on measured tracking.
     - tuning_fast_cold and tuning_codes_fast_cold rows.
