cycle_core: reference current after a power cycle, against a steady core
.include circuits/tempfreq.spice

* Power cycle
* The supply runs for 25 us, falls to 0 V in 10 us, stays off for toff and
* ramps back in tramp. ramps.py sets tramp in the .param line below.
.param    tramp = 5u  twatch = 40u  toff = 1m  tback = {40u + toff}
.csparam  tramp = {tback + tramp}
.csparam  tstop = {tback + tramp + twatch}

* Cycled core, enable held high
vsupa   vdda    0       pwl(0 0 5u {vdd} 30u {vdd} 40u 0 {tback} 0 {tback + tramp} {vdd})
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

.save i(vama) i(vamb)

* Time to within 10 %
* t10 is the last time after the ramp at which the ramped core's current
* was more than 10 % away from the steady core's, less the ramp. It is 0
* when the current was already within 10 % at the end of the ramp, and the
* whole watch when it never got there.
.control
let step = tstop/4000
if step gt 0.5u
  let step = 0.5u
end
tran $&step $&tstop
let ia = i(vama)
let ib = i(vamb)
let out = (time ge tramp) * (abs(ia - ib) gt 0.1*abs(ib))
let t_last = vecmax(time*out)
let t10_us = 0
if t_last ge tramp
  let t10_us = (t_last - tramp)*1e6
end
let tread = tstop - 0.1u
meas tran i_steady find i(vamb) at=$&tread
let i_steady_ua = i_steady*1e6
echo "t10_us = $&t10_us"
echo "i_steady_ua = $&i_steady_ua"
.endc
.end
