.. ----------------------------------------------------------------------------
.. datasheet.rst    tempfreq-monitor datasheet
.. ----------------------------------------------------------------------------

===========================
tempfreq-monitor datasheet
===========================

1 Description
=============

tempfreq-monitor is a frequency-output temperature sensor for IHP SG13G2. A
self-biased beta multiplier, whose resistor is a diode-connected NMOS at
minimum length, gives a current that falls about 2.4 times from -40 C to
125 C at the typical corner. An rppd string under the pair's input device
limits the current at the cold end, so the reference fits a 1.08 V supply
at the slow corner and -40 C. Copies of it charge and discharge a MIM capacitor between 0.15 V and
0.30 V, and a PMOS-input comparator switches the threshold and the current
direction. A SystemVerilog counter, clocked at 50 MHz, counts the output's
rising edges over a selected window, and temperature is read off-chip from
the code of a 2^16-cycle window by a two-point trim at -40 C and 125 C.

.. code-block:: text

    vref ──> [ tf_div ] ──vh,vl──> [ tf_comp ] ──> out ──> [ tf_counter ] ──> code, valid
                                     ^   │ chg,chgb            ^
                         ibias ──────┘   v                     clk, rst_n, run, en, win
    en ───> [ tf_core = tf_ref + tf_startup ] ──vc──> [ tf_cap ] <── range

The output period is

    T = C dV / Ic + C dV / Id + td_up + td_dn

with C = 3.3 pF (fast speed) or 14.65 pF (slow speed) plus the wiring on vc,
dV = vh - vl = 0.15 V, and Ic and Id the charge and discharge currents.
td_up and td_dn are each threshold's share of the period. At the top
threshold it is the comparator delay counted (1 + Ic/Id) times, because vc
overshoots during the decision and has to come back, plus the core's
switching charge taken back at Id; at the bottom likewise. Section 8 gives
the terms.

The slow bank holds thirteen 0.825 pF units and one square unit at 0.63 of
their area, 4.40 times the fast capacitance (14.65 against 3.33 pF at tt,
27 C, ``make cap``). The excess over four offsets the fixed time of each
period, so the speed ratio lies between 3.92 and 4.08 over the corners and
the passive crossings on the extracted core. The comparator's first stage
runs at 3.5 times the branch current, and a 4 fF MIM capacitor from its
second-stage output to the mirror diode makes the two stages regenerate once
the second stage leaves its rail. It carries no DC current, so the
thresholds have no static hysteresis. The comparator's delays take 1.0 to
3.4 % of the fast period at the nine corners of ss, tt and ff at -40, 27 and
125 C, counted twice for the overshoot (``make comp``, schematic, each
corner's own charge and bias currents). That sum holds a part fixed in time,
3.1 to 5.1 %, which sets the speed ratio, and an early trip of about 1.5 mV
at each threshold, which scales with the ramp and shortens both speeds
alike. The fixed part is still over the plan's 4 % at ss and at tt below
27 C, and the bank is centred on it.

2 Ports
=======

The macro ports are listed below.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Level
     - Function
   * - vdd
     - supply
     - 1.08 to 1.32 V
     - macro supply
   * - vss
     - ground
     - 0 V
     -
   * - vref
     - input
     - 0.6 V
     - reference for the thresholds, drives only the divider (2.5 uA)
   * - en
     - input
     - vdd logic
     - 1 runs, 0 is power-down
   * - range
     - input
     - vdd logic, static
     - 0 fast speed (3.3 pF), 1 slow speed (13.2 pF)
   * - out
     - output
     - vdd logic
     - sensor output, high while vc charges

3 Counter
=========

rtl/tf_counter.sv counts rising edges of the sensor output over a window of
2^10, 2^13, 2^16 or 2^19 clock cycles, back to back while run and en are
high. Its ports are listed below.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - clk
     - input
     - 50 MHz clock
   * - rst_n
     - input
     - asynchronous reset, active low, released after two clock cycles
   * - run
     - input
     - 1 measures back-to-back windows, 0 holds; synchronous to clk
   * - en
     - input
     - the sensor's enable, synchronised by two flops and treated as run
   * - win[1:0]
     - input
     - window of 2^10, 2^13, 2^16 or 2^19 cycles (20.5 us to 10.5 ms); synchronous to clk
   * - sens
     - input
     - sensor output, synchronised by two flops, rising edges detected
   * - code[17:0]
     - output
     - rising edges in the last flagged window, saturating at 262,143
   * - valid
     - output
     - one-cycle pulse in the cycle after code is updated

A window starts when run and the synchronised en are both high, and restarts
whenever either falls or win changes. The first window after such a start is
never flagged and leaves code as it was, because its start can fall inside a
start-up, a sleep or a change of speed. Every later window updates code and
pulses valid, so a window that holds a sleep or a wake is never reported. An
edge of sens enters the count two to three clock cycles after it arrives,
which shifts every window by the same amount. The output must stay at or below 12 MHz for
the 50 MHz sampling; the sensor's output spans 0.720 to 2.418 MHz at the
sign-off corners (section 4) and 0.469 to 3.404 MHz at the crossings
(section 10.4). The
2^19 window saturates only with sens at half the clock.

The counter passes the kit's stock OpenROAD flow (``make flow``, one script
in flow/) with the figures below, from the sign-off run of commit dafbc8d.
Timing is read from the routed design with its parasitics, one Liberty
corner at a time, with a derate of 0.95 early and 1.05 late.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - Cells, without fillers
     - 345 (66 flops), 2,532 fill cells besides
   * - Cell area
     - 6,104 um2 of cells, 40 % utilisation
   * - Violations after detailed routing
     - 0
   * - Worst setup slack, ss 1.08 V 125 C and ff 1.32 V -40 C
     - 8.75 ns (slow corner)
   * - Worst hold slack, same corners
     - 0.110 ns (fast corner)

rst_n, en and sens are cut at their first synchroniser flop. run and win get
an input delay of 8 ns, and code and valid an output delay of 8 ns, against
the 20 ns clock.

4 Characteristics
=================

The tables of this section come from the sign-off run of a clean-clone
``.ci/run`` on commit c32770b (``make test``, which runs ``signoff run
signoff/tempfreq.toml``), before the start-up, the cascode bias, the
comparator and the slow bank of design notes, sections 10 and 11 changed;
they have not been redrawn for the present circuit. The worst figure of
every row on commit d153596 is given in the README, section 2, and the
curves of this section and of section 6 come from that run. In every row the core is the netlist extracted from
its layout; the divider, capacitor and comparator are schematics with
estimated wire loads, and the counter is the RTL in Icarus. The corners are
typical (tt, 1.20 V, typical passives), slow (ss, 1.08 V, wcs passives) and
fast (ff, 1.32 V, bcs passives). A row with its own temperatures gives the
worst over them at each corner; the others run the typical corner at 27 C,
the slow one at -40 C and the fast one at 125 C.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Condition
     - Typical
     - Slow
     - Fast
     - Limit
   * - Output frequency, fast speed
     - 27 C
     - 1.885 MHz
     - --
     - --
     - 1.8 to 2.2 MHz
   * - Output frequency, slow speed
     - 27 C
     - 0.518 MHz
     - --
     - --
     - 0.45 to 0.55 MHz
   * - Output frequency, fast speed (MHz)
     - -40, 27 and 125 C
     - 1.036 to 2.388
     - 1.293 to 2.344
     - 0.720 to 2.418
     - 0.2 to 12 MHz
   * - Fast-to-slow ratio
     - seven temperatures
     - 3.639 to 3.655
     - 3.655 to 3.664
     - 3.610 to 3.636
     - 3.6 to 4.4
   * - Frequency shift, 1.08 to 1.32 V
     - 27 C
     - 0.70 %
     - 0.31 %
     - 0.96 %
     - at most 2 %
   * - Frequency shift, 1.08 to 1.32 V (own row)
     - -40 and 125 C
     - 0.69 %
     - 0.57 %
     - 0.88 %
     - at most 2 %
   * - First full period after enable
     - -40, 27 and 125 C
     - 0.72 us
     - 0.99 us
     - 1.51 us
     - at most 20 us
   * - First full period after restart
     - -40, 27 and 125 C
     - 0.71 us
     - 0.98 us
     - 1.51 us
     - at most 20 us
   * - First full period after a supply ramp
     - -40, 27 and 125 C
     - 1.07 us
     - 3.34 us
     - 2.68 us
     - at most 20 us
   * - Period within 1 % of settled, after each of the three (own row)
     - -40, 27 and 125 C
     - 1.67 us
     - 3.34 us
     - 2.88 us
     - at most 20 us
   * - Loop gain of the reference
     - -40, 27 and 125 C
     - 0.393
     - 0.283
     - 0.536
     - at most 0.8
   * - Enabled supply current
     - 27 C
     - 27.6 uA
     - --
     - --
     - at most 40 uA
   * - Enabled supply current (own row)
     - -40, 27 and 125 C
     - 33.6 uA
     - --
     - --
     - at most 40 uA
   * - Power-down supply current
     - 125 C
     - 41.2 nA
     - 19.0 nA
     - 111.6 nA
     - at most 250 nA
   * - Error after two-point trim
     - seven temperatures
     - 0.38 C
     - 0.71 C
     - 1.29 C
     - at most 3 C
   * - Model against transistors
     - seven temperatures
     - 0.86 %
     - 0.73 %
     - 1.00 %
     - at most 3 %
   * - Code against counted edges
     - 2^10 window
     - 0
     - 0
     - 0
     - at most 1 count

Two rows run on mismatch samples with fixed seeds. The reference started
and restarted in every one of 200 samples at ss, 1.08 V, -40 and 125 C
(start_mismatch, none of 100 samples may fail to start or restart). The fast
speed at tt, 27 C has a sigma over mean of 1.59 % over 30 samples, against
the 1.5 % of the stretch row freq_sigma, which is missed.

At the slow corner the supply shift is 0.150 % at -40 C, where the output
frequency moves 0.24 % a degree (trim bench of the same run, -40 to -20 C),
about 0.6 C for a part trimmed at another supply, and 0.575 % at 125 C, where
it moves 0.49 % a degree (85 to 125 C), about 1.2 C. The trim rows trim at
the supply of use.

5 Power-down current
====================

In power-down every device with a terminal on vdd carries leakage only. The
table below lists them at 125 C, where the leakage is largest, from ``make
pdleak`` (schematic, a 4 us transient with en low, on the circuits of commit
dafbc8d). The supply current is close to the idd row on the extracted core
(111.6 nA at fast). The idd bench measures its figure after a read: the
macro is enabled, runs six periods, is powered down, and its current is
averaged from 20 to 24 us after the power-down, once it has settled. Devices
under 0.5 nA at every corner are summed in one line.

The devices that carry 1 nA or more at ff, 1.32 V are listed below.

.. list-table::
   :header-rows: 1

   * - Device
     - Block
     - ff, 1.32 V (nA)
     - tt, 1.20 V (nA)
     - ss, 1.08 V (nA)
   * - xcore.xstart.xra1
     - tf_startup
     - 33.52
     - 16.22
     - 7.51
   * - xcore.xref.xsnd
     - tf_ref
     - 14.93
     - 2.49
     - under 0.5
   * - xcore.xref.xpa1
     - tf_ref
     - 8.31
     - 1.94
     - under 0.5
   * - xcore.xref.xpb1
     - tf_ref
     - 8.09
     - 1.83
     - under 0.5
   * - xcomp.xtail
     - tf_comp
     - 7.01
     - 2.13
     - 0.68
   * - xcomp.xpdb
     - tf_comp
     - 6.42
     - 1.52
     - under 0.5
   * - xcore.xref.xmp4
     - tf_ref
     - 3.08
     - 0.93
     - under 0.5
   * - xcore.xref.xmp3
     - tf_ref
     - 3.08
     - 0.93
     - under 0.5
   * - xcore.xref.xmp2
     - tf_ref
     - 3.08
     - 0.93
     - under 0.5
   * - xcomp.xghp2
     - tf_comp
     - 3.06
     - under 0.5
     - under 0.5
   * - xcomp.xoutp2
     - tf_comp
     - 1.69
     - under 0.5
     - under 0.5
   * - xcomp.xchgp1
     - tf_comp
     - 1.69
     - under 0.5
     - under 0.5
   * - xcomp.xpdo2
     - tf_comp
     - 1.23
     - under 0.5
     - under 0.5
   * - xcomp.xchgbp
     - tf_comp
     - 1.21
     - under 0.5
     - under 0.5
   * - xcore.xref.xinvp1
     - tf_ref
     - 1.02
     - under 0.5
     - under 0.5
   * - other channels at vdd
     -
     - 2.97
     - 2.49
     - 2.35
   * - junctions and gates
     -
     - 12.43
     - 9.98
     - 8.20
   * - supply current
     -
     - 112.82
     - 41.39
     - 18.74

The start-up's re-arm device xra1 pulls the latch node up in power-down, so
every enable starts from the same state. It is the largest single share. The
rest is junction and gate leakage.

6 Start-up
==========

A half latch senses the branch current. Its sense is a copy of the sink
diode in series with a device on the gate of the NMOS pair, so it sinks a
copy of the reference current from the latch node once current flows and
the pair's gate has risen. Both are off while the reference sits in its zero
state and in power-down. While the reference is off the latch holds the
actuator on, which pulls the mirror gate through a long device that forces
0.15 to 0.5 uA at 1.08 to 1.32 V, less than the running current at every
corner, and the cascode
gate toward mid-supply. The keeper carries 1.1 to 2.1 times the actuator's
current, so the latch flips only once the loop itself carries more than the
actuator forces. Then the keeper turns off and the start-up draws only
leakage: 17.4 nA at ff, 1.32 V, 125 C, 1.2 nA at tt, 1.20 V, 27 C and
0.12 nA at ss, 1.08 V, -40 C (``make startcur``, schematic, start-up supply
read apart from the reference). Power-down pulls the PMOS gates to vdd, the
NMOS gates and vc to ground, opens every long device that would hold vdd,
and re-arms the latch, so every enable starts from the same state.

During a supply ramp with en high the latch is armed by 200 fF of coupling
from vdd, and on a ramp too slow for the coupling by its own preference:
the latch inverter's pull-up is a third of the keeper. At 125 C the
reference leaves its zero state while the supply rises and is up by the end
of a 5 us ramp, so the latch does not need to arm there.

The start bench runs each event on a macro of its own. A full period runs
from one rising edge of out to the next, and counts only when its high and
its low phase are each at least half of the settled ones, so a runt after a
start is never taken for the first period. The settled period is the mean
of the last three, and the own row start_settle reads the time until every
period stays within 1 % of it. Each run stops once three periods have
stayed within 1 %.

The curves below are the start bench's waveforms at the fast corner (ff,
1.32 V, 125 C, extracted core, sign-off run of a clean-clone ``.ci/run`` on
commit d153596). The upper panel shows an enable, a power-down after the
output has settled and a restart 4 us later, the lower one a 5 us supply
ramp with en high. The output rises at enable, because vc starts below the
lower threshold, and its first high phase is a runt. The first full period
ends 2.80 us after enable, 2.78 us after the restart and 2.62 us after the
end of the ramp, and the period is settled 4.15 us after enable. The weaker
actuator of the present start-up made the first two 1.3 us longer than on
commit c32770b.

The supported start conditions are listed below, each with the runs that
show it.

.. list-table::
   :header-rows: 1

   * - Condition
     - Runs
   * - Enable from power-down, and a restart after a power-down of 4 us or
       more
     - start bench rows, every corner at -40, 27 and 125 C; refstart on
       1000 mismatch samples (section 10.1)
   * - Supply ramp of 1 us to 10 ms with en high, the supply starting from
       0 V
     - start_ramp and start_slow_ramp rows; ``make ramps`` (section 10.5)
   * - Supply off for 1 ms after a run and back in 5 to 300 us, en high
     - ``make ramps`` cycle runs at ss and sf, 1.08 V, -40 and -20 C
   * - en rising at any time after the supply, en low for 50 ns to 5 us
       around the end of a ramp, dips of the supply to 0.3 to 0.9 V, ramps
       that stall or turn back
     - the review runs of the design review, section 8, on the schematic
       with an earlier sizing of the start-up (keeper 8 um, latch pull-up
       20 um, 100 fF arming capacitor and a level device in the sense);
       not repeated on the final sizing

.. image:: img/startup.png

7 Trim
======

Temperature is T = a + b x + c x^2 with x the code of the 2^16-cycle window
(1.31 ms). The two trim points, -40 C and 125 C, fix a and b. The curvature
is a constant over the span between the two trim codes, c = c0 / (x_low -
x_high)^2, so it does not depend on the part's frequency scale. c0 = -25.31
in calibration/curvature.json is fitted by ``make calibration`` on runs of
the macro with the extracted core at sf and fs, at 1.08, 1.20 and 1.32 V, by
minimising the worst trim error over those six runs (0.55 C on them). No
trim row runs at sf or fs. The trim bench forms each code with both floor
and ceiling of f times the window and keeps the worse error.

The law's form has changed twice. The constant curvature in ln(code) of the
previous reference was chosen after its second attempt had been seen at the
tested corners. The present form, in the code itself, was chosen for the
flatter current law of the degenerated reference on the sf and fs
calibration runs alone, where ln(code) left 8.77 C, and before any trim run
of that reference at a tested corner. Its first sizing was then changed after
its trim runs at the tested corners had shown a knee at the fast corner
(design notes, section 8.4), and c0 was fitted again on new calibration runs.

The trim figures cover the seven temperatures of the trim rows, -40, -20,
0, 27, 50, 85 and 125 C. Temperatures between them were not run in the
project; the fast corner's frequency falls steeply above 100 C (design
notes, section 8.4), so the error there can be larger than at the seven.

The curves below come from the trim bench of the sign-off run of commit
d153596 (extracted core). The frequencies at both speeds come from the ratio
bench of the same run.

.. image:: img/frequency.png

.. image:: img/trim_error.png

8 Model
=======

model/tf_sensor.va is an event-free Verilog-A model of the macro for OpenVAF,
with the macro's ports. An internal node integrates the frequency as phase,
and the output is

    out = vdd s (1 - tanh(20 cos(2 pi phase))) / 2

with s a smooth step of en, so out is low at zero phase and rises a quarter
cycle later. en low resets the phase within about 10 ns and holds out low.
range blends the slow terms in smoothly, and dV scales with vref. The
frequency is the period equation of section 1. Each term is tabulated at
-40, -20, 0, 27, 50, 85 and 125 C and interpolated linearly in temperature,
the currents in their logarithm.

The terms come from block runs at the corner's supply and process, in the
model bench (benches/model.py, ``make model``). Each is listed below.

.. list-table::
   :header-rows: 1

   * - Term
     - Block run
   * - Ic, Id
     - tf_core with vc held at 0.15 and 0.30 V, charging and then
       discharging, the comparator's bias diode as load; the harmonic mean
       of the two levels
   * - Switching charge
     - the same run: what the core delivers beyond its settled current in
       the first microsecond after chg switches at each threshold
   * - C
     - tf_cap with the top level's wiring on vc, charged and discharged at
       the core's currents between 0.15 and 0.30 V from a start at
       mid-swing, fast and slow
   * - dV
     - tf_div, vh - vl, enabled, vref 0.6 V through 100 ohm
   * - Comparator delays
     - tf_comp with its divider and the core's bias current, vc ramped at
       the slope of Ic and Id on each speed's C

The model's defaults are the typical corner's terms from the sign-off run
of commit dafbc8d, before the comparator and the slow bank changed. The
model bench compares the fast speed alone. With the defaults the slow speed
fails to track the transistors and runs fast, because their slow
capacitance (13.30 pF) predates the present 14.65 pF bank. The bench prints
the terms at -40 C and 125 C, listed below for that run.

.. list-table::
   :header-rows: 1

   * - Term
     - Typical, -40 C
     - Typical, 125 C
     - Slow, -40 C
     - Slow, 125 C
     - Fast, -40 C
     - Fast, 125 C
   * - Ic (uA)
     - 2.763
     - 1.162
     - 2.98
     - 1.603
     - 2.535
     - 0.7175
   * - Id (uA)
     - 2.649
     - 1.161
     - 2.821
     - 1.559
     - 2.461
     - 0.7509
   * - dV (mV)
     - 149.7
     - 149.7
     - 149.7
     - 149.6
     - 149.7
     - 149.6
   * - C fast (pF)
     - 3.341
     - 3.343
     - 3.670
     - 3.673
     - 3.011
     - 3.013
   * - C slow (pF)
     - 13.30
     - 13.31
     - 14.62
     - 14.63
     - 11.98
     - 11.99
   * - td_up fast (ns)
     - 33.7
     - 75.9
     - 30.5
     - 54.5
     - 37.9
     - 121.6
   * - td_dn fast (ns)
     - 12.1
     - 20.8
     - 14.4
     - 18.9
     - 11.3
     - 24.6
   * - td_up slow (ns)
     - 44.2
     - 110.1
     - 39.3
     - 78.0
     - 50.1
     - 178.3
   * - td_dn slow (ns)
     - 7.3
     - 7.6
     - 13.5
     - 6.3
     - 4.9
     - 9.4

The bench then runs the model and the whole macro on transistors (extracted
core) at the seven temperatures at fast speed. The worst difference is
0.86 % at typical (50 C), 0.73 % at slow (27 C) and 1.00 % at fast
(125 C), against the 3 % limit. The model's own frequency at 27 C is
1.901 MHz at typical (own row, 1.8 to 2.2 MHz), so that a fault in a block
moves a figure of the model as well.

9 Layout of the core
====================

layout/tf_core.py draws tf_core with the kit's PCells (``make layout``). Its
rows, each with dummies at both ends, are listed below.

.. list-table::
   :header-rows: 1

   * - Row
     - Placement
   * - PMOS mirror
     - mp1 mp2 mp3 mp4, mpb, mp4 mp3 mp2 mp1 (units of two 4.5 um fingers)
   * - Cascodes
     - mc1 mc2 mc4 mc3, mc3 mc4 mc2 mc1
   * - NMOS pair
     - M2, M1 upper half, M1 lower part, M1 upper half, M2
   * - MR and its copy
     - four xmrb units, three MR units, four xmrb units (one 5.5 um finger each)
   * - Sinks
     - ns nb ne ne nb ns (one 4 um finger each)
   * - Degeneration
     - four rppd strips of 120 um side by side, between two substrate ties

Every matched group shares its centroid, which tests/test_layout_centroid.py
checks on the GDS. The start-up latch nodes s and sb run with the vdd track
between them (0.84 fF of coupling in the extracted netlist, against 34.4 fF
before). Every port is labelled on metal in the top cell. The core is
17,976 um2. It passes DRC and LVS in its own configuration,
signoff/tf_core.toml, whose refloop row gives a loop gain of 0.536 at ff,
125 C on the extracted netlist (SIGNOFF PASS, same run). A patch that swaps
the drain nets of one mirror unit and the bias device fails lvs there.

``make kitrules`` measures two of the kit's rules on the drawn core: the
largest distance from any N+ area outside a well to a substrate tie is
10.47 um (LU.b, at most 20 um), and no wide line on Metal1 to Metal5 or
TopMetal2 has a neighbour closer than its wide-line space (25 wide shapes on
Metal1, none on the others).

.. image:: img/tf_core_layout.png

10 Design runs
==============

These runs are make targets outside CI. Sections 10.3 and 10.4 ran on the
extracted core of commit e46726b (circuits digest 6f5d1bb21251) and have not
been repeated on the present circuit; sections 10.1, 10.2 and 10.5 ran on
the present start-up, bias, comparator and bank (10.1 before the comparator
and bank changed, which its bench does not contain).

10.1 Start-up under mismatch
----------------------------

``make start-mismatch`` runs the refstart bench (a 5 us supply ramp with en
high, and a restart after power-down, on tf_core with its macro loads) on
mismatch samples at ss, 1.08 V, -40 C and 125 C, with seeds 1001 to 1500 at
each temperature, apart from the sign-off's own. A sample passes when both
cores reach 90 % of their own settled current within 10 us of the end of
the ramp and of the restart, with both latches flipped (design notes,
section 9.2). None of the 1000 samples failed (extracted core, circuits
digest c744f8ba7aca; the comparator and the slow bank changed after it, and
neither is in the bench). At -40 C the latch armed during every ramp, and
the current reached 90 % at most 2.03 us after the ramp and 3.32 us after
the restart. At 125 C the reference was up by the end of every ramp, having
left its zero state while the supply rose, and the latch armed in none; the
current reached 90 % at most 3.69 us after the restart. The previous
start-up took up to 3.94 and 0.62 us on the previous reference.

10.2 Trim at every supply
-------------------------

``make trim-supplies`` runs the trim bench at each process corner with its
passives at 1.08, 1.20 and 1.32 V, each case trimmed at its own supply. The
trim error in C is listed below (extracted core, circuits digest
66fbafc15e41, the present circuit). Every case is within the
specification's 3 C. The fast corner at 1.32 V, the sign-off's own case,
misses the 1.5 C of the stretch row by 0.011 C. The run of commit e46726b
gave 1.322 C at worst.

.. list-table::
   :header-rows: 1

   * - Process
     - Passives
     - 1.08 V
     - 1.20 V
     - 1.32 V
   * - tt
     - typ
     - 0.467
     - 0.490
     - 0.461
   * - ss
     - wcs
     - 0.721
     - 0.694
     - 0.912
   * - ff
     - bcs
     - 1.363
     - 1.454
     - 1.511

10.3 Trim under mismatch
------------------------

``make trim-mismatch`` runs the trim bench on 10 mismatch samples at tt,
1.20 V (seeds 1 to 10), each trimmed on its own. The worst error is 0.715 C
(seed 2), and the fast speed at 27 C spreads by 1.18 % (sigma over mean).
The samples are listed below.

.. list-table::
   :header-rows: 1

   * - Seed
     - Trim error (C)
     - Fast speed at 27 C (MHz)
   * - 1
     - 0.480
     - 1.8861
   * - 2
     - 0.715
     - 1.8322
   * - 3
     - 0.350
     - 1.8840
   * - 4
     - 0.439
     - 1.8749
   * - 5
     - 0.511
     - 1.9128
   * - 6
     - 0.481
     - 1.9078
   * - 7
     - 0.470
     - 1.8899
   * - 8
     - 0.417
     - 1.8742
   * - 9
     - 0.351
     - 1.8782
   * - 10
     - 0.379
     - 1.8713

10.4 Crossings
--------------

``make crossings`` runs each block's shortest bench (refloop, refstart, the
comparator, divider and capacitor benches, ratio, start and idd; the
recorded run also ran freq, whose figures ratio repeats) at five crossings
of the corner ranges: ss, 1.08 V, -40 C and ss, 1.32 V,
-40 C with wcs passives, ff, 1.08 V, 125 C with bcs passives, and the
passives against the transistors, ss, 1.08 V, -40 C with bcs passives and
ff, 1.32 V, 125 C with wcs passives. All 45 runs ran. One figure missed its
row on that reference: the speed ratio was 3.587 at ss, 1.08 V, -40 C with
bcs passives, under the specification's 3.6. The smaller bcs capacitor
shortens the period but not the comparator's fixed delay. The ratio at the
passive crossings is now a pair of rows of the project's own,
ratio_crossing_low and ratio_crossing_high, and lies between 3.925 and 4.075
on the present comparator and bank (section 4).
The other figures at the crossings are listed below.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Loop gain
     - Ratio
     - Fast speed (MHz)
     - Ramp start (us)
     - Worst settling (us)
     - Power-down (nA)
   * - ss, 1.08 V, -40 C, wcs
     - 0.123
     - 3.656
     - 2.344
     - 3.338
     - 3.338
     - --
   * - ss, 1.32 V, -40 C, wcs
     - 0.123
     - 3.643
     - 2.340
     - 0.818
     - 0.951
     - --
   * - ff, 1.08 V, 125 C, bcs
     - 0.537
     - 3.665
     - 0.7245
     - 1.649
     - 3.314
     - 102.3
   * - ss, 1.08 V, -40 C, bcs
     - 0.126
     - 3.587
     - 3.404
     - 4.853
     - 5.147
     - --
   * - ff, 1.32 V, 125 C, wcs
     - 0.540
     - 3.692
     - 0.4691
     - 3.694
     - 4.871
     - 111.6

The start and idd columns come from a second run of those two benches
alone, after they were changed (design notes, sections 9.3 and 9.4), on
the same circuits. The power-down current settles only when hot, so the
cold crossings give none.

10.5 Supply ramps
-----------------

``make ramps`` runs the core with its macro loads through supply ramps of
1 us to 10 ms with en high, at ss, 1.08 V, tt, 1.20 V, ff, 1.32 V and sf and
fs at 1.08 V, at -40, -20, 0, 27, 85 and 125 C, on the schematic core and on
the extracted core. Each run holds a second core on a steady supply, and
gives the time from the end of the ramp until the ramped core's current
stays within 10 % of the steady one's. The whole macro runs the 1, 5 and
50 us ramps and gives the end of its first full output period after the end
of the ramp, as the start bench does. The core also runs through a power
cycle at the cold end: a run, 1 ms at 0 V, then a ramp of 5 to 300 us. All
572 runs came within the goal of 20 us (circuits digest dfae6f8ea4ee). The
worst times were 2.05 us for the schematic core, 2.27 us for the extracted
core, 3.20 and 3.16 us for the whole macro (fs, 1.08 V, 125 C, 1 us ramp)
and 0.62 us after a power cycle. A time of 0.00 means that the current was
already within 10 % when the ramp ended.

The extracted core's times to within 10 %, in us, are listed below.

.. code-block:: none

   corner     temp_c  1 us  5 us  50 us  500 us  5000 us  10000 us
   ss 1.08 V  -40     2.26  1.63  0.00   0.00    0.00     0.00
   ss 1.08 V  -20     2.27  1.59  0.00   0.00    0.00     0.00
   ss 1.08 V  0       2.26  1.54  0.00   0.00    0.00     0.00
   ss 1.08 V  27      2.19  1.41  0.00   0.00    0.00     0.00
   ss 1.08 V  85      1.77  0.77  0.00   0.00    0.00     0.00
   ss 1.08 V  125     1.46  0.00  0.00   0.00    0.00     0.00
   tt 1.2 V   -40     1.41  0.42  0.00   0.00    0.00     0.00
   tt 1.2 V   -20     1.41  0.38  0.00   0.00    0.00     0.00
   tt 1.2 V   0       1.39  0.34  0.00   0.00    0.00     0.00
   tt 1.2 V   27      1.34  0.21  0.00   0.00    0.00     0.00
   tt 1.2 V   85      1.16  0.00  0.00   0.00    0.00     0.00
   tt 1.2 V   125     1.03  0.00  0.00   0.00    0.00     0.00
   ff 1.32 V  -40     0.88  0.00  0.00   0.00    0.00     0.00
   ff 1.32 V  -20     0.87  0.00  0.00   0.00    0.00     0.00
   ff 1.32 V  0       0.80  0.00  0.00   0.00    0.00     0.00
   ff 1.32 V  27      0.76  0.00  0.00   0.00    0.00     0.00
   ff 1.32 V  85      0.64  0.00  0.00   0.00    0.00     0.00
   ff 1.32 V  125     0.00  0.11  0.00   0.00    0.00     0.00
   sf 1.08 V  -40     1.80  0.94  0.00   0.00    0.00     0.00
   sf 1.08 V  -20     1.79  0.90  0.00   0.00    0.00     0.00
   sf 1.08 V  0       1.76  0.83  0.00   0.00    0.00     0.00
   sf 1.08 V  27      1.65  0.66  0.00   0.00    0.00     0.00
   sf 1.08 V  85      1.32  0.00  0.00   0.00    0.00     0.00
   sf 1.08 V  125     1.12  0.00  0.00   0.00    0.00     0.00
   fs 1.08 V  -40     1.68  0.77  0.00   0.00    0.00     0.00
   fs 1.08 V  -20     1.68  0.74  0.00   0.00    0.00     0.00
   fs 1.08 V  0       1.66  0.69  0.00   0.00    0.00     0.00
   fs 1.08 V  27      1.60  0.57  0.00   0.00    0.00     0.00
   fs 1.08 V  85      1.41  0.00  0.00   0.00    0.00     0.00
   fs 1.08 V  125     1.21  0.00  0.00   0.00    0.00     0.00

The whole macro's first full period on the extracted core, in us after the
end of the ramp, is listed below.

.. code-block:: none

   corner     temp_c  1 us  5 us  50 us
   ss 1.08 V  -40     2.85  2.21  0.46
   ss 1.08 V  -20     2.89  2.21  0.74
   ss 1.08 V  0       2.91  2.19  0.76
   ss 1.08 V  27      2.90  2.12  0.79
   ss 1.08 V  85      2.66  1.71  1.00
   ss 1.08 V  125     2.56  0.83  1.02
   tt 1.2 V   -40     1.98  0.99  0.57
   tt 1.2 V   -20     2.02  1.00  0.70
   tt 1.2 V   0       2.05  1.00  0.73
   tt 1.2 V   27      2.07  0.95  0.59
   tt 1.2 V   85      2.17  1.30  1.12
   tt 1.2 V   125     2.46  1.01  1.44
   ff 1.32 V  -40     1.44  0.52  0.76
   ff 1.32 V  -20     1.49  0.56  0.54
   ff 1.32 V  0       1.54  0.59  0.67
   ff 1.32 V  27      1.62  0.60  0.80
   ff 1.32 V  85      2.04  1.43  1.22
   ff 1.32 V  125     2.81  2.62  1.90
   sf 1.08 V  -40     2.31  1.45  0.74
   sf 1.08 V  -20     2.33  1.44  0.43
   sf 1.08 V  0       2.33  1.40  0.67
   sf 1.08 V  27      2.27  1.29  0.84
   sf 1.08 V  85      2.13  0.74  0.84
   sf 1.08 V  125     2.17  1.41  0.81
   fs 1.08 V  -40     2.31  1.42  0.83
   fs 1.08 V  -20     2.37  1.44  0.61
   fs 1.08 V  0       2.41  1.45  0.68
   fs 1.08 V  27      2.45  1.43  0.99
   fs 1.08 V  85      2.63  1.08  1.34
   fs 1.08 V  125     3.16  1.99  2.02

The power cycles on the extracted core, in us after the end of the ramp back,
are listed below.

.. code-block:: none

   corner     temp_c  5 us  30 us  100 us  300 us
   ss 1.08 V  -40     0.57  0.00   0.00    0.00
   ss 1.08 V  -20     0.62  0.00   0.00    0.00
   sf 1.08 V  -40     0.56  0.00   0.00    0.00
   sf 1.08 V  -20     0.56  0.00   0.00    0.00

The schematic core's tables are in build/design/ramps/table.txt after the
run; their worst values are given above.

11 Unmet items
==============

The items below are left open, and signoff/pending lists each of them with
its figure. The sign-off run and its stretch rows are given in section 4.

.. list-table::
   :header-rows: 1

   * - Item
     - State
   * - Planted start-up fault
     - the start-up at its earlier sizes, which flips on the actuator's own
       current, still starts the present reference after every ramp of
       start_slow_ramp, so the fault is not caught (design notes, section
       10.5)
   * - Saturation margins
     - the mirror devices mp1 to mp4 keep -19 to -14 mV at ff, 1.08 V,
       125 C with the fixed bias ratio; m1 keeps 8 mV and m1b, the sink ns
       and the diode-side cascode mc1 are below zero, against the 30 mV
       target; the sink and mc1 cannot reach it by sizing (design notes,
       sections 8.6 and 10.3)
   * - Matching
     - MR is 2.1 um2, short of the 5 um2 that the spread budget asked for
   * - Drawing
     - only tf_core is drawn; tf_div, tf_cap, tf_comp and the top level keep
       their estimated wire loads, and there is no layout or LVS of the whole
       macro or of the counter beyond the flow's own
