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
minimum length, gives a current that falls about eight times from -40 C to
125 C. Copies of it charge and discharge a MIM capacitor between 0.15 V and
0.30 V, and a PMOS-input comparator switches the threshold and the current
direction. The output frequency is

    f = 1 / (C dV / Ic + C dV / Id + 2 td_up + 2 td_dn)

with C = 3.3 pF (fast speed) or 13.2 pF (slow speed) plus the wiring on vc,
dV = 0.15 V, and td the comparator delays, each counted twice because the ramp
overshoots the threshold and returns. Temperature is read off-chip from the
counter code of a 2^16-cycle window by a two-point trim at -40 C and 125 C.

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

3 Characteristics
=================

The figures below come from the sign-off run of commit 9201848 (``make
test``, which runs ``signoff run signoff/tempfreq.toml``). In every row the
core is the netlist extracted from its layout; the divider, capacitor and
comparator are schematics with estimated wire loads. Each figure is the worst
over the row's corners and temperatures, the corners being tt at 1.20 V, ss
at 1.08 V with wcs passives and ff at 1.32 V with bcs passives.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Condition
     - Value
     - Limit
   * - Output frequency, fast speed
     - tt, 27 C
     - 1.937 MHz
     - 1.8 to 2.2 MHz
   * - Output frequency, slow speed
     - tt, 27 C
     - 0.524 MHz
     - 0.45 to 0.55 MHz
   * - Output frequency, fast speed
     - three corners, -40, 27 and 125 C
     - 0.276 to 3.87 MHz
     - 0.2 to 12 MHz
   * - Fast-to-slow ratio
     - three corners, seven temperatures
     - 3.654 to 3.742
     - 3.6 to 4.4
   * - Frequency shift, 1.08 to 1.32 V
     - three corners, 27 C
     - 1.10 % (ss)
     - at most 2 %
   * - Frequency shift, 1.08 to 1.32 V
     - three corners, -40 and 125 C (own row)
     - 11.2 % at ss, -40 C; at most 1.82 % elsewhere
     - at most 2 %, missed
   * - First full period after enable, restart and supply ramp
     - three corners, -40, 27 and 125 C
     - 2.58, 2.58 and 9.15 us (ff, 125 C)
     - at most 20 us
   * - Start and restart under mismatch
     - ss, 1.08 V, -40 and 125 C, 100 samples each
     - all started
     - every sample
   * - Loop gain of the reference
     - three corners, -40, 27 and 125 C
     - 0.652 (ff, 125 C)
     - at most 0.8
   * - Enabled supply current
     - tt, 27 C
     - 29.1 uA
     - at most 40 uA
   * - Power-down supply current
     - three corners, 125 C
     - 123 nA (ff)
     - at most 250 nA
   * - Error after two-point trim
     - three corners, seven temperatures
     - 0.46 C (tt), 9.01 C (ss), 2.00 C (ff)
     - at most 3 C, missed at ss
   * - Frequency sigma under mismatch
     - tt, 27 C, 30 samples
     - 8.95 %
     - at most 1.5 % (stretch), missed

4 Operation
===========

4.1 Start-up and power-down
---------------------------

A half latch senses the gate of the NMOS pair. While the reference is off it
holds the actuator on, which pulls both the mirror gate and the cascode gate
toward mid-supply through long devices, each with a short device in series
that blocks its leakage once the reference runs. Once the pair's gate rises,
the sense device flips the latch, the keeper turns off, and the start-up
draws no current. Power-down pulls the PMOS gates to vdd, the NMOS gates and
vc to ground, opens every long device that would hold vdd, and re-arms the
latch, so every enable starts from the same state. Capacitors on the latch
arm it during a supply ramp with en high. With and without the start-up and
the clamps, the hot current differs by at most 0.28 % (``make refleak``,
schematic, ff at 1.08 V, 125 C).

4.2 Trim
--------

Temperature is T = a + b x + c x^2 with x = ln(code) of the 2^16-cycle window.
The two trim points, -40 C and 125 C, fix a and b. The curvature c is a
constant, c0 = -13.51 in calibration/curvature.json, fitted by ``make
calibration`` on runs of the macro with the extracted core at sf and fs, by
minimising the worst trim error over the runs at 1.20 and 1.32 V (0.78 C on
those runs). The runs at 1.08 V are recorded but left out of the fit, because
the reference leaves its regime there at -40 C. No trim row runs at sf or fs.

5 Layout of the core
====================

layout/tf_core.py draws tf_core with the kit's PCells (``make layout``). The
PMOS mirror, its cascodes, the copies and the bias device share one
common-centroid array with dummies at both ends; the NMOS pair is
common-centroid with the narrow lower part of M1 on its axis and dummies at
both ends; MR, the sinks, the steering and power-down switches, the start-up
and substrate and well ties fill the other rows. Every port is labelled on
metal in the top cell. The core is 11,959 um2. It passes DRC and LVS in its
own configuration, signoff/tf_core.toml, whose refloop row gives a loop gain
of 0.652 at ff, 125 C on the extracted netlist (SIGNOFF PASS, same run). A
patch that swaps one finger of the mirror between two devices fails lvs
there.

``make kitrules`` measures two of the kit's rules on the drawn core: the
largest distance from any N+ area outside a well to a substrate tie is
10.4 um (LU.b, at most 20 um), and no wide line on Metal1 to Metal5 or
TopMetal2 has a neighbour closer than its wide-line space (23 wide shapes on
Metal1, none on the others).

.. image:: img/tf_core_layout.png

6 Design runs
=============

These runs are make targets outside CI, run once on the extracted core of
commit a00cdd7 (netlist digest d13d41d1c1c6 of circuits/). Their tables are
written to build/design/.

6.1 Corner crossings
--------------------

``make crossings`` runs each block's shortest bench at the crossings of the
corner ranges: ss at 1.08 and 1.32 V at -40 C, ff at 1.08 V at 125 C, and
passives against transistors (ss with bcs passives at 1.08 V, -40 C; ff with
wcs passives at 1.32 V, 125 C). All 45 runs gave their figures and no limit
was missed. The figures nearest their limits:

.. list-table::
   :header-rows: 1

   * - Figure
     - Crossing
     - Value
     - Limit
   * - Fast-to-slow ratio
     - ss, 1.08 V, -40 C, bcs passives
     - 3.622
     - 3.6 to 4.4
   * - Output frequency, fast speed
     - ff, 1.32 V, 125 C, wcs passives
     - 0.229 MHz
     - at least 0.2 MHz
   * - Loop gain of the reference
     - ff, 1.08 V, 125 C
     - 0.654
     - at most 0.8
   * - First full period after a supply ramp
     - ff, 1.32 V, 125 C, wcs passives
     - 11.0 us
     - at most 20 us
   * - Power-down supply current
     - ff, 1.32 V, 125 C, wcs passives
     - 123 nA
     - at most 250 nA
   * - Start and restart of the reference
     - all five
     - started
     - every run

The enabled supply current, whose limit the specification states at the
typical corner only, is 48.6 uA at ss, 1.08 V, -40 C and 62.4 uA at ss,
1.32 V, -40 C, where the reference current is highest. The comparator's
delay at the slow ramp comes out slightly negative on the falling edge at
ff, 125 C (-5.5 to -5.8 ns), the equivalent of an offset of about 0.1 mV at
that slope; it has no row.

6.2 Trim error at each supply
-----------------------------

``make trim-supplies`` runs the trim bench at each process corner (with its
passives) at 1.08, 1.20 and 1.32 V, each trimmed at the same supply, with the
constant curvature of section 4.2.

.. list-table:: Error after two-point trim (C)
   :header-rows: 1

   * - Corner
     - 1.08 V
     - 1.20 V
     - 1.32 V
   * - tt, typ passives
     - 1.32
     - 0.46
     - 0.67
   * - ss, wcs passives
     - 9.01
     - 1.90
     - 0.97
   * - ff, bcs passives
     - 1.88
     - 1.98
     - 2.00

Only ss at 1.08 V misses the 3 C limit; the 1.5 C stretch is missed at ss,
1.08 and 1.20 V and at ff at every supply. The miss at ss, 1.08 V is the
headroom of section 8.

6.3 Trim error under mismatch
-----------------------------

``make trim-mismatch`` runs the trim bench on 10 mismatch samples (fixed
seeds 1 to 10) at tt, 1.20 V, typical passives, each trimmed on its own
with the same constant curvature. The worst error is 0.68 C (seed 9), and
every sample meets both the 3 C limit and the 1.5 C stretch. The fast speed
at 27 C ranges from 1.66 to 2.06 MHz over the 10 samples (sigma over mean
7.1 %); the two-point trim removes that spread.

7 Curves
========

Both curves come from the trim bench of the sign-off run of commit 9201848,
with the core extracted.

.. image:: img/frequency.png

.. image:: img/trim_error.png

8 Open items
============

The trim row is missed at ss (9.01 C), because the M2-side mirror pair leaves
saturation at 1.08 V and -40 C, which the own row supply_shift_extremes
shows as an 11.2 % shift of the frequency there. Both have three recorded
attempts in the design notes. The Verilog-A model, the counter with its flow
and the chip bench, and two of the four planted faults are not built yet.
signoff/pending lists each with its reason and best figure.
