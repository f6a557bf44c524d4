refstart: reference start and restart under mismatch
.include circuits/tempfreq.spice

* Events and bound
* Core a's supply ramp ends at tramp. Core b is enabled at 1 us, powered down
* at tdown and restarted at trestart. Each core's current must reach 90 % of
* its settled value within tbound of its event. The first full output period
* must end within 20 us of the event, and once the reference has settled the
* output still needs the first charge of vc to 0.30 V and one period, about
* 3 us at the slowest fast-speed period of the rows (1.4 us at ff, 125 C). A
* 10 us bound leaves the rest for the last tenth of the current and the
* comparator. The settled value is the mean over the last tsettle of the run
* and must be flat within flat_max.
.param    tramp = 5u  tdown = 15u  trestart = 25u  tbound = 10u  tsettle = 2u
.csparam  vsup     = {vdd}
.csparam  tramp    = {tramp}
.csparam  tdown    = {tdown}
.csparam  trestart = {trestart}
.csparam  tbound   = {tbound}
.csparam  tsettle  = {tsettle}
.csparam  tstop    = {trestart + tbound + tsettle}
.csparam  flat_max = 0.01

* The core is loaded as in the macro: the timing capacitor on vc, and the
* comparator's bias input (its diode-connected PMOS) on ibias. The output
* is steered into the sink, so vc rests at ground.

* Ramp start, enable held high
vsupa   vdda    0       pwl(0 0 {tramp} {vdd})
xena    ena     0       vdda   0  sg13g2_inv_1
xchga   chga    vdda    vdda   0  sg13g2_inv_1
xchgba  chgba   chga    vdda   0  sg13g2_inv_1
xcorea  vdda 0 ena chga chgba vca iba   tf_core
xcapa   vca 0 0                         tf_cap
xloada  iba iba vddia vddia  sg13_lv_pmos w=4u l=1u ng=2
vama    vdda    vddia   0

* Restart after power-down
vbench  vbench  0       {vdd}
vsupb   vddb    0       {vdd}
venb    enbin   0       pwl(0 {vdd} 1u {vdd} 1.001u 0 {tdown} 0 {tdown + 1n} {vdd} {trestart} {vdd} {trestart + 1n} 0)
xenb    enb     enbin   vbench 0  sg13g2_inv_1
xchgb   chgb    vbench  vbench 0  sg13g2_inv_1
xchgbb  chgbb   chgb    vbench 0  sg13g2_inv_1
xcoreb  vddb 0 enb chgb chgbb vcb ibb   tf_core
xcapb   vcb 0 0                         tf_cap
xloadb  ibb ibb vddib vddib  sg13_lv_pmos w=4u l=1u ng=2
vamb    vddb    vddib   0

.save i(vama) i(vamb) v(xcorea.xstart.s) v(xcorea.xstart.sb) v(xcoreb.xstart.s) v(xcoreb.xstart.sb) v(enb)

* The 200 ns step cap holds because the currents sit still between the
* events, where the step control shortens the steps anyway. Against 20 ns it
* moved the times to 90 % by under 5 ns.
.control
tran 200n $&tstop
let tfrom = tstop - tsettle

* Settled currents
meas tran ia_set avg i(vama) from=$&tfrom to=$&tstop
meas tran ia_pp  pp  i(vama) from=$&tfrom to=$&tstop
meas tran ib_set avg i(vamb) from=$&tfrom to=$&tstop
meas tran ib_pp  pp  i(vamb) from=$&tfrom to=$&tstop
meas tran ib_run find i(vamb) at=$&tdown
let flat_a = ia_pp/ia_set
let flat_b = ib_pp/ib_set

* Time to 90 %
* t90 is where the current last rose through 90 % of its settled value after
* the event, interpolated between the last sample below and the next one. It
* is 0 when the current stayed above from the event on, and the time to the
* end of the run when it never got there.
let ia = i(vama)
let low_a = (time ge tramp) * (ia lt 0.9*ia_set)
let t1_a = vecmax(time*low_a)
let t2_a = vecmin(time + tstop*(time le t1_a))
let t90_a = 0
if t1_a ge tstop
  let t90_a = tstop - tramp
end
if t1_a ge tramp
  if t1_a lt tstop
    let i1_a = mean(ia*(time eq t1_a))*length(time)
    let i2_a = mean(ia*(time eq t2_a))*length(time)
    let t90_a = t1_a + (0.9*ia_set - i1_a)*(t2_a - t1_a)/(i2_a - i1_a) - tramp
  end
end

let ib = i(vamb)
let low_b = (time ge trestart) * (ib lt 0.9*ib_set)
let t1_b = vecmax(time*low_b)
let t2_b = vecmin(time + tstop*(time le t1_b))
let t90_b = 0
if t1_b ge tstop
  let t90_b = tstop - trestart
end
if t1_b ge trestart
  if t1_b lt tstop
    let i1_b = mean(ib*(time eq t1_b))*length(time)
    let i2_b = mean(ib*(time eq t2_b))*length(time)
    let t90_b = t1_b + (0.9*ib_set - i1_b)*(t2_b - t1_b)/(i2_b - i1_b) - trestart
  end
end

* Latch flipped and keeper off while the current is settled
meas tran s_a  max v(xcorea.xstart.s)  from=$&tfrom to=$&tstop
meas tran sb_a min v(xcorea.xstart.sb) from=$&tfrom to=$&tstop
meas tran s_b  max v(xcoreb.xstart.s)  from=$&tfrom to=$&tstop
meas tran sb_b min v(xcoreb.xstart.sb) from=$&tfrom to=$&tstop

* Verdict
* Core b must also run before its power-down, so that its restart starts from
* a core that ran. The 100 nA floor keeps a core stuck in its zero state from
* counting as settled. ok stays 0 when any figure is missing.
let ok = 0
let times_ok = (t90_a le tbound) * (t90_b le tbound)
let currents_ok = (flat_a le flat_max) * (flat_b le flat_max) * (ia_set ge 100n) * (ib_set ge 100n) * (ib_run ge 0.9*ib_set)
let latches_ok = (s_a le 0.1*vsup) * (s_b le 0.1*vsup) * (sb_a ge 0.9*vsup) * (sb_b ge 0.9*vsup)
if times_ok * currents_ok * latches_ok
  let ok = 1
end

* Latch during the ramp
* armed is 1 when s rose above half of the final supply before the ramp
* ended, so the actuator acted. When hot, leakage holds s low and the
* reference leaves its zero state without it.
meas tran s_ramp find v(xcorea.xstart.s) at=$&tramp
meas tran s_peak max  v(xcorea.xstart.s) from=0 to=$&tramp
let armed = 0
if s_peak gt 0.5*vsup
  let armed = 1
end

let t90_ramp_us    = t90_a*1e6
let t90_restart_us = t90_b*1e6
let i_ramp_ua      = ia_set*1e6
let i_restart_ua   = ib_set*1e6
let flat_ramp_pct    = flat_a*100
let flat_restart_pct = flat_b*100
echo "ok = $&ok"
echo "t90_ramp_us = $&t90_ramp_us"
echo "t90_restart_us = $&t90_restart_us"
echo "i_ramp_ua = $&i_ramp_ua"
echo "i_restart_ua = $&i_restart_ua"
echo "flat_ramp_pct = $&flat_ramp_pct"
echo "flat_restart_pct = $&flat_restart_pct"
echo "armed = $&armed"
echo "s_ramp_v = $&s_ramp"
.endc
.end
