* ----------------------------------------------------------------------------
* late_start_top.spice    stand-in top level that first runs after a restart
* ----------------------------------------------------------------------------
* The output stays low through the first enable and only runs once the macro
* has been enabled, powered down and enabled again. A supply ramp with the
* enable held high never starts it. Only the start bench test uses this file.
.subckt tempfreq vdd vss vref en range out

* Enable seen, then power-down seen
bseen   vss     seen    i = (v(en, vss) > 0.5*v(vdd, vss) && v(seen, vss) < 1) ? 1u : 0
cseen   seen    vss     1p
rseen   seen    vss     1g
barm    vss     armed   i = (v(en, vss) < 0.5*v(vdd, vss) && v(seen, vss) > 0.5 && v(armed, vss) < 1) ? 1u : 0
carm    armed   vss     1p
rarm    armed   vss     1g

* Output near 2 MHz once armed and enabled
vclock  clock   vss     pulse(0 {vdd} 0 10n 10n 240n 500n)
bout    out     vss     v = (v(en, vss) > 0.5*v(vdd, vss) && v(armed, vss) > 0.5) ? v(clock, vss) : 0

* Latch nets that the bench probes, named as in the extracted core, s at 3/4
* and sb at 1/4 of the supply
xcore   vdd vss     late_core
.ends tempfreq

.subckt late_core vdd vss
rs1     vdd         xstart_s    10k
rs2     xstart_s    vss         30k
rsb1    vdd         xstart_sb   30k
rsb2    xstart_sb   vss         10k
.ends late_core
