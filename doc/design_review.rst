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
     - model_error row. The model is not built yet and stands in the
       pending list.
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
     - The counter is not built yet. The case stands in the pending list
       and goes into the counter bench with it.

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
