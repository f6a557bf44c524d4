# tempfreq-monitor

tempfreq-monitor is a frequency-output on-die temperature sensor hard macro in
IHP SG13G2 for the laser-driver and TIA monitors of an optical-link
transceiver. A self-biased beta-multiplier reference, whose resistor is a
diode-connected NMOS, gives a current that falls with temperature, about 2.4
times from -40 C to 125 C. An rppd string under the pair's input device
limits the current at the cold end, so the reference fits 1.08 V there.
Copies of that current charge and discharge a MIM capacitor between 0.15 V and
0.30 V, and a PMOS-input comparator switches the threshold and the current, so
the output is a square wave near 2 MHz (fast speed) or 0.5 MHz (slow speed) at
27 C. A SystemVerilog counter turns the frequency into a code over a window
of 2^10 to 2^19 cycles of a 50 MHz clock, and temperature is recovered
off-chip by a two-point trim. An event-free Verilog-A model, whose terms come
from block runs, stands in for the macro in long logic simulations. A
restartable static start-up, which senses a copy of the reference current
and flips only once the loop carries its own current, brings the reference
up at every enable, after every power-down and after supply ramps of 1 us to
10 ms, and draws only leakage once the reference runs.

```
    vref ──> [ tf_div ] ──vh,vl──> [ tf_comp ] ──> out
                                     ^   │ chg,chgb
                         ibias ──────┘   v
    en ───> [ tf_core = tf_ref + tf_startup ] ──vc──> [ tf_cap ] <── range
    out ──> [ tf_counter ] ──> code, valid         clk, rst_n, run, en, win
```

## 1 Blocks

The analog blocks are hand-written SPICE on sg13_lv devices, one block a
file. The core is also drawn, by a short klayout.db script, and every row of
the macro simulates its extracted netlist.

| Block | File | Function |
|---|---|---|
| tf_core | circuits/tf_core.spice, layout/tf_core.py | tf_ref and tf_startup, drawn with common-centroid mirror, pair, MR and sinks, dummies and ties |
| tf_ref | circuits/tf_ref.spice | beta multiplier with an rppd string under M1, cascoded PMOS mirrors, charge source, discharge sink, comparator bias, power-down clamps |
| tf_startup | circuits/tf_startup.spice | restartable static start-up (half latch sensing a copy of the sink diode's current, flipping only once the loop carries more than the actuator forces) |
| tf_div | circuits/tf_div.spice | rppd ladder, vh = 0.30 V and vl = 0.15 V from vref, ground switch |
| tf_cap | circuits/tf_cap.spice | cap_cmim units, 4 fixed and 13.63 behind the range switch |
| tf_comp | circuits/tf_comp.spice | PMOS-input two-stage comparator with a regenerating feedback capacitor, threshold switch, output buffer |
| tempfreq | circuits/tempfreq.spice | top level, instances and estimated wiring |
| tf_counter | rtl/tf_counter.sv, flow/ | edge counter over a pin-selected window, through the kit's OpenROAD flow |
| tf_sensor | model/tf_sensor.va | event-free model of the macro for OpenVAF, terms from the model bench |

## 2 Results

The figures below come from a clean-clone run of `.ci/run` on commit
d153596, which runs `make test`: `signoff run signoff/tf_core.toml` (the
drawn core) and `signoff run signoff/tempfreq.toml` (the macro). In every row
of the macro tf_core is the netlist extracted from its layout, and tf_div,
tf_cap and tf_comp are schematics with estimated wire loads. The sign-off's
own tables call such a mix "schematic", because not every cell is extracted.
The counter rows run the RTL in Icarus and the flow. Each figure is the worst
value over the corners and temperatures of its row; the corners are tt at
1.20 V, ss at 1.08 V with wcs passives and ff at 1.32 V with bcs passives.

| Row | Limit | Figure | Worst at | Status |
|---|---|---|---|---|
| freq_fast_typ | 1.8 to 2.2 MHz | 1.930 MHz | typical, 27 C | met |
| freq_slow_typ | 0.45 to 0.55 MHz | 0.483 MHz | typical, 27 C | met |
| freq_range | 0.2 to 12 MHz | 0.733 to 2.47 MHz | fast, 125 C | met |
| ratio | 3.6 to 4.4 | 3.949 to 4.034 | fast, -40 C | met |
| ratio_crossing_low and _high (own rows) | 3.6 to 4.4 | 3.925 to 4.075 | sf, 1.32 V, -40 C, bcs | met |
| supply_shift | at most 2 % | 0.99 % | fast, 27 C | met |
| supply_shift_extremes (own row) | at most 2 % | 0.91 % | fast, -40 C | met |
| start_enable | at most 20 us | 3.91 us | slow, 125 C | met |
| start_restart | at most 20 us | 3.79 us | slow, 125 C | met |
| start_ramp | at most 20 us | 2.62 us | fast, 125 C | met |
| start_settle (own row) | at most 20 us | 4.66 us | slow, 125 C | met |
| start_slow_ramp (own row) | at most 10 % | 0.0001 % | fast, 27 C | met |
| start_mismatch | none of 100 samples fails to start or restart | none of 200 | slow, -40 and 125 C | met |
| ref_loop_gain | at most 0.8 | 0.534 | fast, 125 C | met |
| idd_on | at most 40 uA | 26.7 uA | typical, 27 C | met |
| idd_on_temp (own row) | at most 40 uA | 33.5 uA | typical, -40 C | met |
| idd_pd | at most 250 nA | 155 nA | fast, 125 C | met |
| trim_error | at most 3 C | 1.51 C (0.72 C slow, 0.49 C typical) | fast | met |
| trim_error_stretch | at most 1.5 C | 1.51 C | fast | stretch, missed |
| freq_sigma | at most 1.5 % | 1.58 % | typical, 30 samples | stretch, missed |
| model_error | at most 3 % | 1.16 % | typical | met |
| model_freq_typ (own row) | 1.8 to 2.2 MHz | 1.949 MHz | typical, 27 C | met |
| code_error | at most 1 count | 0 counts | all three corners | met |
| counter_bench | 0 failures | 0 | nine cases | met |
| counter_reset | 0 unknown outputs | 0 | 4,160 cycles | met |
| flow_violations | 0 | 0 | after detailed routing | met |
| flow_setup_slack | at least 0 ns | 8.75 ns | slow and fast, 5 % derate | met |
| flow_hold_slack | at least 0 ns | 0.110 ns | slow and fast, 5 % derate | met |

The drawn core (signoff/tf_core.toml) signs off with SIGNOFF PASS: it
passes DRC and LVS, its extracted loop gain is 0.534 at fast, 125 C, its
area is 19,560 um2, and the planted layout fault (the drain nets of a mirror
unit and the bias device swapped) fails lvs. The macro ends SIGNOFF OPEN:
every row is met, and four of its five planted faults fail as they must (a
start-up that pulls only the mirror gate fails start_restart, a divider tap
moved by one unit fails freq_fast_typ and the model's own row, and a counter
that counts both edges fails counter_bench). The fifth, a start-up at its
earlier sizes that flips on the actuator's own current, is not caught by
start_slow_ramp and is listed in signoff/pending: with the present bias the
reference no longer holds its zero state through a slow ramp except at the
cold end, where the latch arms anyway (design notes, section 10.5). The two
stretch rows are missed by 0.01 C and 0.08 %.

A first full period counts only when both its phases are at least half of
the settled ones, so a runt after a start is never taken for a period. The
design runs outside CI (datasheet, section 10) give none of 1,000 mismatch
samples failing to start or restart, and every one of 572 supply-ramp and
power-cycle runs (ramps of 1 us to 10 ms, -40 to 125 C, five corners,
schematic and extracted) back within 3.2 us of the end of the ramp. The
design targets not reached are listed in signoff/pending, which the sign-off
does not judge. The curves below are from the ratio, trim and start benches
of the same run, written by `scripts/plot-datasheet`; the layout plot is
written by `scripts/plot-layout`. doc/datasheet.rst holds the figures at
each corner.

![Output frequency](doc/img/frequency.png)
![Error after trim](doc/img/trim_error.png)
![First periods after enable, restart and supply ramp](doc/img/startup.png)
![Drawn core](doc/img/tf_core_layout.png)

## 3 Use

The project needs the sign-off command `signoff`, which is installed on the
development machines. Its last line is the verdict, and only SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed is listed in
signoff/pending.

The main job, the frequency bench at the typical corner:

    make sim

The tests (unit tests of the measurement code, the layout of the core, the
kit-rule script, then the whole sign-off of signoff/tf_core.toml and
signoff/tempfreq.toml):

    make test

`make layout` writes build/gds/tf_core.gds and `make extract` its extracted
netlist, build/extracted/tf_core.spice. Single benches of the sign-off run at
the typical corner with `make model` (the model against the transistors) and
`make chip` (the macro with the counter through d_cosim); `make counter`,
`make reset` and `make flow` run the counter's benches and its OpenROAD flow
by themselves. Design benches run outside the sign-off with `make refdc`,
`make refbreak`, `make refleak`, `make pdleak`, `make refloop`, `make comp`,
`make div`, `make cap`, `make startcur` and `make calibration`; the
recorded sweeps `make crossings`, `make ramps`, `make trim-supplies`, `make
trim-mismatch` and `make start-mismatch` run the extracted core (`make
ramps` the schematic core as well), and their results are in the
datasheet, section 10 (Design runs).

Python 3.11 with numpy, scipy and pytest runs the measurement code, the
klayout Python module draws the core and measures its rules, Magic and Netgen
(called by the sign-off) extract and compare it, ngspice 45 runs the benches,
OpenVAF compiles the model, Icarus Verilog runs the counter (alone and
through d_cosim), the stock OpenROAD flow in `$FLOW_HOME` places and routes
it, and the models are the ones in `$PDK_ROOT/ihp-sg13g2`.
`scripts/plot-datasheet` also needs matplotlib. CI installs what it needs,
runs `make sim` in a fresh clone of its own, then runs the unit tests, draws
the core and signs off both configurations, and prints the CPU and wall time
of `make test` last. On the clean clone of commit d153596, with an empty
HOME on 8 cores and nothing else running, `make test` took 5,741 s of CPU
(user and system) and 15 min 2 s of wall time, and the whole `.ci/run`
15 min 4 s, against a budget of 7,500 s and 20 minutes; `make sim` on its
fresh clone printed 1.9301 and 0.48312 MHz. A second clean-clone run, on
commit a3bebbc after comments and fault patches had changed, gave the same
verdicts and figures; with a design run of four ngspice processes beside it,
`make test` took 6,055 s of CPU and 19 min 2 s. Later additions must fit
within the same budget. A clean-clone run of commit e46726b, with the benches as they were,
took 231 min of user CPU (design review, section 7); each bench now
simulates only what its rows read and stops once its figure is known
(design notes, section 9).
