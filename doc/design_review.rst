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
