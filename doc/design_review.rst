.. ----------------------------------------------------------------------------
.. design_review.rst    faults found in the plan and their cover
.. ----------------------------------------------------------------------------

=================================
tempfreq-monitor design review
=================================

1 Findings
==========

The plan was reviewed before any circuit was designed, by hand calculation
from the kit's process figures and without simulation. Each finding below
names the case that fails, its severity, what was changed, and the test or
run that now covers it. Severity is either "blocks" (a row cannot be met
as planned) or "risks" (a row may be missed at a corner). Cases found on the
first transistor runs, which contradicted the plan, are noted in the fix
column and described in the design notes.

The findings are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - R1
     - ff, 125 C with M1, M2 and MR all long: the loop voltage falls to
       about 0.12 V, so the loop sits at its fold or has only the zero state.
     - blocks
     - MR is shorter than the pair. The kit's threshold at L = 1 um is
       only 0.075 V at ff, 125 C, so MR is drawn at L = 0.13 um, where the
       threshold is 0.26 V and falls least with temperature.
     - ``make refdc`` (current, loop voltage, loop gain and margins from
       -40 to 125 C at three corners), ``make refbreak`` (broken-loop
       transfer at ff and ss, 125 C), row ref_loop_gain.
   * - R2
     - 5 us supply ramp with en high: S and its complement start at 0 V,
       the complement rises first and the half latch powers up disarmed.
     - blocks
     - MOS capacitor from vdd to S, a smaller one from the complement to
       ground, and long PMOS devices in the latch inverter and keeper.
     - start bench prints s_ramp_v at the end of the ramp; refstart ok
       needs S low and the keeper off after a ramp start and a restart,
       in 100 mismatch samples at -40 and 125 C.
   * - R3
     - The shortest window gives about 12 counts at typical, 125 C, one
       count being 6.7 C.
     - blocks
     - Temperature is read from the 2^16-cycle window. Benches take f over
       16 whole periods and form that window's code with floor and ceiling.
     - trim bench; unit tests of the window code with a known frequency.
   * - R4
     - One curvature constant from the typical corner leaves 2 to 3 C at
       the slow and fast corners.
     - blocks
     - The curvature is a fixed function of the trimmed slope,
       c = c0 + c1 b, fitted on the sf and fs corners, which the trim row
       does not test.
     - trim bench at three corners; ``make calibration`` runs sf and fs at
       the seven temperatures and writes calibration/curvature.json.
   * - R5
     - Model terms taken at one temperature: td scales as 1/I, so the
       model's period is 14 % long at -40 C.
     - blocks
     - Every model term comes from block runs at the seven temperatures.
     - Model bench: tf_core, tf_cap, tf_div and tf_comp runs at the seven
       temperatures, each term printed at -40 C and 125 C, model against
       the transistors; model_error row at three corners.
   * - R6
     - The quarter-W/L cascode bias leaves the mirror at its saturation
       edge at ss, -40 C and in triode at tt, 125 C.
     - risks
     - The bias device keeps a quarter of the mirror W/L and runs at three
       times the branch current. In weak inversion this still leaves only
       20 to 60 mV on the mirror devices, and the M2-side pair and the
       left cascode go into triode at the corners named in the design
       notes, which stands open.
     - ``make refdc`` prints VDS - Vdsat of every mirror and cascode
       device; row supply_shift.
   * - R7
     - ff, 1.32 V, 125 C, en = 0: long NMOS holding vdd at VGS = 0 leak
       about 0.3 uA a square.
     - blocks
     - A short en-gated NMOS is in series with M1 and with every copy whose
       drain sits at vdd in power-down. Logic legs that hold vdd are
       stacked.
     - idd bench, pd_na at 125 C, three corners.
   * - R8
     - Leakage of power-down and start-up devices into a, b, c and d,
       multiplied by 1/(1 - loop gain), moves the hot current.
     - risks
     - Those devices are stacked pairs of minimum width, and the loop gain
       stays under 0.65.
     - ``make refdc`` at ff, 125 C; trim bench.
   * - R9
     - The range switch resistance shortens the slow swing by about
       1.1 I Ron.
     - risks
     - The switch sits on the bank's top plates with Ron of 0.24 kohm at
       ss, -40 C.
     - ``make cap``; ratio row at seven temperatures.
   * - C1
     - The sensor sleeps or wakes while the counter runs back-to-back
       windows. The window that holds the change ends with part of the
       edges and is flagged valid, about 55 C in error.
     - blocks
     - The counter gets an en input, synchronised to its clock, and treats
       en low as run low, so the first window after waking is not flagged.
     - Counter bench, case fast_sleep: a sleep and a wake within one
       window, then across two. No window that holds a sleep or a wake may
       be flagged; row counter_bench.

2 Cases found in the transistor runs
====================================

The first runs of the whole macro showed three more cases that change the
plan. They were found by simulation, not by a review of the plan, and the
changed plan has not had an independent review yet.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - T1
     - A plain M1 moves the charge current 2.09 to 2.34 % from 1.08 to
       1.32 V at 27 C, because its drain follows the supply and the kit
       gives it an output impedance near 20 V at any length.
     - blocks
     - M1 is a composite of two long parts in series with one gate and no
       bias of its own. It needs no extra headroom.
     - supply_shift row, 0.81 % worst.
   * - T2
     - With ngspice's default tolerances the macro stops with "timestep
       too small" at comparator decisions, and the frequencies are 4 to 7 %
       off.
     - blocks
     - Every bench runs with gear integration, reltol = 3e-4,
       abstol = 1e-13 and chgtol = 1e-16, and every inner node carries its
       estimated wiring.
     - every bench of the sign-off run.
   * - T3
     - The fast-to-slow ratio is 3.64 at ff, 125 C, because comparator
       delay, steering-node charge and parasitics on vc weigh four times
       more at the fast speed.
     - risks
     - Faster comparator input pair and a parked source dump bring it to
       3.66 to 3.75. The rest needs a regenerative comparator or a
       different steering scheme.
     - ratio row at seven temperatures and three corners.

3 Review of the first cut
=========================

The first cut was reviewed on the schematic before the corners were closed,
with DC sweeps of the reference and single-corner runs of the whole macro.
Its findings and their cover are listed in the table below. Figures come from
``make refdc`` (schematic reference, six supply and process corners) unless a
row names another run.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - V1
     - ff, 125 C: VSG of the W/L 48 mirror is about 100 mV, the diode side
       leaves saturation and the copies run 5 % above the branch current.
     - blocks
     - The mirror runs at W/L 12. Most of the 5 % was the actuator leakage
       of V3, which M1 does not see. Copy over branch current is now 0.999
       to 1.008 at every corner. The diode-side cascode still sits 0.126 V
       below its saturation voltage at ff, 125 C (W2).
     - ``make refdc`` prints the copy ratios and margins.
   * - V2
     - ss, 1.08 V, -40 C: c = 1.026 V and the M2-side pair is in triode. The
       frequency moves 9 % across the supply at -40 C.
     - blocks
     - Open. Node c sits near VT2 + VT(MR) at the cold end, and the device
       densities that would lower it raise the loop gain at ff, 125 C above
       0.8. Removing the M2-side cascode broke supply_shift at 27 C (W1),
       and M2 in an isolbox, with or without MR's bulk on d, traded c
       against the hot loop gain along the same line (design notes 6).
     - supply_shift_extremes row (pending with its figure), ``make refdc``.
   * - V3
     - ff, 125 C: the long actuator legs of the start-up leak 12.9 nA from a.
     - blocks
     - Each long leg has a minimum-length device in series, gated by s.
       With and without the clamps and the start-up, the hot current now
       differs by at most 0.28 % (ff, 1.08 V, 125 C).
     - ``make refleak`` at ff (both supplies), tt and ss, 125 C.
   * - V4
     - The sink carries 1.5 (tt) to 2.8 (ff) times the source current at
       125 C, because its diode sits at a VGS of a few UT.
     - blocks
     - The sink diode, the sink and the comparator bias copy are 2/4 um
       devices. Discharge over charge current is now 0.87 to 1.10 over
       every corner and temperature, with vc held at either threshold. A
       cascode does not fit under vc = 0.15 V, and the diode's VGS varies
       from 0.1 to 0.45 V, so the remaining spread stays.
     - ``make refdc`` prints discharge over charge at both thresholds.
   * - V5
     - Frequency sigma under mismatch is 6.5 % against the 1.5 % stretch row.
     - risks
     - Not addressed in this sizing. A wider MR with a narrower M2 raised
       the hot loop gain to 0.80. The sigma is 8.95 % on the extracted core
       (sign-off run of commit 9201848).
     - freq_sigma stretch row.
   * - V6
     - The speed ratio is 3.662 at ff, 125 C, 1.7 % from its limit, before
       layout parasitics.
     - risks
     - The drawn core is extracted and simulated in the ratio row: 3.654
       at worst (ff, -40 C, sign-off run of commit 9201848).
     - ratio row on the extracted core.

4 Review of the changed plan
============================

The changed plan of the design notes (section 6) went to a reviewer who had
no part in it, with the specification, before the sizing was settled. The
reviewer ran DC sweeps, the supply, start, idd and refstart benches on the
schematic, and no sign-off. The findings are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - W1
     - Without its cascode the M2-side copy moves the frequency 2.05 % across
       the supply at ss, 27 C, and 10.5 % at ss, -40 C.
     - blocks
     - The cascode is back. The -40 C case stays open with V2.
     - supply_shift row; supply_shift_extremes row.
   * - W2
     - The diode-side cascode mc1 is 0.126 V short of saturation at ff,
       1.32 V, 125 C.
     - risks
     - A mirror at W/L 6 left the same margin (-0.127 V), because the
       saturation voltage grows with the gate drive. The copy ratio that
       this could move stays within 1.008.
     - ``make refdc``; trim row at fast.
   * - W3
     - The 2/4 um sink is 22 to 42 mV short of saturation at vc = 0.15 V.
     - risks
     - Wider sinks (4/4 and 8/4 um) raised discharge over charge at ff,
       125 C to 1.21 and 1.41, and a 2/8 um sink lowered it to 0.82 at ss.
       The 2/4 um sink is kept.
     - ``make refdc``; trim row at the three corners.
   * - W4
     - The idd bench measured the enabled current up to the 12th rising
       edge, which comes after the end of its 32 us run at ff, 125 C.
     - risks
     - The bench averages over rising edges 4 to 10 in a 40 us run.
     - idd rows at every corner.
   * - W5
     - The broken-loop bench opened the loop at the M2-side cascode, which
       the plan had removed.
     - risks
     - The cascode is back, so ``make refbreak`` runs as before.
     - ``make refbreak``.
   * - W6
     - The estimated wire loads of the core were removed while the core was
       still simulated as a schematic.
     - risks
     - The drawn core is extracted and replaces the schematic in every row.
     - every row of the sign-off, on the extracted core.

5 Review of the drawn core, the model and the logic
===================================================

The landed project (the resized reference drawn and extracted, the model,
the counter and its flow) was reviewed with DC sweeps, loop-gain runs,
extraction and short transient runs in private copies, and with a
randomized counter bench kept outside the project. Findings X1 to X4 led to
the reference of the design notes, section 8, whose plan was reviewed again
before it was sized (section 6 below).

The findings are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - X1
     - With the current law of the resized reference, node c needs at least
       0.875 V at ss, 1.08 V, -40 C for a hot loop gain under 0.8, where the
       M2-side pair allows 0.84 V. c was 1.011 V, the trim error 9.01 C at
       ss and the cold supply shift 11.2 %.
     - blocks
     - M1 is degenerated by an rppd string, which flattens the law (branch
       current 4.2 times from ss, -40 C to ff, 125 C instead of 16.6). c is
       0.787 V at ss, 1.08 V, -40 C and the hot loop gain 0.53
       (design notes, section 8).
     - ``make refdc``; rows trim_error, supply_shift_extremes and
       ref_loop_gain.
   * - X2
     - The M1 branch needs 1.19 V at ss, -40 C; m1 and m1b were 0.131 and
       0.013 V short.
     - blocks
     - With the lower c the upper part of M1 is back in saturation at ss,
       1.08 V, -40 C, with 9 mV of margin against the 30 mV target. The lower part of the composite runs below saturation by
       design, because the upper part holds its drain.
     - ``make refdc`` (m1, m1b).
   * - X3
     - One cascode bias serves neither end: mc2 short at ss, -40 C and mc1
       at ff, 125 C.
     - risks
     - mc2 keeps 36 mV at ss, 1.08 V, -40 C. mc1 stays 0.13 V short at ff,
       1.32 V, 125 C, because the mirror's VSG there (0.19 V) is below the
       two saturation voltages in weak inversion. Separate biases cannot
       change that sum; the copies and their cascodes keep their margins.
     - ``make refdc``; trim row at fast.
   * - X4
     - The enabled current was 54.7 uA at tt, -40 C.
     - risks
     - The flatter law cuts the cold current. The cascode bias branch is now
       fed by MR units in the same row as MR.
     - Row idd_on_temp (typical, -40, 27 and 125 C).
   * - X5
     - MR (0.73 by 0.13 um), the 2/4 um sink and the narrow lower part of M1
       set a frequency spread of about 8 %; xmrb was one finger 54 um from
       MR.
     - risks
     - MR is three 5.5 um units (2.1 um2, short of the 5 um2 asked, because
       wider MR put the fast corner into a knee, design notes 8.4), M1's
       lower part 14 by 10 um, the sink diode, sink and bias copy 8 by 8 um,
       and xmrb eight MR units in
       the same row as MR, with dummies.
     - Row freq_sigma (stretch).
   * - X6
     - The start bench's enable case could be passed by the restart.
     - risks
     - The enable case is measured before the power-down.
     - tests/test_start.py runs the bench on a stand-in that starts only
       after the restart, which must fail.
   * - X7
     - s and sb ran on neighbouring Metal2 tracks for 220 um (34.4 fF).
     - risks
     - The vdd track runs between them. The extracted coupling is 0.84 fF.
     - The start bench prints s - sb at the end of the ramp; start rows on
       the extracted core.
   * - X8
     - Nothing guarded the common-centroid placement.
     - risks
     - A test reads each device's gate centroid from the GDS.
     - tests/test_layout_centroid.py, with a misplaced mirror row that must
       fail.
   * - X9
     - The kit-rule script counted an uncontacted P+ island as a tie and
       missed a neighbour of a wide line drawn in offset pieces.
     - risks
     - Open. Taken up with the drawing of the other blocks.
     - None yet.
   * - X10
     - Most of the core's area is routing.
     - cosmetic
     - Open. Taken up with the drawing of the other blocks. The redrawn
       core is larger (15,570 um2) because of the resistor string and the
       wider pair.
     - Area from the tf_core sign-off.
   * - X11
     - The model has no DC solution with en high at time 0.
     - risks
     - Open. Taken up with the model work.
     - None yet.
   * - X12
     - The model's frequency ignores the supply.
     - risks
     - Open. Taken up with the model work.
     - None yet.
   * - X13
     - The counter bench would pass an off-by-one window.
     - risks
     - Open. Taken up with the model and counter work.
     - None yet.
   * - X14
     - The model starts at once and is compared at one speed on its table
       temperatures.
     - risks
     - Open. Taken up with the model work.
     - None yet.
   * - X15
     - The trim unit tests asserted loose bounds.
     - risks
     - The known value is asserted to 1e-3, and a law distorted at one end
       catches a trim at the wrong temperature.
     - tests/test_trim.py.
   * - X16
     - start_mismatch was described as allowing one failure, the ramp time
       as measured from the ramp's start, and the trim law's history was
       left out.
     - cosmetic
     - Reworded in the README and the datasheet.
     - Read.
   * - X17
     - Under mismatch the start-up latch failed to arm during the ramp at
       ss, 1.08 V, 125 C, because the sense device on c leaked s to ground
       while c sat at 0.14 V.
     - blocks
     - The sense device is a copy of the sink diode with its gate on e,
       which is at ground in the zero state.
     - refstart prints s at the end of the ramp; row start_mismatch;
       ``make start-mismatch`` (500 samples at -40 C and 500 at 125 C).

6 Review of the reference for the cold end
==========================================

The plan of the design notes, section 8 (the rppd string under M1, the
sizing, and the start-up sense on the sink diode), went to a fresh reviewer
with the specification before the sizing was settled. The reviewer ran DC
sweeps, broken-loop runs, start-up transients with mismatch samples and
frequency sweeps of the schematic in a private copy, on the first sizing
(MR six units) and on the resized one (MR three units). No sign-off and no
extracted core were run in that review.

The findings are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - Y1
     - During a supply ramp at ss, 1.08 V, -40 C the sense on e flips the
       latch at about 0.71 V of supply, on the actuator's own current. The
       reference then settles 15.5 us after the ramp, and refstart read
       38 nA at 14 us (ok = 0) on the resized schematic.
     - blocks
     - A long device on c in series with the sense. The latch still flips
       at about 0.73 V of supply; the current settles 7.3 to 9.9 us after
       the ramp over six mismatch samples, and refstart passes. Open in
       part: a flip held back until the supply can carry the reference was
       not built.
     - Rows start_ramp and start_mismatch; ``make start-mismatch``.
   * - Y2
     - When hot, the latch never arms during the ramp (peak of s 6 to
       25 mV at 125 C), because the sense leaks more than the arming
       capacitor couples in. Hot starts come from leakage.
     - risks
     - Open. The series device cuts the leak in the zero state, but s
       still peaks at only 18 to 50 mV at 125 C. Every hot start in the
       runs came up within 0.3 us of the ramp's end.
     - refstart prints s at the end of the ramp; rows start_ramp and
       start_mismatch at 125 C.
   * - Y3
     - In power-down the re-arm device drives 84 nA through the sense at
       ff, 1.32 V, 125 C (165 nA in all on the schematic).
     - risks
     - The series device on c is off in power-down: 112.8 nA in all.
     - ``make pdleak``; row idd_pd.
   * - Y4
     - The first sizing leaves 4.36 C at ff with the span law, because of
       a knee at the hot end.
     - blocks
     - MR at three units and M2 at 16 um by 2 um (design notes 8.4).
     - Row trim_error.
   * - Y5
     - The flatter law costs more degrees for every untrimmed error: the
       slope of ln f at ss, -40 C is 0.24 %/C, so the 0.62 % supply shift
       there is about 2.6 C. The own row supply_shift_extremes allows 2 %,
       about 8 C at that slope.
     - risks
     - Open. The specification trims at the supply of use; the row's
       limit is not changed. The supply shift is reported in degrees in the
       datasheet as well.
     - Row supply_shift_extremes; ``make trim-supplies``.
   * - Y6
     - The 30 mV margins are not met for m1 (9 mV, -8 mV with bcs rppd at
       ss), m1b, ns and mc1; the ss corner with bcs passives is not in the
       sign-off.
     - risks
     - Open, listed with their figures in the design notes, 8.3.
     - ``make refdc``; ``make crossings`` (passives against transistors).
   * - Y7
     - The sink diode's VDS is below 4 UT when hot while its copies sit
       higher, so discharge runs 1.01 to 1.09 times the charge at ff,
       125 C.
     - risks
     - Open; the trim absorbs the smooth part.
     - ``make refdc`` copy ratios; row trim_error at fast.
   * - Y8
     - ``make refbreak`` fails on the new port e; refstart's 100 nA pass
       level passes a crawling reference.
     - risks
     - refbreak takes the new port and finds one crossing at each of its
       four points. refstart's level is the row's own and is kept.
     - ``make refbreak``.
   * - Y9
     - Comments disagreed with the circuit (c, mc2's margin, xmrb's ratio).
     - cosmetic
     - Reworded.
     - Read.

7 Review of the degenerated reference
=====================================

The landed reference with its rppd string, the start-up sense on the sink
diode and the span trim law went to two fresh reviewers, who read the
circuits and benches and ran short decks in private copies (the reference
and start-up over ramps, power-downs, corners and mismatch, and the benches
against their own sign-off report). Their held-out refstart runs (seeds 7001
to 7120 at ss, 1.08 V, -40 and 125 C, and 7001 to 7016 at 60, 85 and 100 C)
all passed the bench's own check, and in every 125 C sample the latch never
armed during the ramp.

The findings are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - Z1
     - The start-up's arming follows the ramp's slope, not the supply's
       level. At ss, 1.08 V, -20 C a 1 ms ramp leaves the schematic
       reference near 1 nA for 639 us; a 5 ms ramp at -40 C gives the first
       full period 1,851 us after the ramp. The extracted core arms in the
       same cases, 5.7 to 23 us ahead of failing. The latch flips at about
       0.73 V of supply and nothing re-arms it while en stays high.
     - blocks
     - The flip waits for the loop's own current (a long actuator and a
       keeper of 1.1 to 2.1 times its current), the latch arms by its own
       preference (its pull-up a third of the keeper), and the arming
       capacitor is 200 fF (design notes, section 10). Reviewed again in
       section 8.
     - Own row start_slow_ramp (1 ms ramp, every corner, -40, 0, 27 and
       125 C); ``make ramps`` (datasheet, section 10.5).
   * - Z2
     - The speed ratio is under 3.6 at a passive crossing: 3.5982 at tt,
       1.32 V, -40 C with bcs MIM, 3.5867 at sf with bcs rppd too. About
       54 ns of fixed delay a period stands against a 413 ns fast period.
     - blocks
     - Open. ``make crossings`` on this reference gives 3.587 at ss,
       1.08 V, -40 C with bcs passives (datasheet, section 10). The
       comparator delay and the slow bank are to be brought back to the
       budget.
     - ``make crossings``; listed in signoff/pending.
   * - Z3
     - xmrb feeds the quarter-W/L bias device 2.3 to 7.1 times the branch
       current (DIBL of minimum-length units), up to 12.8 uA; under
       mismatch mc2 keeps 6 mV and m1 none at ss, 1.08 V, -40 C.
     - risks
     - The bias device is fed by two sink diode units, twice the sink
       diode's current (design notes, section 10.3). The mirror then loses
       its margin at 125 C (section 8, R3).
     - ``make refdc`` prints the bias current and its ratio at every corner
       and the margins at -40 C over 10 mismatch samples at ss, 1.08 V.
   * - Z4
     - refstart passes a core whose actuator legs are tied off: the restart
       crawls up by leakage and passes the 100 nA level at 14 us.
     - risks
     - A sample passes only when each core reaches 90 % of its own settled
       current within 10 us of the end of the ramp and of the restart, the
       settled current is flat within 1 % over the last 2 us, the restart
       core ran before its power-down and both latches are flipped. The
       bench prints whether the latch armed during the ramp. The tied-off
       copy of the extracted core now fails (11.2 us to 90 % at ss,
       125 C).
     - tests/test_refstart.py (crawling, drifting and stuck stand-ins must
       give ok = 0); row start_mismatch.
   * - Z5
     - The start rows count a runt as the first full period (28 ns high and
       49 ns low after the ramp at slow, -40 C; 306 ns against a settled
       1,388 ns after enable at fast, 125 C).
     - risks
     - A period counts only when both its phases are at least half of the
       settled ones. The own row start_settle reads the time until the
       period stays within 1 % of its settled value. The start bench runs
       each event on its own macro.
     - tests/test_start.py and tests/test_startup.py (stand-ins with a runt
       and with a slow settle must fail); rows start_enable, start_restart,
       start_ramp and start_settle.
   * - Z6
     - The power-down current is measured on a macro held off from t = 0,
       never after a read.
     - risks
     - One macro is enabled, read over six periods, powered down, and its
       current averaged over 4 us from 20 us after the power-down, printed
       only when the window's halves agree within 0.5 %.
     - tests/test_idd.py; row idd_pd.
   * - Z7
     - The trim bench's test passes a bench that doubles the error or flips
       the curvature's sign.
     - risks
     - Known-answer tests on frequencies whose window codes are exact
       integers (0.5 C without curvature, 1.467 C and 0.992 C with a span
       curvature of -4 and +4). The trim takes the worst over every floor
       and ceiling pick, so a swap of the two cannot change the figure.
     - tests/test_trim_figure.py.
   * - Z8
     - Four figures in the datasheet were stale (the output range, the
       supply shift at slow, -40 C, LU.b and the count of wide Metal1
       shapes).
     - cosmetic
     - Taken from the final sign-off run.
     - Read.
   * - Z9
     - The sign-off cost more than a landing allows on a slower machine:
       14,600 s of single-thread time in the spec stage.
     - blocks
     - Every bench simulates only what its rows read and ends once its
       figure is known (design notes, section 9).
     - ``.ci/run`` prints the CPU and wall time of ``make test``.
   * - Z10
     - The stretch trim figure holds only at the seven temperatures of the
       row; held-out temperatures give up to about 1.8 C at fast.
     - risks
     - The datasheet states the temperatures that the figure covers.
     - Read.

8 Review of the start-up after any ramp
=======================================

The start-up that flips on the loop's own current and the cascode bias of
defined current went to one fresh reviewer with the specification before
the final sizing. The reviewer read the circuits and the design notes and
ran decks of the schematic core with its macro loads in a private copy:
brown-outs to 0.3 to 0.9 V at 11 corners and crossings (132 runs), dips to
0 to 0.4 V for 1 ms (70 runs), ramps stalled at 0.55 to 0.9 V (96 runs,
and 120 mismatch runs), non-monotonic ramps (48 runs), en sequences around
the ramp (84 runs), refstart on 100 mismatch samples at ss, 1.08 V, -40 and
125 C and 30 at five other corners, refstart at the passive corners, the
start-up's own current once up and the power-down current. No extracted
core of the new start-up existed yet. Brown-outs, stalls, non-monotonic
ramps and en sequences all came back within 3.1 us. The findings are
listed in the table below, with the sizing they were found on.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - R1
     - After a power cycle at ss, 1.08 V, -40 C (1 ms at 0 V after a run)
       the current took 24.7 us to reach 90 % after a 5 us ramp and 50.1 us
       after a 300 us ramp; 6 of 20 mismatch samples took over 20 us after
       a 5 us ramp (worst 94.7 us). The arming capacitor pulled s to
       -0.19 V as the supply fell, and the level device in series with the
       sense, off with the supply, left it there, so sb led s at the next
       ramp.
     - blocks
     - The level device was removed, which the bias copy on e allows, and
       the arming capacitor doubled to 200 fF, so the next ramp couples
       more charge onto s than the fall took away (design notes, section
       10.4). On the schematic, 20 mismatch samples after 1 ms at 0 V came
       back within 0.51 us after a 5 us ramp and before the end of 30, 100
       and 300 us ramps.
     - ``make ramps``, cycle runs at ss and sf, 1.08 V, -40 and -20 C
       (datasheet, section 10.5).
   * - R2
     - The keeper at 0.15 by 8 um held the latch armed while the reference
       ran at ff, 1.32 V, 125 C with wcs rppd, and in 9 of 30 mismatch
       samples with typical rppd. The actuators then stayed on, the
       start-up drew 0.85 uA, and the fast speed rose by 19.7 %.
     - blocks
     - The keeper is 12 um long. refstart passes at ff, 1.32 V, 125 C with
       wcs rppd and on 24 mismatch samples with typical rppd (schematic).
     - Rows start_mismatch and the ratio and frequency rows at the fast
       corner; ``make start-mismatch``.
   * - R3
     - With a fixed bias ratio the mirror devices mp1 to mp4 keep under
       30 mV at 125 C at every corner, and less than zero at ff: -8 and
       -2 mV at ff, 1.08 V with the bias device at W/L 1.9; under mismatch
       mc2 keeps 27 mV at ss, 1.08 V, -40 C. No fixed ratio holds both ends.
     - risks
     - Open. The bias device keeps a quarter of the mirror W/L as the plan
       has it, which favours the cold end (design notes, section 10.3). A
       bias current whose ratio to the branch current rises with
       temperature would hold both; listed in signoff/pending.
     - ``make refdc``, nominal and 10 mismatch samples at ss, 1.08 V.
   * - R4
     - The design notes gave the running current at ff, 1.32 V, 125 C as
       0.72 uA in the text and 0.92 uA in the table, and two ratios of
       keeper to actuator. The power-down current at ff, 1.32 V, 125 C rose
       from 112.8 to 147.8 nA through the wider c-gated sense device
       (``make pdleak``).
     - cosmetic
     - The notes were corrected; the power-down figure is measured again in
       the sign-off (idd_pd, at most 250 nA).
     - Read; row idd_pd.
