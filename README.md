# tempfreq-monitor

tempfreq-monitor is a frequency-output on-die temperature sensor hard macro in
IHP SG13G2 for the laser-driver and TIA monitors of an optical-link
transceiver. A self-biased beta-multiplier reference, whose resistor is a
diode-connected NMOS, gives a current that falls steeply with temperature.
Copies of that current charge and discharge a MIM capacitor between 0.15 V and
0.30 V, and a PMOS-input comparator switches the threshold and the current, so
the output is a square wave near 2 MHz (fast speed) or 0.5 MHz (slow speed) at
27 C. A counter turns the frequency into a code, and temperature is recovered
off-chip by a two-point trim. A restartable static start-up brings the
reference up at every enable, after every power-down and after a supply ramp,
and draws nothing once the reference runs.

```
    vref ──> [ tf_div ] ──vh,vl──> [ tf_comp ] ──> out
                                     ^   │ chg,chgb
                         ibias ──────┘   v
    en ───> [ tf_core = tf_ref + tf_startup ] ──vc──> [ tf_cap ] <── range
```

## 1 Blocks

The blocks are hand-written SPICE on sg13_lv devices, one block a file.

| Block | File | Function |
|---|---|---|
| tf_core | circuits/tf_core.spice | tf_ref and tf_startup, the core that will be drawn |
| tf_ref | circuits/tf_ref.spice | beta multiplier, cascoded PMOS mirrors, charge source, discharge sink, comparator bias, power-down clamps |
| tf_startup | circuits/tf_startup.spice | restartable static start-up (half latch sensing c) |
| tf_div | circuits/tf_div.spice | rppd ladder, vh = 0.30 V and vl = 0.15 V from vref, ground switch |
| tf_cap | circuits/tf_cap.spice | 16 cap_cmim units, 12 behind the range switch |
| tf_comp | circuits/tf_comp.spice | PMOS-input two-stage comparator, threshold switch, output buffer |
| tempfreq | circuits/tempfreq.spice | top level, instances and estimated wiring |

## 2 Results

RESULTS_TABLE

## 3 Use

The project needs the sign-off command `signoff`, which is installed on the
development machines. Its last line is the verdict, and only SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed is listed in
signoff/pending.

The main job, the frequency bench at the typical corner:

    make sim

The tests (unit tests of the measurement code, then the whole sign-off):

    make test

Design benches run outside the sign-off with `make refdc`, `make refbreak`,
`make refloop`, `make comp`, `make div`, `make cap` and `make calibration`.

Python 3.11 with numpy, scipy and pytest runs the measurement code, ngspice 45
runs the benches, and the models are the ones in `$PDK_ROOT/ihp-sg13g2`.
