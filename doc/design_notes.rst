.. ----------------------------------------------------------------------------
.. design_notes.rst    design failures met, their causes and fixes
.. ----------------------------------------------------------------------------

=============================
tempfreq-monitor design notes
=============================

Each note below records a sizing or a bench that failed, why it failed, and
what was changed. Figures come from schematic runs with ``scripts/spice-run``
unless a note names a sign-off run.

1 Reference
===========

1.1 MR near 1 um leaves no running state when hot
-------------------------------------------------

With MR at L = 1 um the kit's threshold at ff, 125 C is only 0.075 V (constant
current at 100 nA per square), against 0.045 V for the long pair, so the loop
voltage is the body effect of M2 alone. The broken-loop sweep of the first
sizings (M1 and M2 at L = 4 to 10 um, MR at 0.3 to 1 um) found no crossing
above leakage at tt and ff, 125 C. The threshold at L = 0.13 um is 0.26 V there
and falls from 0.49 V at ss, -40 C, the smallest relative change of any length,
so MR is drawn at minimum length.

1.2 Headroom against the hot corner
-----------------------------------

The loop voltage that keeps the loop gain under 0.8 at ff, 125 C sets an
overdrive of M1 that puts c at 1.0 V at ss, 1.08 V, -40 C. A sweep of M2 width
and MR width found no sizing with c under 0.85 V there whose current at ff,
125 C stayed above 0.2 uA. The sizing chosen keeps the hot corner (0.34 uA
of charge current and a loop gain of 0.62 in this first sizing, 0.35 uA and
0.553 after the change of section 1.4, the latter from the sign-off run of
commit 2beb443) and accepts that the M2-side mirror pair runs out of
saturation at ss, -40 C (``make refdc``). That pair only sets the loop's own
operating point, and the output copies stay saturated.

1.3 Quarter-W/L cascode bias in weak inversion
----------------------------------------------

The mirror runs near weak inversion (W/L = 24 in the first sizing, 48 now),
where the quarter-W/L bias device raises its gate drive by only n UT ln(4 k).
Fed at twice the branch current it left 10 to 20 mV on the mirror devices. At
three times the branch current the W/L = 24 mirror kept 40 to 60 mV at -40 C
and 27 C, but the diode-side cascode went out of saturation above about 90 C
at tt. With W/L = 48 the worst margins from ``make refdc`` are -0.13 V on the
diode-side cascode at ff, 125 C and -0.11 V on the M2-side cascode at ss,
-40 C. This is finding R6 of
the review and stays open.

1.4 Supply sensitivity
----------------------

The charge current of the first sizing moved 2.09 % (tt), 2.34 % (ss) and
2.13 % (ff) from 1.08 to 1.32 V at 27 C. The drain of M1 (node a) follows the
supply volt for volt, and the kit's model gives M1 an output impedance I/gds
of only about 20 V at 2.1 uA. That impedance hardly grows with length
(23 V at 20 um) and falls at lower overdrive. With M1's drain held at a fixed
voltage in a diagnostic run the shift fell to 0.14 %, so the mirror side
contributes little. The 1.2 % raw term is then multiplied by
1 / (1 - loop gain). A plain M1 of any length or width gave 1.6 % at best.

M1 is therefore a composite device: two L = 10 um parts in series with one
gate and no bias of their own. The narrow lower part sets the current, and the
wide upper part runs in weak inversion and holds the lower drain near 0.5 V.
It needs no extra headroom, and at ss, 1.08 V, -40 C its upper part simply
leaves saturation. M2 was narrowed to 37 times the lower part, and the PMOS
mirror doubled to W/L = 48, to keep the hot current. The shift is now 0.31 %
(tt), 0.51 % (ss) and 0.31 % (ff) in the current (DC operating points at
27 C).

1.5 Comparator bias copy
------------------------

The ibias copy carries 3.1 uA for a 2.1 uA branch at tt, 27 C, because the
L = 1 um device in weak inversion sits at 0.62 V drain against 0.2 V on its
diode, and its drain-induced barrier lowering is large. The comparator is
simply faster for it, and the copy still tracks the reference over
temperature.

2 Steering and comparator
=========================

2.1 Skewed steering switches
----------------------------

The first steering pairs took chg on the dump switch and chgb on the vc
switch. The one-inverter skew between them shorted vc to vdd through the sink
pair at every rising edge of chg and left the source cascode floating at the
other. Each pair now takes chgb alone, on one PMOS and one NMOS.

2.2 Floating stack nodes
------------------------

Leakage stacks whose two devices shared a switching gate left their middle
node floating while the comparator ran, and channel charge pumped it 0.3 V
past the rails at every decision. The simulator then stopped with "timestep
too small". Those stacks take en or enb as their second gate.

2.3 Comparator sizing
---------------------

These failures were met while sizing the comparator on its own bench:

- o1 pulled to vdd in power-down drew 39 uA, because current ran backwards
  through the input pair into the NMOS mirror diode. o1 is held low instead.
- The second stage without a foot switch leaked 46 nA at ff, 125 C.
- The threshold switches driven by chg and chgb directly were both open for a
  moment at the vl crossing, and the turn-off charge kicked vth against the
  decision (23 ns delay at the slow ramp). An overlapping NAND drive fixed it.
- The first-stage output on the vth side coupled through Cgd into the 60 kohm
  tap, a fixed delay that did not scale with the bias. The mirror was swapped
  so o1 sits on the vc side.
- 2 um input devices left the tail in triode at ss, -40 C, 6 uA. They are
  6 um wide.

2.4 Comparator delay and the speed ratio
----------------------------------------

The fast-to-slow ratio of the first macro runs was 3.64 to 3.68 at the three
corners, against 4.0 from the unit count. A period broken down at tt, 27 C
gave 46 ns (9.7 %) over the slope estimate: about 36 ns of comparator delay
(each delay counts twice, because the ramp overshoots the threshold and has to
come back), 8 to 10 ns from the steering nodes of tf_core, and about 70 fF of
parasitics on vc. All three weigh four times less at the slow speed. The
input pair was cut from 6u/0.5u to 3u/0.18u, with the tail at 2.5 units,
which gained about 1 % of ratio within the current budget. A tail of three
units gained 1.6 % but drew 14.3 uA. Halving the delay again would need four
times the input gm for the same capacitance on o1.

2.5 Steering node parked at ground
----------------------------------

The source copy dumped into ground while the sink ran, so its drain, loaded by
the wide cascode, jumped from 0 V to 0.15 V at each reconnection and held vc
flat for 4 to 6 ns. It now dumps into a diode sized as the sink diode, which
holds it near 0.2 V. Together with the comparator change the ratio rose to
3.66 to 3.75. The sink still dumps from vdd, and its jump onto vc at 0.30 V is
left as it is.

2.6 Parking level of the source dump
------------------------------------

A fast-speed waveform at tt, 1.20 V, 27 C (extracted core, a review deck run
with ``scripts/spice-run`` on commit a5208b3) shows the source node o3 at
0.20 V while parked and at 0.57 V while charging. The PMOS steering switch
needs its own VSG at the charge current, whatever vc is, so o3 moves 0.37 V at
each reconnection, not the few tens of millivolts that section 2.5 aimed at.
The same waveform shows vc from 0.147 to 0.313 V, out rail to rail at 46 %
duty, and the kicks of each decision on the divider taps (47 mV on vh, 65 mV
on vl) settled within 9 ns.

A PMOS diode of the switch's own size as the park device, so that o3 parks at
the switch's VSG, was tried on the schematic with the freq bench
(``scripts/spice-run`` at three corners). The speed ratio rose by 0.4 % at tt,
27 C and by 0.3 % at ff, 125 C, but at ss, 1.08 V, -40 C the fast speed rose
by 11.5 % and the ratio reached 4.05, above the capacitor ratio of 3.99, so at
that corner the reconnection adds charge to vc instead of taking it. The
change was not taken, and the NMOS park diode stays.

3 Divider and capacitor
=======================

- One divider ground switch wide enough for a small tap shift leaked 10 to
  18 nA at ff, 125 C, and a longer one leaked more. Two stacked
  minimum-length devices are used.
- A range switch on the bottom plates would hang their substrate capacitance
  (about 77 fF) on vc. The switch sits between vc and the top plates.

4 Simulation
============

4.1 Tolerances
--------------

With ngspice's default tolerances the whole macro stopped with "timestep too
small" at comparator decisions at most corners, and the frequencies it did
give were 4 to 7 % away from converged ones. The default charge tolerance
(1e-14 C) is larger than the channel charge of the small logic devices, so
their timestep control was lost. The first cut ran every bench with
``method=gear reltol=3e-4 abstol=1e-13 chgtol=1e-16``, which agreed within
0.01 % with reltol = 1e-4. An absolute current tolerance of 1e-14 A stopped
the power-down instance at ss, -40 C, where every current is a few picoamperes
and the model's own numerical noise exceeded it. Every inner node of the
schematic blocks also carries its estimated wiring, because nodes at device
capacitance alone stalled the timestep control as well. Since the core lost
its estimated wiring, reltol is 1e-4 (section 6.2).

4.2 Sign-off time
-----------------

The whole ``make test`` of commit 2bac7a8 took 31 min 46 s on 8 cores, over
the 30 minute budget of CI, with the extracted core and reltol = 1e-4. The
supply runs (three macros for about 24 periods, 380 to 480 s each) and the
start runs (a fixed 36 us, up to 585 s at -40 C, where the output runs
fastest) were the longest. The changes:

- The frequency, ratio and supply benches average 8 periods instead of 16,
  after the same three settling periods. On the extracted core at ff,
  1.32 V, 125 C the fast frequency moved by 0.12 % (0.276078 to
  0.275749 MHz) and the slow one not at all (``scripts/spice-run`` of the
  freq bench before and after, commit b36cbc4).
- The start bench sizes the window after each event from the die
  temperature, about six periods and 4 us, at most 21 us. A first period
  that has not ended within it gives no value and fails its row. Its runs
  at the fast corner fell from 585 to 146 s at -40 C and from 294 to 112 s
  at 27 C.

The whole ``make test`` of commit 9201848 then took 19 min 58 s.

With the model, chip, counter and flow benches and the divider fault added,
``make test`` of commit ee3dcee took 28 min 7 s, and the clean clone of CI
runs about three minutes longer. Two changes brought it down:

- The ``tran`` step also caps the time step, so the slow-speed run of the
  speed include ran its 2 us ramps at 10 ns steps. It now runs at 40 ns, and
  the fast-speed, supply, start, trim, idd and model transistor runs at
  20 ns. Rerun with ``signoff sim`` on the extracted core, every figure
  kept its printed digits: the ratio at typical, 27 C (3.6969, 0.52405 MHz
  at slow speed) and at slow, -40 C (3.6707), the slow speed at fast, 125 C
  (0.074159 MHz), the three start times at fast, 125 C and slow, -40 C, the
  trim error and its seven frequencies at fast, and both idd figures at
  typical. This alone took ``make test`` of commit 79f9fe3 only to 27 min
  37 s.
- The supply bench simulated three sensors at once, so each paid for the
  time steps of all three on a matrix three times as large. It now runs one
  sensor at 1.08, 1.20 and 1.32 V in turn. At slow, -40 C the shift is
  11.206 % against 11.205 %, at typical, -40 C 1.815 % against 1.8152 %, and
  a run takes 50 to 54 s instead of 256 to 373 s.

4.3 A probe of an inner node of the extracted core
--------------------------------------------------

The start bench printed the latch node s of its supply-ramp instance for
information, through the hierarchical name xb.xcore.xstart.s. The extracted
core is flat, so the node no longer existed, and the ngspice error failed all
three start rows at every corner in the sign-off run of commit 2bac7a8. The
probe is gone; the ramp row judges the same case by the output.

4.4 Probes in the crossing runs
--------------------------------

The first ``make crossings`` on the extracted core (45 runs) failed all five
refstart runs: the bench probes the latch nodes as xcorea.xstart.s, which the
sign-off renames for the flat extracted netlist but ``scripts/spice-run`` did
not. spice-run now renames such probes in the same way when it runs the
extracted core, and the second run gave all 45 runs without a failure.

4.5 The start-up fault on the drawn core
----------------------------------------

In the same run the planted start-up fault no longer applied, because the
actuator legs had changed, and it patched only the schematic, which the rows
no longer simulate once the core is extracted. The patch now removes the
cascode leg from the schematic and from the layout script alike, the fault's
build draws the core again, and the extracted core carries the fault.

4.6 Sign-off time on the present machine
----------------------------------------

The clean-clone ``.ci/run`` of commit dafbc8d took 1 h 48 min against the
30 minute budget. Every run was slower than in the earlier records: a supply
run took 120 s against 50 to 54 s (section 4.2), and a start run 390 to
560 s against 112 to 146 s. The new circuits do not explain it. An 8 us
transient of the macro on the schematic took 41.8 s of analysis with the
circuits of commit e5731ad and 38.3 s with those of dafbc8d, run side by
side here with similar step counts (5,151 and 4,908 accepted
points). No bench was shortened to win the time back, so the budget is
missed on this machine and stays recorded here.

5 Trim
======

5.1 Attempt 1: quadratic law, curvature from sf and fs
------------------------------------------------------

The two-point trim in T = a + b x + c x^2, x = ln(code), with
c = c0 + c1 b fitted on sf and fs at 1.20 V (``make calibration``), leaves
1.43 C at tt, 6.33 C at ss and 9.67 C at ff (sign-off run of commit 2beb443,
schematic). The fitted line predicts the least-squares curvature of each
corner well (within 1.2 at ss, 1 at ff), so the calibration is not the cause.
Even the best constant curvature leaves 3.5 C at ss and 4.0 C at ff, because
ln f bends more than a quadratic there: at ss, 1.08 V the reference is short
of headroom at -40 C (c near 1.0 V), and at ff the loop gain rises toward
125 C. A cubic term fits every corner within 1.8 C, but one fitted on sf and
fs at 1.20 V does not predict ss and ff, which differ in supply as well. The
row stays pending. The next attempts are a reference with more headroom at
ss, -40 C, or calibration corners that share the supplies of the extremes.

5.2 Attempt 2: the resized reference
------------------------------------

With the reference of section 6, the extracted core, and c0 and c1 fitted
again by least squares on sf and fs at 1.08, 1.20 and 1.32 V, the trim error
was 0.40 C at tt, 4.41 C at ss and 15.9 C at ff (``signoff sim
signoff/tempfreq.toml trim`` on commit 3716b6a, extracted core). Each
corner alone is close to a quadratic in ln(code): the best curvature of each
leaves 0.22 C at ff and 0.30 C at tt. The best curvatures of tt, ff and of sf
and fs at 1.20 and 1.32 V all lie between -12.4 and -14.0. The runs at
1.08 V bend at the cold end (section 6.1), so sf at 1.08 V wants -18.6 and ss
-28.4, and even its own best curvature leaves 3.74 C at ss. The least-squares
line through the six calibration runs was pulled by the sf run at 1.08 V and
extrapolated to -20 at the flatter slope of ff.

5.3 Attempt 3: constant curvature
---------------------------------

The curvature is a constant, fitted by minimising the worst trim error over
the sf and fs runs at 1.20 and 1.32 V, which keep the reference in its
regime (c = -13.47, worst 0.83 C on those runs). The 1.08 V runs stay in the
record but not in the fit. On the frequencies of attempt 2 this law gives
0.45 C at tt, 1.89 C at ff and 9.9 C at ss. Fitted again on the resized
core of section 6.3 (c = -13.51, worst 0.78 C on the fitted runs, ``make
calibration`` on commit b36cbc4), it leaves 0.46 C at tt, 2.00 C at ff and
9.01 C at ss (sign-off run of commit 9201848, extracted core). The slow
corner stays out of reach while the M2-side pair leaves saturation at 1.08 V
and -40 C, so trim_error stays pending with these figures.

5.4 Mismatch
------------

The frequency sigma under mismatch before trim was 7.6 % at tt, 27 C
(30 samples, schematic, ``signoff sim`` of the freq bench before the layout
was drawn) and is 8.95 % in the sign-off run of commit 9201848 (30 samples,
extracted core), against the 1.5 % stretch row. The reference was resized
between the two runs as well, so they do not separate the causes. MR at
minimum length (0.73 um by 0.13 um) and the narrow lower part of M1 set the
current and have the smallest gate areas of the loop. Each sample trimmed on
its own keeps within 0.68 C (``make trim-mismatch``, 10 samples at tt, the
datasheet's section on design runs), so the spread costs trim range rather
than accuracy.

5.5 The law for the degenerated reference
-----------------------------------------

The form of attempt 3's law (a constant curvature in ln(code)) was chosen
after attempt 2 had been seen at the tested corners. With the reference of
section 8 the current law is flatter, and ln(code) bends too much: on the
calibration runs alone (``make calibration``, extracted core, sf and fs at
1.08, 1.20 and 1.32 V) the best constant curvature in ln(code) left 8.77 C.
A quadratic in the code itself, with its curvature taken over the span
between the two trim codes so that it does not depend on the part's
frequency scale, left 0.84 C on all six runs of the first sizing (curvature
-26.29; -23.41 and 0.66 C on the runs of the final sizing). A constant
curvature in the raw code left 0.60 C, but it would change with each part's
frequency scale. Forms in 1/code, sqrt(code) and the code over either trim
code alone left 1.6 to 30 C. The span law was chosen on those runs before
any trim run of the new reference at the tested corners. The calibration
runs of the final sizing were made before the start-up's series sense
device was added (section 8.5); the start-up is off while the reference
runs, and the sign-off's trim runs use the final core.

6 Changed plan for the corners
==============================

The first cut left its regime at both ends of the range. The second sizing
changes the reference as follows, with the architecture otherwise kept. The
plan went to a fresh reviewer before the sizing was settled, and its findings
(W1 to W6) are in the design review.

- The PMOS mirror, its cascodes and copies run at W/L = 12 (24/2 um in four
  fingers) instead of 48, and the cascode bias device at W/L = 3. The diode
  side then keeps a larger VSG when hot.
- Each long actuator leg of the start-up has a minimum-length device in
  series, gated by s, which blocks the leakage of the long leg while the
  reference runs.
- The sink diode, the sink and the comparator bias copy are 2/4 um devices.
  The long channel cuts drain-induced barrier lowering, and the small W/L
  keeps the diode's VGS near 4 UT at ff, 125 C (0.133 V against 0.137 V,
  schematic operating point at 1.32 V).
- The classic arrangement, with M1 diode-connected and MR degenerating M2, was
  rejected. With a diode-connected MOS as the resistor its operating point has
  a return ratio above one, so it has no stable running state.

6.1 Headroom at ss, 1.08 V, -40 C
---------------------------------

Node c is the voltage of the M2 and MR diodes, so it sits near VT2 + VT(MR)
at the cold end whatever M1 is. At ff, 125 C both devices are in weak
inversion and the loop gain is about 4 n UT / Vov1, so it stays under 0.8 only
while their current densities are high enough. The same densities set c at
-40 C. Every sizing tried moved along that line (``scripts/spice-run`` DC
sweeps, schematic):

- Without the M2-side cascode the supply shift at ss, 27 C rose to 2.05 %
  (W1), so the cascode stays.
- M2 in the kit's isolbox, with its bulk on d, lowered c by 0.06 V at ss,
  -40 C and cut the supply shift of the DC current there from 11 % to 2.8 %,
  but raised the loop gain at ff, 125 C to 0.82 with 0.16 uA of current.
- MR's bulk on d as well (one isolbox for both) lowered c to 0.87 V but put
  the hot loop gain at 1.0. Narrowing M2 four times to restore the hot end
  brought c back to 1.02 V.

The case stays open. It is the project's supply_shift_extremes row, listed
with its figure in signoff/pending: 11.2 % at ss, -40 C, and at most 1.82 %
elsewhere (sign-off run of commit 9201848, extracted core). A lever not yet
tried is a change of topology, with MR in the gate path of M2 fed by a
copied current, so that c is one gate-source voltage instead of two; it
would go to a reviewer first.

6.2 Timestep failures without the core's wire loads
---------------------------------------------------

Once the estimated wire loads left the core, the sf runs at -40 C and 50 C and
one mismatch sample at tt stopped with "timestep too small" at node vref, on
the schematic and on the extracted core. The same runs passed with
reltol = 1e-4, with rshunt = 1e12 and with gmin = 1e-15, so the failure is a
marginal step-size event rather than a circuit fault. Every bench now runs
with reltol = 1e-4, which takes about 30 % longer.

6.3 Finger width of M2
----------------------

The first extraction of the drawn core ran 5.7 % below the schematic in
current (1.98 against 2.10 uA of charge current at tt, 27 C, DC with vc held
at 0.225 V), and the output frequency at tt, 27 C fell from 1.92 to 1.72 MHz.
The layout drew M2 as two 6.66 um fingers, the schematic as three 4.44 um
fingers, and the narrow-width shift of the threshold moves the loop. The
schematic now has the layout's two fingers, and M1's lower part went from
0.36 to 0.40 um to bring the fast speed back to 1.90 MHz at tt, 27 C
(extracted core).

After the rows were reordered for short steering nodes (section 6.4), the
sign-off run of commit 2bac7a8 gave 2.058 MHz at the fast and 0.557 MHz at
the slow speed at tt, 27 C, so freq_slow_typ was missed. With M1's lower part
at 0.37 um the speeds were 1.820 and 0.492 MHz (``signoff sim
signoff/tempfreq.toml freq --corner typical``, extracted core). At 0.385 um
both lie inside their windows with about equal margin: 1.937 and 0.524 MHz
(sign-off run of commit 9201848, extracted core).

6.4 A follower to park the sink
-------------------------------

The sink dumps from vdd while vc charges, so its drain and wiring (about 40 fF
in the first drawn core) jump from vdd onto vc at every discharge. Parking
that node near vh through an NMOS follower on c was tried and failed twice:

- Switched by chg, the follower overlapped the steering switch driven by chgb
  and fed vc from vdd at each edge. The speed ratio at ss, -40 C fell from
  3.69 to 3.51 (schematic, ratio bench).
- Switched by a PMOS on chgb, a follower drawn as a quarter of M2 (33 um2 of
  gate) traded about 0.1 pC of channel charge with vc at every cycle, and the
  ratio fell to 3.40.

A minimum follower gained only 0.005 in ratio over the plain dump, so the
plain PMOS dump stays and the drawn core keeps the sink, its steering switch
and its dump at the left end of their rows, next to the spine. That brought
the wiring on the sink node from 39 to 24 fF and on the source node from 48 to
30 fF.

7 Model and counter
===================

7.1 The core's switching charge
-------------------------------

The first model took the period as the slope times plus the comparator
delays, each counted with the overshoot it leaves. It ran 3.6 to 4.1 % fast
at every temperature (``signoff sim signoff/tempfreq.toml model --corner
typical`` on the work tree of commit 9a57d8d, extracted core). A waveform of
the transistor sensor at tt, 27 C showed the cause. After chg falls at the top
threshold, vc still rises another 6 mV, because the steering switches and the
source node o3 take about 10 ns to reverse the current. The core run now
switches chg with vc held at each threshold and integrates what the core
delivers beyond its settled current in the first microsecond. At tt, 27 C
this is 31 fC at the top (15 ns at the discharge current) and 12 fC at the
bottom (6 ns). Each is added to its threshold's delay, and the error fell to
0.38 % at typical.

7.2 Capacitance read high at ff, 125 C
--------------------------------------

At the fast corner the model ran 2.6 % slow at 125 C, and the fast-speed
capacitance jumped from 3.016 pF at 85 C to 3.120 pF at 125 C. The cap run
started vc from 0 V, and the hot range switch, off at the fast speed, leaked
enough to charge the floating bank during the single ramp. The oscillator
keeps the bank near the middle of the swing, so the charge does not flow
there. The run now holds vc at 0.225 V until it starts, and the capacitance
at 125 C is 3.0125 pF. The model error at the fast corner fell to 0.59 %.

7.3 Threshold crossings at enable
---------------------------------

The comparator delay run first measured the second crossing of vc with each
threshold. At enable the divider taps rise from 0 V through vc, which waits at
0.10 V, and that counted as the first falling crossing of vl. The delay at the
bottom came out as several hundred nanoseconds. Each measurement now starts in
its own ramp.

7.4 Start-up files under the sign-off
-------------------------------------

The sign-off points ngspice at its own start-up file through
SPICE_USERINIT_DIR. A bench that loads its own OSDI file from a start-up file
in its run folder then failed with "Unknown model type tf_sensor" in the
counter bench. Every run of the project's runner now points
SPICE_USERINIT_DIR at its own folder.

7.5 Run time of the model bench
-------------------------------

With the transistor sensor run for 20 periods and the block runs at 1 and
2 ns steps, the model bench took 6.5 to 6.9 min of CPU a corner, about
20 min over the three corners and the divider fault, against a CI budget
already at 23 of its 30 minutes. The transistor run now measures six periods
after four, and the block runs step at 5 and 10 ns, which gives 3.7 min a
corner. Counting from the third rising edge read 0.33 % low at ff, 125 C,
where the hot reference still settles, so the count starts at the fifth.

7.6 A fault the model bench could not run
-----------------------------------------

The first sign-off with the divider fault (``make test`` of commit ee3dcee)
did not catch it in the model's own row, because the bench crashed. The
comparator run ramped vc between the fixed levels 0.10 and 0.35 V, and with
vh moved to 0.375 V the ramp never crossed it. The ramp now runs 50 mV past
the thresholds that the divider run measured. With the fault applied to a
copy, the model bench gave 1.335 MHz at 27 C and still followed the
transistors within 0.84 % (``signoff sim signoff/tempfreq.toml model
--corner typical``).


8 Reference for the cold end
============================

8.1 Budget
----------

The resized reference of section 6 left node c at 1.011 V at ss, 1.08 V,
-40 C, and its branch current fell 16.6 times from there to ff, 1.32 V, 125 C
(DC sweep of the schematic, ``make refdc`` on commit e5731ad). With the kit's
figures at ss, -40 C (VDS,sat of the W/L 12 mirror 0.114 V and of its
cascode 0.125 V, VT of the long M1 0.28 V, VT of MR 0.50 V) the budget is the
following set of conditions, each with 30 mV a device:

.. code-block:: none

   M2 side      c(cold)  <= VDD - VDS,sat(mp2) - VDS,sat(mc2) - 60 mV
   M1 side      VSG(mp1) + VDS,sat(M1) + I R + 30 mV <= VDD
   loop         c = VGS2 + VGS(MR) = VT1 + Vov1 + I R
   hot gain     G = gm1 / (1 + gm1 R) * (1/gm2 + 1/gmR) >= 4 n UT / (Vov1 + 2 I R)
                G <= 0.75 at ff, 1.32 V, 125 C

With R = 0 the hot condition needs Vov1(hot) >= 0.233 V, and the law of
section 6 fixes Vov1(cold) / Vov1(hot) = 2.72, so c(cold) >= 0.91 V against
the 0.80 V that the M2 side allows at 1.08 V.

8.2 Mechanisms tried
--------------------

Three mechanisms were run as DC sweeps of the schematic reference from -40 to
125 C at the three corners and the supply crossings, with a small current
injected into c for the loop gain (design runs in a private copy of
``make refdc``):

- Lower density in M2 and MR alone (three times wider, R = 0). c fell to
  0.82 V at ss, 1.08 V, -40 C, but the hot current fell to 0.03 uA at
  ff, 1.32 V, 125 C, where the loop sits at its fold. Widening moves the hot
  end more than the cold end, as the review predicted (X1).
- A PMOS mirror between W/L 6 and 30, with the quarter-W/L bias fed by 1 to
  3 MR copies. The M2-side margins moved by 20 to 40 mV only, and the
  diode-side cascode mc1 stayed 0.12 to 0.14 V short at ff, 125 C for every
  mirror sizing, because the mirror's VSG there (0.19 V) is smaller than the
  two saturation voltages it must hold (0.14 V each in weak inversion).
- Source degeneration of M1 by an rppd resistor. At the cold end I R takes
  about 0.37 V of the loop voltage and limits the current, so the law is
  flatter and c stays low. When hot, I R is only about 37 mV, and the
  degeneration lowers the gain instead. This mechanism closes the budget and
  was chosen.

8.3 Chosen reference
--------------------

M1 keeps its composite form (an upper part of ten times the lower W/L at
L = 2 um over a long lower part, 14 um by 10 um), with four rppd units of
about 31 kohm under it. A plain M1 of the same lower size moved the branch
current by 1.4 to 4.8 % across the supply, the composite by 0.2 to 0.8 %, so
the upper part stays. M2 is 16 um by 2 um, MR three 5.5 um units at minimum
length, xmrb eight of the same units, and the mirror and its copies W/L 9.
The sink diode, the sink and the comparator bias copy are 8 um by 8 um.

The schematic figures are listed below (DC operating points, vc held at
0.225 V while charging).

.. list-table::
   :header-rows: 1

   * - Point
     - c
     - Branch current
     - Worst margins
   * - ss, 1.08 V, -40 C
     - 0.787 V
     - 2.98 uA, +0.34 % at 1.32 V
     - m1 +0.009, mc2 +0.036, mp2 +0.039 V
   * - tt, 1.20 V, 27 C
     - 0.56 V
     - 2.16 uA, +0.23 % at 1.32 V
     -
   * - ff, 1.32 V, 125 C
     - 0.190 V
     - 0.718 uA, +0.84 % from 1.08 V
     - mc1 -0.131 V; loop gain 0.53

The branch current now falls 4.2 times from ss, -40 C to ff, 125 C, and
2.4 times over temperature at tt. The upper part of M1 keeps only 9 mV at
ss, 1.08 V, -40 C, below the 30 mV target. The diode-side cascode mc1 stays
short at ff, 125 C, for the reason given in section 8.2. The diodes M2, MR,
the sink diode and the park diode show VDS - VDS,sat below zero when hot,
because in weak inversion their VGS is smaller than the model's saturation
voltage. They are diodes, so their current is set by their gate, and ``make
refdc`` lists them apart.

8.4 A knee at the fast corner
-----------------------------

The first sizing of this reference had MR as six units, M2 at 20 um by 2 um
and four 104 um units of rppd. It met the slow and typical corners (trim
error 0.94 and 0.32 C) but left 4.43 C at the fast corner (``signoff sim
signoff/tempfreq.toml trim``, extracted core, span law). At ff, 125 C node c
ran at 0.10 V, with M2 and MR deep in weak inversion, and the frequency fell
2.3 times between 85 and 125 C against 1.6 times at tt. No curvature fitted
on sf and fs follows that knee, and even the fast corner's own best
curvature left 2.0 C. A DC sweep of the branch current at the seven trim
temperatures, trimmed with the span law, reproduced the miss (4.18 C at ff)
and ranked the resizings in seconds: fewer MR units and a narrower M2 keep c
above 0.19 V at ff, 125 C and the fast corner within about 1.1 C, at the
cost of c at the cold end (0.787 V instead of 0.758 V) and a flatter law.

8.5 The start-up sense moved to the sink diode
----------------------------------------------

With the first sizing of the new law, node c ran at only 0.10 V at ff,
1.32 V, 125 C, and it still runs at 0.19 V with the final one. A sense device
on c alone cannot tell that from the 0.14 V that leakage left on c in the
zero state (X17). The sense is now a copy of the sink diode, gate on e, in
series with a long device whose gate is on c. The stack sinks a copy of the
branch current from s once current flows and c has risen, and both devices
are off in the zero state and in power-down, where e and c are at ground.

A first sense on e alone flipped the latch at ss, 1.08 V, -40 C before the
loop had taken over (``scripts/spice-run benches/refstart.sp ss 1.08 -40``,
schematic). The actuator's current reached e within 0.2 us, but M2 was
100 um by 10 um, 7 pF on c, which the mirror had not charged when the
actuator let go, and the reference fell back to its zero state. M2 at 20 um
by 2 um (0.3 pF) fixed that case.

The review of the plan (design review, section 6) then showed three faults
of the sense on e alone. During a supply ramp at ss, 1.08 V, -40 C the latch
flipped at 0.71 V of supply, where the reference cannot run, and the current
took 15.5 us after the ramp to settle on the final sizing. When hot, the
copy leaked more than the arming capacitor couples in, so the latch never
armed during a ramp. In power-down the re-arm device drove 84 nA through the
copy at ff, 1.32 V, 125 C. The series device on c removed the power-down
path (112.8 nA in all at ff, 125 C against 165 nA, ``make pdleak``,
schematic). The cold ramp still flips the latch at about 0.73 V of supply,
and the current settles 7.3 to 9.9 us after the ramp over six mismatch
samples (schematic, refstart with the current written out). That is inside
the 20 us of start_ramp but leaves less margin than the previous start-up,
and hot starts still come from leakage rather than from the armed latch
(the current settled within 0.3 us of the ramp's end at ss, 1.08 V, 125 C
and before it at ff, 1.32 V, 125 C, same runs).


8.6 Saturation margins at the ends of the range
-----------------------------------------------

``make refdc`` on the chosen reference (schematic) leaves four devices under
the 30 mV target: m1 (+9 mV) and m1b (-28 mV) at ss, 1.08 V, -40 C, the sink
ns (-37 mV at ss, 1.08 V, 125 C) and the diode-side cascode mc1 (-131 mV at
ff, 1.32 V, 125 C).

At ss, 1.08 V, -40 C the two parts of M1 share one headroom, VDD - VSG(mp1)
- c + (VGS - VDS,sat of the lower part) - VDS,sat of the upper part. It is
-19 mV in the chosen sizing, against the 60 mV that 30 mV on each part
needs, and the width of the upper part only divides it. A shorter lower part
has a higher threshold at the same VDS,sat, and at a width that holds the
hot current it gains 46 mV at L = 2 um and 59 mV at 1 um. The rest needs
the mirror at W/L 18 or more. These figures come from DC sweeps of 24
sizings of the schematic in a private copy (``refdc``), each with a trim
estimate from the branch current at the seven trim temperatures.

The sizing with the most margin met every refdc condition: an upper part of
200 by 2 um, a lower part of 4 by 1.2 um, four 108 um rppd units, the mirror
at 44 by 2 um and its bias device at 6.1 by 2 um. It costs the lower part
its matching area (4.8 um2 instead of 140 um2, about six times the
threshold spread), raises the hot loop gain from 0.53 to 0.58, leaves mp1
21.5 mV at ff, 1.08 V, 125 C, and with the committed curvature moves the DC
trim estimate from 0.58, 0.87 and 1.46 C to 1.78, 1.31 and 2.45 C (tt, ss,
ff). It was not adopted, because the lower part's area sets the spread of
the frequency and the trim would have to be fitted again. m1 and m1b stay
under the target, and the composite M1 stays for the supply rejection of
section 8.3.

The sink and the diode-side cascode cannot reach 30 mV by sizing. At 125 C
the kit's VDS,sat does not fall below 0.140 V (about 4.1 UT) for any NMOS
size from 2 to 512 um wide and 0.5 to 16 um long, against the 0.148 V that
vc = 0.15 V leaves on the sink's drain, so the best sink keeps 5 to 8 mV.
30 mV would need the lower threshold near 0.175 V. The diode-side pair
needs a VSG of at least 0.35 V at ff, 1.32 V, 125 C, and the mirror gives
0.21 V; no W/L from 0.25 to 18 closes it, and only a change of topology
(no cascode on the diode side, or a level-shifted mirror gate) would. Both
stay as they are, and the rows that they bear on (trim_error, ratio and
supply_shift) are met.

9 Sign-off cost
===============

The clean-clone sign-off of commit e46726b spent 14,600 s of single-thread
time in the spec stage (design review, section 7, Z9), which left no room
for the next bench on a machine slower than the one it ran on. Every bench
now simulates only what its rows read and stops once its figure is known.
No row, sample count, corner or temperature was dropped.

9.1 Changes and their cost
--------------------------

Each change was compared before and after at one corner on the extracted
core with ``signoff sim``, the old bench from commit e46726b and the new one
from the present tree. CPU is the user time of the whole ``signoff sim``
call from ``/usr/bin/time``, except for refstart (the CPU of each ngspice
process) and freq (the wall time of one run, from its run folder). The
power-down figure at 125 C moved because it is now read after a read rather
than on a macro held off from the start (section 9.4). The
machine ran other design runs at the same time, so the times vary by about
15 %. The comparison is listed below.

.. list-table::
   :header-rows: 1
   :widths: 12 18 10 10 25 25

   * - Bench
     - Runs compared
     - CPU before (s)
     - CPU after (s)
     - Figure before
     - Figure after
   * - freq
     - typical, 27 C, one corner run; one mismatch sample
     - 50, about 50
     - 29.5, 15.4 to 17.0
     - 1.88512 and 0.517856 MHz
     - 1.88511 and 0.517856 MHz
   * - ratio
     - typical, seven temperatures
     - 436.6
     - 214.0
     - 3.64024 at 27 C, 3.6391 to 3.6554
     - 3.64022 at 27 C, 3.6391 to 3.6554
   * - supply
     - typical, -40, 27 and 125 C
     - 215.6
     - 110.1
     - 0.534117, 0.697336, 0.690927 %
     - the same to six digits
   * - trim
     - typical, one run of seven temperatures
     - 281.6
     - 172.5
     - 0.3773 C
     - 0.3773 C, every frequency to five digits
   * - model
     - typical, one run
     - 280.7
     - 131.7
     - 0.8611 %, 1.9011 MHz at 27 C
     - 0.8611 %, 1.9011 MHz at 27 C
   * - start
     - slow and fast, -40, 27 and 125 C
     - 910.0
     - 128.0
     - see section 9.3
     - see section 9.3
   * - refstart
     - slow, four samples at -40 and at 125 C
     - 71.2
     - 50.2
     - ok 1 in all eight
     - ok 1 in all eight, currents to seven digits
   * - idd
     - typical, plain and three temperatures
     - 639.5
     - 57.2
     - 27.627 uA at 27 C, 41.175 nA at 125 C
     - 27.628 uA at 27 C, 41.198 nA at 125 C
   * - idd
     - fast, plain and three temperatures
     - 524.1
     - 60.6
     - 111.65 nA at 125 C
     - 111.65 nA at 125 C

The frequency benches (freq, ratio, supply, and the sensor runs of trim and
model) ran a first transient to size the second from its periods. Each
transient now ends at the last rising edge that its figure reads, through
ngspice's ``autostop`` on a netlist ``.meas``, so the length from the die
temperature is only a bound and the sizing run is gone. The time steps up to
that edge are those of the old second run, so the figures kept their
printed digits.

freq ran both speeds in all of its 40 runs, but only freq_slow_typ reads the
slow speed, at the typical corner and 27 C. Two equal devices on the bench
supply draw unequal currents only when the models draw mismatch, so the
deck tells its 30 mismatch samples from the corner runs, and it runs the
slow speed only in corner runs at 27 C. ratio runs both speeds everywhere.
tests/test_speeds.py runs both decks on a stand-in ring to show which runs
take the slow speed.

The trim bench's figure is one function, trim_figure, with known-answer
tests on frequencies whose window codes are exact integers.

The chip bench (d_cosim at three corners) was left as it is, because its
two counter windows are the least that gives one flagged code. The sign-off
runs the typical corner of idd and freq twice (the plain run and the 27 C run
of rows with their own temperatures), which a bench cannot avoid.

9.2 Start-up under mismatch
---------------------------

The refstart bench passed a sample when each core drew more than 100 nA at
one moment. A copy at ss, 1.08 V, 125 C with the actuator legs' gates tied
to ground passed as well, because the restart crawled up by leakage and had
reached 1.69 uA by 39 us. A sample now passes when each core's current
reaches 90 % of its settled value within 10 us of its event (the end of the
ramp, or the restart). The settled value is the mean over the last 2 us of
the run and must be flat within 1 %. The restart core must also be running
before its power-down, and both latches must be flipped with the keeper off.
The bound follows from the 20 us of the start rows, because once the
reference has settled the output still needs the first charge of vc and one
period, about 3 us at ff, 125 C. The tied-off copy of the extracted core now
fails, with 11.2 us to 90 % after the restart.

Over samples 1 to 4 at ss, 1.08 V the slowest time to 90 % was 0.53 us after
the ramp and 0.57 us after the restart. The latch armed during every cold
ramp and never during a hot one, where the current was already above 90 %
when the ramp ended. The run ends 12 us after the restart and steps at up to
200 ns, which moved the times to 90 % by under 5 ns and cut a run from 7 to
12 s to 4 to 8 s.

9.3 Start rows: runts, settling and cost
----------------------------------------

The start bench took the second rising edge after each event as the end of
the first full period, so a runt passed for a period. At ss, -40 C the ramp
case counted a pulse of 28 ns high and 49 ns low (2.658 us). At ff every
enable and restart counted a first period of 255 to 306 ns against a settled
414 to 1,389 ns. The bench also held both macros in one matrix for a fixed
window of up to 21 us after each event, and the ramp macro oscillated
throughout.

The bench is now benches/start.py. One macro is enabled, powered down for
4 us and enabled again. A second macro then runs the 5 us supply ramp with en
high, in a run of its own. The transient stops at every output edge
(ngspice's ``stop when`` and ``resume``). A phase ends once its last three
periods lie within 1 % of their mean, or two estimated periods past 20 us.
The power-down follows the end of the enable phase by 10 ns, so the enable
case is still bounded by it.

A period is full only when its high and its low phase are each at least
half of the settled ones, which are the means of the last three periods.
The own row start_settle takes the end of the first period from which every
period stays within 1 % of the settled one, and the worst of the three
events is its figure. Under this rule the ramp case at ss, -40 C also drops
its second period (76.8 ns high against 200 ns), so its first full period
ends at 3.338 us. Because each phase is judged by its own last three
periods, a drift slower than about 1 % over three periods is taken as
settled.

The comparison is listed below (CPU of the whole ``signoff sim`` call, old
bench's figure in brackets).

.. list-table::
   :header-rows: 1

   * - Corner
     - Temperature
     - CPU before (s)
     - CPU after (s)
     - First full period after enable (us)
     - Worst settling (us)
   * - ss, 1.08 V
     - -40 C
     - 137.4
     - 22.3
     - 0.823 (0.823)
     - 3.338
   * - ss, 1.08 V
     - 27 C
     - 142.0
     - 18.1
     - 0.773 (0.773)
     - 1.286
   * - ss, 1.08 V
     - 125 C
     - 172.9
     - 17.6
     - 0.991 (0.991)
     - 1.766
   * - ff, 1.32 V
     - -40 C
     - 178.5
     - 24.0
     - 0.673 (0.260)
     - 0.673
   * - ff, 1.32 V
     - 27 C
     - 158.8
     - 24.2
     - 0.837 (0.284)
     - 0.837
   * - ff, 1.32 V
     - 125 C
     - 120.4
     - 21.8
     - 1.507 (0.309)
     - 2.885

The restart times moved by at most 0.2 ns, because the power-down now falls
at a different time. The ramp times away from runts moved by at most 0.9 ns,
because the ramp macro no longer shares its time steps with the other one.
arm_v kept its value within 0.1 mV. The planted start-up fault still gives
no restart time at ss and ff, -40 and 27 C; at 125 C it starts by leakage
(16.57 us at ss).

9.4 Supply current after a read
-------------------------------

The idd bench ran an enabled macro and a second one held in power-down for
40 us, so the power-down current after a read was never measured. One macro
is now enabled at 0.5 us and its current averaged from rise 4 to rise 10 of
out. The transient stops at every edge of out (``stop when`` and
``resume``), and the macro is powered down 10 ns after rise 10. A rise 10
later than four first-run lengths after the enable gives no value and fails
the run. The power-down current is averaged over 4 us from 20 us after the
power-down. It counts as settled when the two half-window means differ by
at most 0.5 %, and is left out otherwise.

A first version powered the macro down one first-run length after the
enable. At the crossing ff, 1.32 V, 125 C with wcs passives the fast period
is 2.13 us, so rise 10 came after the power-down and the run gave no value
(``make crossings``). The power-down now follows the edges themselves.

At 125 C the tail is slowest at ss, where the figure lies 1.2 % above the
value 80 us on (18.96 against 18.71 nA at the operating point). It is
settled within 0.06 % at tt and 0.001 % at ff (111.65 nA, as before). At 27
and -40 C the current still falls by 1.7 and 4.0 % across the window, so the
figure is left out there, where no row judges it. The enabled figures are
unchanged to five digits.

9.5 The whole sign-off
----------------------

The clean-clone ``.ci/run`` of commit c32770b, with an empty HOME on 8 cores
and with a design run of at most two ngspice processes beside it, took
15 min 26 s. ``make test`` took 5,557 s of CPU (5,445 s
user, 112 s system) and 15 min 24 s of wall time, against 7,500 s and 20
minutes; the spec stage of tempfreq took 782 s and its four faults 82 s.
Every row was met, with SIGNOFF PASS on both configurations. A second
clean-clone run on commit e3ae68a, after only the documents and
signoff/pending had changed and with nothing else running, took 5,544 s of
CPU and 13 min 49 s of wall time for ``make test``. A clean-clone
run of commit e46726b with the earlier benches took 231 min of user CPU
(design review, section 7).

10 Start-up after any ramp
==========================

10.1 Why the latch stayed flipped
---------------------------------

The start-up latch of section 8.5 was armed by about 100 fF of coupling from
vdd to s. The charge that it couples falls with the ramp rate (about 0.2 nA
at 500 us), under the leakage that it must beat, so a slow ramp left s near
0.05 to 0.2 V while the latch inverter pulled sb up with the supply. The
sense, a copy of the branch current, also flipped the latch at about 0.73 V
of supply as soon as the actuator forced current through the mirror, before
the loop could hold that current itself. Nothing re-armed the latch while en
stayed high, so the reference was left in its zero state. A 1 ms ramp at
ss, 1.08 V, 0 C left the schematic core at 0.4 nA 40 us after the ramp, and
at -20 C at 88 pA (ramp decks of ``make ramps``, schematic, before the
change).

10.2 Mechanism
--------------

The latch must be armed at the end of every ramp whatever its slope, and
must flip only once the loop carries its own current. Three changes do this
without a new current path, so the start-up still draws nothing but leakage
once the reference is up:

- **Flip gated on the loop's own current.** The latch flips when the sense
  sinks more than the keeper supplies. The actuator on the mirror gate a is
  now a long device that forces 0.15 to 0.5 uA at 1.08 to 1.32 V, under the
running mirror
  current at every corner, and the keeper (0.15 by 12 um) carries 1.1 to
  2.1 times the actuator's current. A mirror that carries only what the
  actuator forces cannot flip the latch, so the flip waits for M1 to carry
  the rest, which it does only where the loop sustains itself.
- **Arming by the latch's own preference.** The latch inverter's pull-up is
  a third of the keeper (0.15 by 36 um), so on a ramp too slow for the
  coupling capacitor s still follows the supply and the latch arms.
- **A sense that reaches the keeper when hot.** The c-gated device of the
  sense is 32 by 2 um instead of 8 by 8 um, because at ff, 1.32 V, 125 C node
  c sits at only 0.19 V and the longer device held the sense under the
  keeper there.

The flip condition, with k the sense's copy ratio and G the loop gain at the
forced operating point, is

.. code-block:: none

   flip        k (I_act + I_M1) > I_keep
   forced      I_mirror = I_act / (1 - G)        must stay under I_keep / k
   running     I_mirror = I_B + I_act / (1 - G) must exceed I_keep / k

with I_act the actuator's current and I_B the mirror's running current. The
second condition sets I_keep / (k I_act) above one. The third is hardest at
ff, 1.32 V, 125 C, where the mirror copy carries 0.92 uA, the least of any
corner, and with wcs rppd only 0.74 uA. The device currents are listed
below (DC at VGS = VDS = VDD, schematic; the mirror copy is the comparator
bias current of refstart once settled).

.. list-table::
   :header-rows: 1

   * - Point
     - Actuator 0.15/80 um
     - Keeper 0.15/12 um
     - Mirror copy, running
   * - ss, 1.08 V, -40 C
     - 0.26 uA
     - 0.38 uA
     - 3.04 uA
   * - ff, 1.32 V, -40 C
     - 0.52 uA
     - 0.89 uA
     - 2.88 uA
   * - ff, 1.32 V, 125 C
     - 0.29 uA
     - 0.54 uA
     - 0.92 uA
   * - tt, 0.75 V, 27 C
     - 0.11 uA
     - 0.11 uA
     - no running state

The actuator on the cascode gate b keeps its 0.15 by 2 um size, because its
current runs through the bias device and not through the sense.

10.3 Cascode bias of defined current
------------------------------------

The bias device mpb was fed by eight MR units, whose current came from
drain-induced barrier lowering: 2.3 to 7.1 times the branch current over the
corners, 4.1 to 12.8 uA (design review, section 7, Z3). It is now fed by two
sink diode units (xmb, 16 by 8 um), twice the sink diode's current by design,
and keeps a quarter of the mirror W/L. With a defined ratio the density
ratio between mpb and the mirror no longer grows with temperature, so the
mirror devices lose saturation margin at 125 C (design review, section 8,
R3). A bias device at W/L 1.9 instead of 2.25 moved the worst mirror margin
at ff, 1.08 V, 125 C from -19 to -8 mV and the mc2 margin at ss, 1.08 V,
-40 C from +52 to +36 mV (``make refdc``, schematic); the quarter W/L of the
plan was kept. Two, three and four sink diode units trade the two ends
against each other, and no fixed ratio keeps both above 30 mV.

10.4 Failures met on the way
----------------------------

These were met while sizing the start-up on the schematic core with its
macro loads (ramp decks of ``make ramps``, ``scripts/spice-run
benches/refstart.sp`` and the review's power-cycle decks):

- A re-arm source on s, a long PMOS always on while enabled, brought the
  reference back after every ramp, but drew 180 nA at ff, 1.32 V, 125 C once
  the reference was up, against 17 nA of leakage for the whole start-up
  without it. A zero-state detector that draws nothing needs a signal that
  differs between the zero state and the running state by more than a
  threshold at every corner, and when hot node c runs at 0.19 V against
  0.14 V of leakage. The re-arm was dropped.
- With the flip gated on the loop's current and the previous bias, the latch
  settled flipped at ss, 1.08 V, 0 C in a 500 us ramp. Below about 0.4 V of
  supply the reference carried 0.1 nA, its copy in the sense beat the
  keeper's sub-threshold current, and sb rose with the supply. A level
  device, a short NMOS with its gate on vdd in series with the sense, fixed
  it.
- With the keeper at 0.15 by 4 um the latch did not flip on a restart at ff,
  1.32 V, 125 C: the mirror carried 1.57 uA with the actuator on, and the
  keeper 1.6 uA. The keeper went to 8 um and the actuator to 80 um.
- The c-gated device of the sense at 8 by 8 um held the sense under the
  keeper at ff, 1.32 V, 125 C, where c is 0.19 V. It is now 32 by 2 um.
- At 8 um the keeper still held the latch armed at ff, 1.32 V, 125 C with
  wcs rppd, and in 9 of 30 mismatch samples with typical rppd, so the
  actuators stayed on and raised the fast speed by 19.7 % (design review,
  section 8, R2). The keeper is now 12 um long, and the latch pull-up 36 um
  to keep its third of the keeper.
- After a power cycle at ss, 1.08 V, -40 C (1 ms at 0 V, then a 5 us ramp)
  the current took 24.7 us to reach 90 % (R1). The coupling capacitor had
  pulled s to -0.26 V as the supply fell, and the level device, off with the
  supply, left it no path back, so sb led s at the next ramp. A long NMOS
  from s to ground with its gate on vss returned s to ground, but leaked
  enough at low supply to keep the latch from arming in a 500 us ramp at
  -20 C (37 us). With the bias copy on e the level device was no longer
  needed for slow ramps (section 10.5), so it was removed, and the worst
  power-cycle case fell to 16.5 us.
- Ramp runs of 10 ms stalled the step control on the enable inverter with a
  1 us step cap. The ramp decks cap the step at 0.5 us.
- With a second start-up fault the sign-off built two faulted layouts at
  once, and one build stopped in the kit's PyCell library, which writes and
  removes its preprocessed modules under fixed names in /tmp (clean-clone
  ``.ci/run`` of commit ac6a86d). layout/tf_core.py now gives the library a
  temp folder of its own; four builds at once gave the same GDS.

10.5 Where the start-up is still needed
---------------------------------------

With the bias copy on e, the reference no longer holds its zero state
through a slow ramp above about -30 C. A core without any start-up, on a
1 ms ramp at ss, 1.08 V, left its zero state by itself at 0 C, 27 C and
125 C, but stayed at 31 pA at -40 C; a 5 us ramp left it at 41 pA at -40 C
and 0.3 nA at 0 C (schematic). With the previous bias (xmrb on d), the same
1 ms ramp at 0 C left the core with the earlier start-up at 0.4 nA 40 us
after the ramp. The start-up is therefore what brings the reference up after
a fast ramp and at the cold end, where the zero state is stable.

The earlier start-up, with its early flip, also starts the new reference
after every 1 ms ramp of start_slow_ramp on the extracted core (20 runs,
every corner and -40, 0, 27 and 125 C), after ramps of 100 us to 2 ms at
-20 to 15 C (four corners) and after 5 and 10 ms ramps (six corners, -40 to
60 C), all within 2 us of the ramp's end (``scripts/spice-run`` on the ramp
decks with the fault applied to a copy). The planted fault that restores it
therefore does not fail start_slow_ramp. Faults that remove the coupling
capacitor, or move it to sb, fail the schematic at ss, 1.08 V, -40 C but not
the extracted core, where s has 25 fF of wiring to vdd.

11 Comparator delay and slow bank
=================================

The speed ratio on the extracted core was 3.56 to 3.68 over the corners and
passive crossings (design review, section 7, Z2), about 10 % short of the
capacitance ratio. ``make comp`` now takes the ramp and the bias of each
corner from a running core and runs both speeds, so that it prints the
comparator's share of the fast period and the part of it that stays fixed in
time, which is what lowers the ratio. The share was 4.8 to 6.8 % and the
fixed part 4.4 to 6.1 %.

These were met on the way (schematic, ``make comp``):

- Resizing alone (tail up to four units, the mirror and second-stage
  lengths, the input width, the output gate and a smaller load) stopped near
  5.2 % of fixed time at ss, 1.08 V, -40 C, where the gm over capacitance of
  the small devices and the slew of o2 set the time.
- Feedback from chg or chgb did nothing, because it acts after the decision.
- A second-stage input device of 0.13 to 0.2 um moved its trip point far
  from the first stage's balance, and one edge came 17 to 23 ns late.
- In a slow run at tt, -40 C a decision right at 0.30 V made the kick-back
  cross vc twice and the bench read 332 %. It now takes the first crossing
  after each turn of the ramp.

A 4 fF capacitor from o2 to the mirror diode, with the tail at 3.5 units and
the second-stage device at 0.3 um, brought the share to 1.0 to 3.4 % and the
fixed part to 3.1 to 5.1 % at 2.9 uA more enabled current at tt, 1.20 V,
-40 C. The rest of the gain is an early trip that scales with the ramp, so
it does not move the ratio. The supply shift at tt, 27 C rose from 0.11 to
0.37 %, because the capacitor's charge scales with the supply.

A fourteen-unit bank showed about 0.22 of ratio per unit, so the bank was
centred with thirteen units and one square unit at 0.63 of the unit area
(13.63 units in all). The ratio on the extracted core is then 3.92 to 4.08
at every corner and passive crossing; the schematic, without the core's
wiring on vc, reads 4.11 to 4.22. The frequencies at tt, 1.20 V, 27 C moved
from 1.867 to 1.930 MHz (fast) and from 0.517 to 0.483 MHz (slow) on the
extracted core, and the trim curvature was fitted again (``make
calibration``, c0 from -23.41 to -25.31).
