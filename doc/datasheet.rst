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

The figures below were simulated on the schematic by the sign-off run of
commit 2beb443 (``signoff run signoff/tempfreq.toml``). Each is the worst over
the row's corners and temperatures, the corners being tt at 1.20 V, ss at
1.08 V and ff at 1.32 V.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Condition
     - Value
     - Limit
   * - Output frequency, fast speed
     - tt, 27 C
     - 1.938 MHz
     - 1.8 to 2.2 MHz
   * - Output frequency, slow speed
     - tt, 27 C
     - 0.522 MHz
     - 0.45 to 0.55 MHz
   * - Output frequency, fast speed
     - three corners, -40 to 125 C
     - 0.513 to 3.70 MHz
     - 0.2 to 12 MHz
   * - Fast-to-slow ratio
     - three corners, seven temperatures
     - 3.662 to 3.751
     - 3.6 to 4.4
   * - Frequency shift, 1.08 to 1.32 V
     - three corners, 27 C
     - 0.81 %
     - at most 2 %
   * - First full period after enable, restart and supply ramp
     - three corners, -40 to 125 C
     - 1.69, 1.69 and 9.45 us
     - at most 20 us
   * - Start and restart under mismatch
     - ss, 1.08 V, -40 and 125 C, 100 samples each
     - all started
     - every sample
   * - Loop gain of the reference
     - three corners, -40 to 125 C
     - 0.553
     - at most 0.8
   * - Enabled supply current
     - tt, 27 C
     - 33.6 uA
     - at most 40 uA
   * - Power-down supply current
     - three corners, 125 C
     - 198 nA
     - at most 250 nA
   * - Error after two-point trim
     - three corners, seven temperatures
     - 1.43 C (tt), 6.33 C (ss), 9.67 C (ff)
     - at most 3 C, missed
   * - Frequency sigma under mismatch
     - tt, 27 C, 30 samples
     - 6.5 %
     - at most 1.5 % (stretch), missed

4 Operation
===========

4.1 Start-up and power-down
---------------------------

A half latch senses the gate of the NMOS pair. While the reference is off it
holds the actuator on, which pulls both the mirror gate and the cascode gate
toward mid-supply. Once the pair's gate rises, the sense device flips the
latch, the keeper turns off, and the start-up draws no current. Power-down
pulls the PMOS gates to vdd, the NMOS gates and vc to ground, opens every
long device that would hold vdd, and re-arms the latch, so every enable starts
from the same state. Capacitors on the latch arm it during a supply ramp with
en high.

4.2 Trim
--------

Temperature is T = a + b x + c x^2 with x = ln(code) of the 2^16-cycle window.
The two trim points fix a and b, and the curvature follows the trimmed slope,
c = c0 + c1 b, with c0 and c1 in calibration/curvature.json, fitted by
``make calibration`` on the sf and fs corners. The law holds within 1.4 C at
tt but not at ss and ff, where ln f bends at the cold and hot ends.

5 Curves
========

Both curves come from the trim bench of the same sign-off run.

.. image:: img/frequency.png

.. image:: img/trim_error.png

6 Open items
============

The Verilog-A model, the counter with its flow, the drawn core, three of the
four planted faults and the trim row are not done. signoff/pending lists each
with its reason.
