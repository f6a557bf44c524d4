slowramp: reference current 20 us after a 1 ms supply ramp
.include circuits/tempfreq.spice

* Events and loads
* Core a's supply ramps from 0 to vdd in tramp with en high through the
* ramp. Core b runs from a steady supply and is enabled at the start, so it
* has long settled when the ramp ends and gives the current that core a must
* reach. Both carry the macro's loads as in refstart: the timing capacitor on
* vc and the comparator's bias diode on ibias.
.param    tramp = 1m  tread = 20u
.csparam  tramp = {tramp}
.csparam  tread = {tramp + tread}
.csparam  tstop = {tramp + tread + 1u}

* Ramped core, enable held high
vsupa   vdda    0       pwl(0 0 {tramp} {vdd})
xena    ena     0       vdda   0  sg13g2_inv_1
xchga   chga    vdda    vdda   0  sg13g2_inv_1
xchgba  chgba   chga    vdda   0  sg13g2_inv_1
xcorea  vdda 0 ena chga chgba vca iba   tf_core
xcapa   vca 0 0                         tf_cap
xloada  iba iba vddia vddia  sg13_lv_pmos w=4u l=1u ng=2
vama    vdda    vddia   0

* Steady core
vsupb   vddb    0       {vdd}
xenb    enb     0       vddb   0  sg13g2_inv_1
xchgb   chgb    vddb    vddb   0  sg13g2_inv_1
xchgbb  chgbb   chgb    vddb   0  sg13g2_inv_1
xcoreb  vddb 0 enb chgb chgbb vcb ibb   tf_core
xcapb   vcb 0 0                         tf_cap
xloadb  ibb ibb vddib vddib  sg13_lv_pmos w=4u l=1u ng=2
vamb    vddb    vddib   0

.save i(vama) i(vamb) v(vdda)

* A 0.5 us step cap keeps the ramp's inverters out of timestep trouble at
* the slow ramps, where a 1 us cap stalled the step control on en.
.control
tran 0.5u $&tstop
meas tran i_ramp   find i(vama) at=$&tread
meas tran i_steady find i(vamb) at=$&tread

* Error against the steady core
* A steady core under 100 nA is not running, and then nothing is judged:
* the error is set to 100 %.
let err_pct = 100
if i_steady ge 100n
  let err_pct = 100*abs(i_ramp - i_steady)/i_steady
end
let i_ramp_ua   = i_ramp*1e6
let i_steady_ua = i_steady*1e6
echo "err_pct = $&err_pct"
echo "i_ramp_ua = $&i_ramp_ua"
echo "i_steady_ua = $&i_steady_ua"
.endc
.end
