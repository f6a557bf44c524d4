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

The figures below come from `signoff run signoff/tempfreq.toml` on commit
2beb443, simulated on the schematic (no layout is drawn yet). Each is the
worst value over the corners and temperatures of its row.

| Row | Limit | Figure | Worst at | Status |
|---|---|---|---|---|
| freq_fast_typ | 1.8 to 2.2 MHz | 1.938 MHz | typical, 27 C | met |
| freq_slow_typ | 0.45 to 0.55 MHz | 0.5218 MHz | typical, 27 C | met |
| freq_range | 0.2 to 12 MHz | 0.513 to 3.70 MHz | fast, 125 C | met |
| ratio | 3.6 to 4.4 | 3.662 to 3.751 | fast, 125 C | met |
| supply_shift | at most 2 % | 0.81 % | slow, 27 C | met |
| start_enable | at most 20 us | 1.69 us | slow, 125 C | met |
| start_restart | at most 20 us | 1.69 us | slow, 125 C | met |
| start_ramp | at most 20 us | 9.45 us | slow, 125 C | met |
| start_mismatch | 1 in 100 samples | 1 in all 200 | slow, -40 and 125 C | met |
| ref_loop_gain | at most 0.8 | 0.553 | fast, 125 C | met |
| idd_on | at most 40 uA | 33.6 uA | typical, 27 C | met |
| idd_pd | at most 250 nA | 198 nA | fast, 125 C | met |
| trim_error | at most 3 C | 9.67 C (1.43 C at typical) | fast | missed, pending |
| trim_error_stretch | at most 1.5 C | 9.67 C | fast | stretch, missed |
| freq_sigma | at most 1.5 % | 6.5 % | typical, 30 samples | stretch, missed |
| model_error, code_error, counter and flow rows | | not built | | pending |

The planted fault (a start-up that pulls only the mirror gate) failed
start_restart as it must. The curves below are from the trim bench of the same
run, written by `scripts/plot-datasheet`.

![Output frequency](doc/img/frequency.png)
![Error after trim](doc/img/trim_error.png)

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
`scripts/plot-datasheet` also needs matplotlib. CI runs the unit tests and
the whole sign-off in about 17 minutes on 8 cores.
