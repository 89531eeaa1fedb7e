=====================================
clatune design failures
=====================================

1. Notes
========

Each failure met while the filter was built is kept below with its cause and its fix, block by
block. Sections 1.1 to 1.6 come from the first cut, section 1.7 from the move to the common-sample
timing and the corners, section 1.8 from the model and the generator's flow, section 1.9 from
the sampling edge and the block figures, section 1.10 from the CI budget and A1's recovery
from the kick, section 1.11 from the op-amps' loops in each load state of the frame, section
1.12 from HD3 with fast transistors at the low supply, and section 1.13 from the tuning with fast
transistors at the high supply and -40 C.

1.1 Transconductor cell (dtgm)
------------------------------

**Tail current 20 % low and loads 24 % high.** The reference diode, the tails and the replica
load used fingers of different widths, and the kit's model gives narrow fingers a different
threshold. Every mirror now ratios whole fingers of one width (4.8 um for the PMOS tails, 3 um
for the NMOS loads).

**Cell common-mode current of 14 to 18 uA a side.** The replica load ran as a diode at
V_DS = V_GS, about 0.16 V above the cell loads' drains, and its extra current was mirrored into
the loads. An rppd between the replica's gate and drain now drops most of that difference, which
left 0.5 uA at typical and under 3 uA at the slow and fast corners with the outputs at vcm.

**Cell noise of 22 nV/rtHz at 200 kHz.** Flicker noise of the 30 um by 1 um NMOS loads
dominated, with the pair second. The loads are now 120 um by 4 um and the pair 240 um by 0.7 um,
which brought one cell to 13.8 nV/rtHz at 200 kHz (10.3 nV/rtHz white), input-referred.

1.2 Phase driver (clkdrv)
-------------------------

**Edges of 200 to 300 ps and a 110 ps trk crossing.** The kit's buf_1 could not drive a pass
gate into a driver of 60 um of gate directly. The trkb path now has its own input stage and the
trk pre-driver is sized one stage slower, with a weak latch across both driver inputs.

**Make-before-break overlap of up to 170 ps with mismatched on delays.** A four-stage delay line
with a NAND of its early and late taps stretched the overlap at the slow corner. A cross-coupled
NAND pair now sets the overlap to one gate delay at both edges.

1.3 Bias block
--------------

**Every mirror output 9 % high.** The outputs sit at their blocks' PMOS diodes, near 0.65 to
0.75 V, and carry 8 % more than the diode at its own V_GS whatever the channel length. The two
diode units are 8 % wider, and the V_CM and V_B resistors were set again for 10 uA.

1.4 Op-amp and integrator
-------------------------

**A PMOS of 352 um in one finger carried almost nothing.** The kit's model fails for very wide
single fingers. Every PMOS uses fingers of 10 um or less.

**Output common mode off by 47 to 113 mV.** The CMFB's range was too small for a 10 % error in
the load-bias mirror. A replica of the input side now feeds the load diode, and the CMFB sinks
moved to the cascode sources.

**CMFB pair in triode at fast_hot.** The sink diode's gate voltage left 0.05 V across the pair. A
wider diode with a x5 mirror fixed it.

**No operating point with both CMFB clocks low.** The switched-capacitor plates floated. Each
plate now bleeds through a long NMOS to the node that it joins in cm2.

**DC gain of 51 to 57 dB.** NMOS intrinsic gain in this kit is only 15 to 40. PMOS input
cascodes, 4 um NMOS loads and a 0.6 um output NMOS give 63 to 70 dB.

**Loop crossover at 32 MHz, a 5 ns lag.** The crossover followed the nulling resistor more than
the Miller capacitor. 0.68 kohm with 10 pF moved it to about 47 MHz.

1.5 Benches and simulation
--------------------------

**Code changes lost between the steps of one deck.** ngspice's reset rereads the deck and drops
earlier alter commands. The code is a parameter set by alterparam before each reset.

**6.6 minutes of CPU per simulated microsecond.** Every clock edge is a breakpoint, after which
ngspice restarts with small steps, so the 320 MHz clock alone costs about 13,000 time points per
microsecond, and each point evaluates some 300 PSP transistors. The phase driver went from 36 to
24 transistors, the bias resistor chains became single resistors, and the benches run the
trapezoidal method at reltol 1e-3, which brought a run to about 3.5 minutes per microsecond.

**Cutoff 10 % high at typical.** The planned C1 = 82 pF and C2 = 137 pF put fc at 882 kHz for
n = 8 with Q = 0.654 there. C1 = 96 pF and C2 = 148 pF then gave 749 kHz and Q = 0.690 once the
bias mirror was corrected, and C1 and C2 are now 90 pF and 138 pF.

**Supply current read during start-up.** The power bench first averaged the current from 1.0 to
1.5 us after the supply ramp, while V_CM was still 20 mV low and the virtual ground of A2 sat
70 mV under it. The references and the integrators' common modes take about 2 us to settle, so
the bench now runs 3 us and averages the last 0.5 us.

1.6 Whole filter
----------------

**HD3 fell from -50.3 to -44.5 dBc at typical.** Raising C1/C2 from 0.60 to 0.65 and scaling both
capacitors up moved the n = 15 resonance onto 1.5 MHz, the third harmonic of the 500 kHz tone.
With C1 = 90 pF and C2 = 138 pF the typical corner reads -46.2 dBc. The slow and fast corners
still miss, and the cause below is not fixed.

**Q of 1.47 to 1.76 at n = 15.** The windows of the F and C groups run past the next sampling
instants at the top high-range codes, which adds almost a frame of loop delay. The per-cycle
calculation gives 1.30 with the first cut's values, and the transistors read more. Fixed by the
common-sample timing of section 1.7, which reads 0.71 to 0.75 at n = 15.

1.7 Common-sample timing and corners
------------------------------------

**Tracking of -8.7 % at n = 4 with the calculated table.** The table computed for ideal cells at
the measured Gm0, lag and track residual put fc at 380, 791 and 1559 kHz for n = 4, 8 and 15 at
typical, against 399, 809 and 1505 kHz in the calculation, with Q 7 to 9 % low. The calculation
leaves out what the circuit adds at the window edges and in its damping. The calculation is now
fitted to the transistor steps by an effective window loss (0.70 ns) and a damping gain (1.07),
and the table is computed from the fitted calculation. The second table read 0.6 % at typical.

**Tracking of 5.4 % at fast_hot.** After the first centring, n = 15 ran 3 % fast against n = 4
and 8 at typical and 6 % fast at fast_hot, which the fitted calculation still misses by 1.7 %.
The fc target of the calculation is trimmed by -1.45 % at n = 15 and by +0.3 and +0.4 % at n = 4
and 8, linear in between, which moved the corners to 3.7 % (slow_cold) and 2.1 % (fast_hot).

**Steps read as launched outside the track cycle.** Moving the bench clock to a digital source
shifted trk by about 20 ps, and the step at 216.00 ns then fell just before the track cycle, which
the fit refuses. The steps now start at 216.3 ns (416.3 ns in the range bench), inside it.

**Track residual read as 28 % in the cell bench.** The bench held the CMFB of A1 in one phase, so
A1's output common mode sat 35 mV off vcm and the kick of the hold capacitors was lopsided. The
CMFB now runs on the generator's phases and the figures are taken after 400 ns. The residual then
reads 6.8 % at typical, 1.8 % previous sample and 5.0 % kick left, still above the 5 % budget.
Three attempts did not bring it under 5 %: Miller capacitors cut from 10 to 8 pF (kick left
5.03 %), the V_CM and V_B decoupling raised from 10 to 30 pF (5.10 %, not kept), and the far-plate
switches driven from trk through a local inverter pair 0.1 ns later than the gate-plate switches
(5.57 %, not kept). The kick is the charge of the pair's gate capacitance through the hold
capacitor, which A1 recovers from with its loop lag. The third attempt failed because the hold
switch to vcm still conducts when the gate plate is pulled to vb. A three-phase sequence (vcm
switch off, gate plate to vb, far plate to the input) is the next step. The extracted cell reads
6.5 % at typical, 15.1 % at slow_cold (6.0 % previous sample, 9.2 % kick left) and 4.6 % at
fast_hot. The filter rows hold at every corner, because the table is centred on the transistor
steps that carry this residual.

**Timestep too small in the cell bench.** With a 20 ps step cap the run stopped at a track edge
on the branch of a 0 V output source. A 50 ps cap runs through.

**Integrator lag of 5.19 ns at fast_hot and 105 C.** The budget is 5 ns. The Miller capacitors
went from 10 to 8 pF, which gives 4.62 ns there and 2.3 to 3.3 ns elsewhere, with the phase
margin at 67 degrees or more.

**Track edges of 127 ps at typical and 220 ps at slow_cold.** The budget is 120 ps. The trk and
trkb drivers were doubled (100 um PMOS, 20 um NMOS) with their pre-drivers, which gives 100 ps at
typical and 74 ps at fast_hot but still 197 ps at slow_cold, where the crossing also grows to
68 ps. A 160 um PMOS reached 173 ps at slow_cold with a 62 ps crossing at typical and was not
kept.

**Make-before-break overlap of 113 ps at typical and 171 ps at slow_cold.** The budget is 20 to
100 ps. Doubling the NAND pair made the falling overlap longer (119 ps at typical), because the
on output falls through two NMOS in series, so the pair was left as it was. With the extracted cell as its load the overlap grows to 122 to 130 ps at typical and 197 to
203 ps at slow_cold. The overlap costs about 0.1 ns of charge per window edge, which the centred
table and the tuning rows at every corner take in.

**Filter benches many times slower on the extracted cell.** Magic writes each of the 289 fingers
of the drawn cell as a device of its own, against 26 multi-finger devices in the schematic, and
ngspice evaluates every device at every time point. The first step of the tuning bench had
reached 72 ns after 90 s. ``tools/merge_fingers.py`` merges parallel fingers back into
multi-finger devices with summed widths, areas and perimeters and keeps every parasitic
capacitor, and the filter benches simulate that netlist (``make extract``). The tuning bench then
ran as fast as on the schematic and read 0.77 % against 0.63 % at typical.

**Q of 0.79 at code 2.** The every-code sweep on transistors (``make sweep``) read Q = 0.794 in the
high range and 0.784 in the low range at n = 2, where the table's coupling window of 6 half cycles
was the one closest to the fc target. The trim of the calculation's fc target at n = 2 is now
-8 %, which takes the coupling window to 5 half cycles and leaves every other entry as it was.

1.8 Model, generator bench and flow
-----------------------------------

**Window table unreadable in Icarus.** The table package held its widths as unpacked array
parameters, which Icarus 13 refuses ("unpacked array parameters are not supported yet"), and it
refuses packed array parameters as well, so the reset test could not be built. The table command
now writes two constant functions with a case statement. The entries are unchanged, and Yosys
proved the generator with the new table equivalent to the old one.

**Model Q 13 % above the transistors.** The first model bench at typical read fc 792 kHz against
797 kHz (0.7 %) but Q 0.783 against 0.692. The model has no window loss and no extra damping,
the two corrections that the per-cycle calculation needs to meet the transistor steps, and
neither has been traced to a block figure, so they were left out rather than fitted. The fc row
holds at every corner (at most 3.2 %). The kick that the cell bench measures on A1 is applied to
the coupling and damping cells only, because it is A1's, and the feedback cell takes none.

**Setup slack of 1 ps in the flow.** With a 1.0 ns input budget for code and range, the path from
code[3] through the width table to on_c_arm closed at +0.001 ns at the slow corner. The inputs
come from a register bank on the same clock, so their budget is now that bank's flop and wire,
0.70 ns, and the worst setup slack is 0.22 ns.

1.9 Sampling edge and block figures
-----------------------------------

**The far plate opened before the gate plate.** Both switches took trk, and an NMOS switch opens
when its gate falls below its lower terminal plus V_T, so the far-plate switch (near 0.3 V) opened
7 to 11 ps before the gate-plate switch (at V_B) on the driver bench's replica thresholds, and at
fast_hot the V_CM switch conducted 6 ps before the gate plate opened. clkdrv now gives the gate
plate its own phase, trkg, in a non-overlapping generator where each phase waits on the one
before it, sensed on the phase wire itself. Four iterations were needed. Sense inverters with NAND
and OAI pre-drivers held the order but let trk fall about 200 ps after on rose, because every
handoff took a sense inverter, a loaded pre-driver and a driver (the kit's FO4 is about 70 ps at
typical). A trk driver with split gates behind one NOR and a high-trip trkb sense shortened the
chain, and a balanced six-inverter line in front of the steering NAND pair delays both edges of on
by about 233 ps. A long-channel inverter pair tried first for that delay gave 110 to 141 ps of on
delay asymmetry. trk still falls 11 to 21 ps after on rises, against the plan's budget of none.

**Track shortened by the order.** Each phase waiting on the last costs 300, 570 and 195 ps between
the gate plate's opening and the V_CM switch conducting at typ, slow_cold and fast_hot, and the
effective track lost about 177, 263 and 129 ps. The one-cell residual of the old cell bench rose
from 6.5, 15.1 and 4.6 % to 7.0, 16.1 and 4.8 %.

**Track residual of 21 % on A1, per position.** The cell bench now measures each position as it
runs in the filter. After the order fix the drawn cell reads 3.5, 9.4 and 3.1 % at the input,
21.2, 30.0 and 20.8 % on A1 and 11.0, 18.8 and 11.5 % on A2 (typ, slow_cold, fast_hot). At
slow_cold a second track cycle takes the input from 6.5 to 0.3 %, the switches' RC, while A1 and A2
overshoot their new levels by 3 to 7 % and stay there, their own recovery from the charge that the
hold capacitors draw. Three attempts lowered the track resistance on the schematic: far-plate
switches of 80 um with gate-plate switches of 40 um (A1 14.2, 21.5 and 14.4 %), 120 um with 60 um
(12.3, 19.3 and 12.6 %, typical edge 139 ps against 120 ps), and 80 um with 60 um and V_CM switches
of 16 um (12.7, 18.9 and 12.8 %, HD3 -50.5 dBc at typ, charge row 0.13 %). None meets 5 %, and
the third is not yet drawn, so the drawn cell keeps the sizes of the order fix. The next levers
are a track per group over the cycles that each window leaves free and a faster A1.

**Cell bench positions read 30 to 45 % on the integrators.** The first version of the
per-position bench forced the integrators' differential start by .ic, and they rang for hundreds
of nanoseconds. The integrators now start at the common mode, a driver cell sets each level, and
the positions skip one track so that each step has settled before it is sampled. The reference
cell's held value also moved 0.4 % from frame to frame through the bias block that it shared with
the driver cells, and it now has its own.

**Longer switches are no lower in resistance.** At ss and -40 C the far-plate switch's R times W
is lowest near L = 0.2 um (1765 ohm um, against 2444 ohm um at 0.5 um), because the lower
threshold of a longer channel does not make up for its length. Width was the only lever.

**Kick on A1 read 4.7 % from the bench's start.** The cell bench set both outputs of A1 by .ic,
which left the op-amp's first stage up to 0.09 V off its level. Its level shift to the output
PMOS (50 kohm, 3.6 pF) recovered slowly, so A1's output common mode and V_CM drifted and the held
value of A1's cells read 0.938 to 0.956 of A1's output. The frame bench sets one output only and
lets the CMFB place the other, and reads 0.989 at typical. The kick is no gain error but a memory:
the hold capacitors draw C_H times the change since the last sample from A1's output, and 10 to
15 % of that step is left when the track ends.

**Previous sample of 15 % read from small steps.** The frame bench first took the previous sample
from the second and third samples of a settled level, whose steps were 1 to 5 mV, so an error of
0.3 mV in the level moved the figure from 4 to 26 % between windows. It is now read from the
sample right after each window of 8 cycles or more, a step of 30 to 60 mV, against A1's own level
at that sample.

**Model Q 13 % above the transistors.** Probing the filter's step at n = 8 at typical showed the
input cell's charge per window within 0.1 % of the frame bench's charge line and each integrator
taking its cells' charge within 2 %, but A2's output stood about 8 ns of the
coupling ramp past its settled level when the feedback cell sampled it, because the integrator's
output jumps when a window's current stops. The feedback cell carried that excess, proportional
to V1, into A1 as extra damping. The op-amp lag of the plan, a delay, has the opposite sign. The
frame bench now measures each integrator's sample lead (1.0 to 1.3 ns on A1, 8 ns on A2 at
typical), and the calculation and the model let the cells take the integrator's level plus its
lead times the last ramp, with the lag kept only for the output that the step fits read.

**Window loss of 0.70 ns not found.** The settled charge line of one cell into A1 loses 0.11 ns a
window, most of it the driver's edges and make-before-break overlap, and R_VG takes 1.3 to 1.6 %
of the charge as a slope. The window that opens as the cell's own track ends (the input and
feedback windows at n = 15) loses 0.5 ns more, because the held value forms while the window is
open, which is what the old table's trim at n = 15 stood for.

**Step fits read a staircase off its poles.** At n = 10 to 15 the fitted fc of the calculation's
own step lies 1 to 4 % below its dominant poles. The table command now aims the poles where the
step fits, which the rows judge, meet the target (two passes).

**CI time underestimated.** A tuning run took about 15 CPU-minutes at stage 3 on a loaded machine,
not the 5.5 measured alone, and the stage 4 driver added 72 transistors to every filter run. The
step benches now run at a relative tolerance of 2e-3 and every transient at looser abstol, vntol
and trtol, which cut a run by about 35 % with fits unchanged to 0.05 %.

1.10 CI budget and A1's recovery
--------------------------------

**A leaner driver that moved the tracking.** The profile of the n = 8 step put 176 of the
filter's 396 transistors in the four drivers and showed 39 % fewer Newton iterations with the
stage 3 driver. The six-inverter delay line was replaced by gating the steering input with trkb
(sb = NAND(on_l, trkb), on = NAND(sb, onb), onb = NAND3(on, trkb, on_l)), which makes trk fall
before on rises at every corner, but the driver went from 44 to only 36 transistors and the step
took 8 % fewer iterations, because the rest of the stage 3 difference lies in the seven stages
that the non-overlapping chain switches one after another after each trk edge. The input and
feedback windows at n = 15, which open as the track ends, now waited for trkb and opened 342,
593 and 248 ps after trk fell (typ, slow_cold, fast_hot), where the delay line lets them open
11 to 21 ps before it falls, so fc(15) fell against the lower codes. The tuning row read 5.35 %
at slow_cold in a clean-clone CI run of commit 7ae18da with the stiffer op-amp, stopped once the
row had failed, against 4.68 % with the delay line. The delay line was kept. A gate
that senses trk itself, one stage after it falls, was not tried. Two slips of the trial are kept
below.

**NAND pair of the gated driver.** With 4 um NMOS in the on NAND, the rising and falling delays
of on differed by 41 to 76 ps, because the fall went through two series NMOS into 75 fF and the
gate now loaded on_l. NMOS of 6 um brought it to 8 to 13 ps.

**Driver locked up without trk_l in the dn NOR.** At the start of track trkb falls only through
dn, so a dn that waits on trkg, which waits on trkb, is a loop. dn keeps trk_l as an input.

**Step cap of the cell bench.** The cell bench capped its step at 50 ps over 536 ns, which forced
about 10,700 time points on 600 transistors, and each of its runs took about 10 minutes in a
sign-off run with eleven runs at once. At 200 ps every residual moved by at most 0.04 point and
the run took 57 % less CPU time (252 against 109 s at typ).

**Slow part of A1 after the kick.** The kick bench holds two cells' hold capacitors on A1 for one
to three cycles. A stiff 1 uF on V_B, V_CM, A1's bias or the CMFB node left the slow part at 1.2
to 2.2 % of the step with a time constant near 6 ns, and the schematic cell in place of the
extracted one changed nothing. The charge sits on the Miller capacitor behind R_Z: the output
stage supplies the hold capacitors' charge, which leaves on the Miller capacitor a charge that
only the first stage can return, so the virtual ground carries a positive lobe about as large as
its first dip (-43.6 and +40.5 pV s at typ, three cycles), drained through R_Z C_C. Halving R_Z
drained it in about 2 ns but let the loop ring with two cells tracking (+14.1 % at three cycles)
and cost phase margin (54.2 deg at fast_hot, 105 C). Draining it within a nanosecond needs the
zero above the crossover, which took twice the output current (about 1.2 mW more at typ against
0.41 mW left). The output stage was made stiffer instead (NMOS 48 to 120 um, 0.31 mA a side,
Miller capacitors 10 pF), which shrank the first dip from 43.6 to 32.0 pV s and with it the lobe:
A1's residual in the cell bench fell from 21.2 to 9.8 % at typ, and the slow part remains.

**Cascode compensation not built.** A small-signal reading showed the output poles peaking by
about gm1/gm3 = 3.4, because the CMFB sinks take 150 of the cascode's 220 uA, so the Miller
capacitors taken to the cascode sources stay unstable without a new sizing of the first stage.

**Output NMOS wider than 120 um.** At 144 and 192 um the first-stage output fell below the load
NMOS's saturation voltage (0.225 against 0.255 V) and A0 at fast_hot, 105 C fell to 57 and 54 dB.

1.11 Op-amp loops in each load state
------------------------------------

**Phase margin of 21 to 48 deg with the cells holding.** The opamp bench loaded each output with
tracking cells and each virtual ground with steering cells at once, which the filter never does,
because every window ends before the common track cycle. The 0.68 kOhm nulling resistors put the
zero near 30 MHz, under the output pole that two tracking cells leave. Once the cells hold, that
pole moves up, and above the zero the loop gain stays near gm1 R_Z gm_out / C_L, so it crossed
0 dB at 150 to 230 MHz, where the higher poles had used up the phase. A scratch copy of the filter
with static phases in place of the drivers and both loops broken at the op-amps' outputs read
48.0 deg at typ, 27 C and 1.32 V, 26.3 deg at slow_cold, -40 C and 1.32 V, and 21.2 deg with fast
transistors, slow passives, -40 C and 1.32 V, each on A1 with every cell holding and dumping. The
common-mode loops held (79.7 deg or more). The bench now steps its cells through the track,
window and dump states, at both supply ends.

**Operating point lost in the hold states.** The first run of the three states switched the gate
plates with the far plates. A held gate plate has no DC path, so the operating point failed,
ngspice fell back to a transient one, and each run took 70 s of CPU time instead of 20. The gate
plates now stay on V_B in every state, which no loop sees, and every operating point converges.

**Stability bench optimistic at the high supply.** The first bench with the three states fed the
op-amps from ideal 10 uA sinks and read 66.8 deg with R_Z at 0.45 kOhm and fast transistors, slow
passives, -40 C and 1.32 V, where the filter probe read 58.4 deg. The mirror outputs of the bias
block carry more current at the high supply, which raises gm and the crossover. The bench now
takes every bias current and V_CM from bias blocks as the filter does, and read 58.8 deg there.

The attempts are listed below, each as the bench's worst over both loops, the three states, the
three corners and temperatures and both supply ends (the crossed corners of
``signoff/crossed/crossed.toml`` in brackets, where they were run), with A1's residual in the cell
bench at typ and slow_cold. Each is a ``signoff sim`` of the opamp and cell benches on a scratch
copy, with the extracted cell. The first table comes from the bench with ideal bias sinks, which
reads up to 8 deg high at 1.32 V. Every attempt but one keeps 10 pF Miller capacitors.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - change, bench with ideal bias sinks
     - phase margin
     - common mode
     - A1's residual
   * - none, R_Z 0.68 kOhm
     - 28.1 (25.9) deg
     - 73.2 deg
     - 9.8, 20.4 %
   * - R_Z 0.55 kOhm
     - 47.0 (44.1) deg
     - 70.1 deg
     - 12.5, 22.3 %
   * - R_Z 0.49 kOhm
     - 61.5 (58.1) deg
     - 68.5 deg
     - 14.1, 23.5 %
   * - 8 or 12 pF across the outputs, R_Z 0.68 kOhm
     - 56.6, 61.9 deg
     - 74.1 deg
     - 18.1 and 18.3 % at typ
   * - Miller capacitors 8 pF, R_Z 0.49 or 0.42 kOhm
     - 59.9, 63.8 deg
     - 63.0, 61.1 deg
     - 13.8, 23.4 % and 15.5, 24.7 %
   * - R_Z switched by the cells' trkb, 0.42 kOhm and 0.19 kOhm in series, the second shorted in
       hold by a 20 um NMOS
     - 63.9 (62.1) deg
     - 71.2 deg
     - 11.3, 21.6 %

The second table comes from the bench with bias blocks.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - change, bench with bias blocks
     - phase margin
     - common mode
     - A1's residual
   * - R_Z 0.45 kOhm
     - 67.3 (58.8) deg
     - 68.0 deg
     - 15.0, 24.2 %
   * - R_Z 0.42 kOhm, kept
     - 72.2 (68.3) deg
     - 67.1 deg
     - 15.9, 24.8 %
   * - R_Z 0.39 kOhm
     - 70.0 (68.8) deg
     - 66.2 deg
     - not run

The kept resistor of 0.42 kOhm puts the zero near 50 MHz, about the crossover with every cell
holding, so no state reaches the higher poles, and below it the track state at 105 C takes the
phase. It slows A1's recovery from the kick, and A1's residual rose by about 6 points at typ.
Capacitance across the outputs cut the load's swing but slowed the recovery more. The switched
resistor kept most of the recovery, but it needs a switch in each compensation branch on the trkb
of a cell driver, whose fall sets the start of the track, so it loads that node and adds
transistors to every filter run, and its hold value rides on the switch's resistance at 1.08 V. It
was not kept.

1.12 HD3 with fast transistors at the low supply
------------------------------------------------

**HD3 of -43.8 dBc at ff, 1.08 V and 105 C.** The corners pair fast transistors with 1.32 V, and
no bench ran them at 1.08 V. With fast passives, both supplies at 1.08 V and 105 C, the hd3 bench
read -43.8 dBc (extracted cell) against at most -45 dBc, where fast_hot read -46.4 dBc. Scratch
copies with groups of the four drivers' PMOS moved onto a 1.32 V supply, every other block at
1.08 V, read -45.3 dBc with all of them, -44.7 with the NAND pairs that drive on and onb, -44.2
with trkg, -44.0 with trk and -44.0 with trkb. The logic supply at 1.32 V gave -44.0 dBc, and
output stages twice as wide at 1.08 V, which sharpen the edges, gave -43.8 to -43.9 dBc. So the
gate level that the drivers give the switches costs the decibels, not their edges, and most of it
through the steering switches.

A scratch deck that held -200 to +200 mV on one cell at that crossing and read its output current
showed how. At 1.08 V, 105 C and a V_CM of 276 mV, 8 um steering switches let dp swing by 17 mV
at 100 uA, the pair's and the load's output conductance take a part of the signal current that
depends on that swing (Gm0 1.038 mS against 1.076 mS with switches ten times wider), and the
cell's own transfer read -43.9 dBc at 150 mV peak, -45.9 dBc with switches three times wider and
-46.5 dBc with ten times. The drivers cannot raise the gate above the supply, so the switches
were widened and the drivers' NAND pairs with them.

The attempts are listed below, each as the hd3 bench at that crossing on a scratch copy.

.. list-table::
   :header-rows: 1
   :widths: 52 18 30

   * - change
     - HD3
     - result
   * - none
     - -43.8 dBc, -43.6 dBc on the schematic
     - the fault
   * - far-plate and V_CM switches 60 um
     - -43.8 dBc, schematic
     - no effect
   * - steering switches 12 and 16 um
     - -44.4 and -44.8 dBc, schematic
     - short of the limit
   * - steering switches 24 um, NAND pairs twice as wide
     - -45.1 dBc, schematic
     - on and onb overlapped by 168 ps at their fall at typ, against 107 ps before; not kept
   * - steering switches 32 um, steering path four times as wide
     - -45.2 dBc, schematic
     - the on edges' delays differed by 28.6 ps at slow_cold against at most 30; not kept
   * - steering switches 24 um in three fingers, the drivers' delay line, input inverter and NAND
       pair three times as wide
     - -45.3 dBc, -45.1 dBc on the schematic
     - on rose 14 ps before trk fell at typ on the schematic; CI took 153.4 CPU-minutes against
       150; not kept
   * - steering switches 24 um in three fingers, the input inverter and NAND pair three times as
       wide, the delay line as it was, kept
     - -45.3 dBc
     - on rises 7, 21 and 9 ps after trk falls (typ, slow_cold, fast_hot, schematic)

**CI over its budget with the wider delay line.** The first kept change also made the delay line
three times as wide, to keep its delay. ``.ci/run`` then took 153.4 CPU-minutes, and the n = 8
step at typ counted 67,207 Newton iterations against 59,370 before (20,773 against 18,250 time
points). The steering switches alone counted 60,020 and the NAND pairs with their input
inverters 61,509, so the delay line was put back as it was. Its last stage now drives three times
the NAND-pair inputs, and on rises after trk falls, as the plan asks, where it rose 13 to 23 ps
before.

With the kept change, A1's track residual read 15.9, 24.9 and 15.1 % (typ, slow_cold, fast_hot,
cell bench, extracted cell; 15.9, 24.8 and 15.0 % before), and the model's Q at n = 8 read 4.44,
5.50 and 4.76 % above the transistors (4.46, 5.70 and 5.33 % before). The hd3 bench over ff and ss,
fast and slow passives, 1.08 and 1.32 V and -40 and 105 C, run with the wider delay line, which
reads the same at this crossing within 0.01 dB, gave -45.3 dBc at worst, at this crossing, and
-46.1 dBc next, with slow transistors, fast passives, 1.08 V and -40 C. Before the change only
this crossing missed (-45.8 dBc next). Those 16 runs were a scratch configuration
beside ``signoff/crossed/crossed.toml`` and are not committed; ``make crossed`` runs the hd3
bench at three of them.

1.13 Tuning with fast transistors at the high supply and -40 C
--------------------------------------------------------------

**Tuning of 6.5 % at n = 8 and 9.2 % at n = 6.** The corners pair fast transistors with 105 C,
and the tuning bench ran every code only at typ. With fast transistors and passives, both
supplies at 1.32 V and -40 C, the codes bench read -6.41 % at n = 4, -6.46 % at n = 8 and codes
4 to 10 at -6.4 to -9.2 % (fc(15) 2096 kHz), against at most 5 %. The tuning bench read 6.45 %
there. slow_cold read +3.3 % at n = 4 and +1.7 % at n = 8 with the same table, so a code's
tracking lay 7 to 10 points apart between the two corners, and the table, placed from the typical
block figures alone, sat 1.5 to 4.8 points towards slow_cold.

The per-cycle calculation with each corner's block figures put the tracking 3.2 to 3.4 points
above the transistors at codes 4 to 9 at the fast corner, rising to 1.2 points at n = 14, so a
table centred by the calculation alone would have missed as well. Swapping one block figure at a
time from slow_cold to the fast corner showed that the spread is not the forward-Euler warping of
a faster Gm0/C alone (1.4 points at n = 4 with slow_cold's previous samples), but Gm0/C together
with A2's sample lead and the previous samples. With A2's lead set to zero at both corners the
calculation's spread at n = 4 fell from 8.5 to 4.7 points. A2 still ramps when the feedback cell
samples it, which is the settling work of the plan and was not taken up here.

The attempts are listed below. Each was run by the codes bench at both corners on a scratch copy.

.. list-table::
   :header-rows: 1
   :widths: 46 27 27

   * - change
     - fast corner, worst code
     - slow_cold, worst code
   * - none
     - 9.21 % (n = 6), -6.41 % at n = 4
     - 3.32 % (n = 4)
   * - table centred over both corners' block figures and measured tracking, C1 84 pF
     - 5.19 % (n = 5), -5.13 % at n = 4
     - 5.02 % (n = 7), 4.64 % at n = 4
   * - nulling resistor of A2 0.68 kOhm (calculation only, model bench figures)
     - A2's lead 4.47 ns against 6.01
     - 1.98 ns against 4.53; spread unchanged, not kept
   * - C1 88 pF, table centred again, kept
     - 4.53 % (n = 5), -4.32 % at n = 4
     - 4.42 % (n = 4)

**The table alone could not hold both corners.** The measured spread at n = 4 was 9.8 points
with the first centred table, and one half cycle of damping moves fc by about 0.9 % at n = 4 with
Q held within 0.64 to 0.775, so the best entry left 5.1 to 5.3 %. In the calculation a larger C1
shrank the spread (8.4 to 6.3 points at n = 4 for C1 15 % larger, same windows), while C2 moved it
by less than 0.4 point. At 10 % larger the widest windows no longer reached fc and Q at n = 15,
and 5 % (88 pF) was taken. With it the spread at n = 4 read 8.7 points.

In run T, ``.ci/run`` on the committed table, the fast corner read -4.32 % at n = 4 and 4.53 %
at worst (n = 5), and the tuning row read 4.44 % at slow_cold, 0.91 % at typ and 1.56 % at
fast_hot. Q at n = 8 read 0.662 to 0.684 over the corners, against 0.700 to 0.723 before.

**Step launched before the track at slow transistors, 1.08 V and 105 C.** With slow transistors
and passives, both supplies at 1.08 V and 105 C, the model bench's n = 8 step was refused by the
fit ("the step at 216.33 ns is not inside a track cycle"). trk crossed its mid level at 216.36 ns,
0.7 ns after its clock edge, while the step benches launch their step at 216.30 ns. Every step
bench shares that launch time, so the tuning and codes benches cannot read that crossing. Not
fixed: a later launch leaves the input less of the track cycle at every other corner, and no
bench was changed. The datasheet lists it under its limitations.

