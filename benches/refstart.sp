refstart: reference start and restart under mismatch
.include circuits/tempfreq.spice
.csparam vhalf = {vdd/2}
.csparam vsup = {vdd}

* The core is loaded as in the macro: the timing capacitor on vc, and the
* comparator's bias input (its diode-connected PMOS) on ibias. The output
* is steered into the sink, so vc rests at ground.

* Ramp start, enable held high
vsupa   vdda    0       pwl(0 0 5u {vdd})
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
venb    enbin   0       pwl(0 {vdd} 1u {vdd} 1.001u 0 15u 0 15.001u {vdd} 25u {vdd} 25.001u 0)
xenb    enb     enbin   vbench 0  sg13g2_inv_1
xchgb   chgb    vbench  vbench 0  sg13g2_inv_1
xchgbb  chgbb   chgb    vbench 0  sg13g2_inv_1
xcoreb  vddb 0 enb chgb chgbb vcb ibb   tf_core
xcapb   vcb 0 0                         tf_cap
xloadb  ibb ibb vddib vddib  sg13_lv_pmos w=4u l=1u ng=2
vamb    vddb    vddib   0

.save i(vama) i(vamb) v(xcorea.xstart.s) v(xcorea.xstart.sb) v(xcoreb.xstart.s) v(xcoreb.xstart.sb) v(enb)

* ok is 1 only when both cores run with the latch flipped and the keeper off
.control
tran 20n 40u
meas tran iref_a find i(vama) at=14u
meas tran iref_b find i(vamb) at=39u
meas tran s_a  find v(xcorea.xstart.s)  at=14u
meas tran sb_a find v(xcorea.xstart.sb) at=14u
meas tran s_b  find v(xcoreb.xstart.s)  at=39u
meas tran sb_b find v(xcoreb.xstart.sb) at=39u
let iref_ua = iref_b*1e6
let ok = 1
if iref_a < 100n
  let ok = 0
end
if iref_b < 100n
  let ok = 0
end
if s_a > 0.1*vsup
  let ok = 0
end
if s_b > 0.1*vsup
  let ok = 0
end
if sb_a < 0.9*vsup
  let ok = 0
end
if sb_b < 0.9*vsup
  let ok = 0
end
echo "ok = $&ok"
echo "iref_ua = $&iref_ua"

* Latch of the ramp core at the end of the ramp
meas tran s_ramp find v(xcorea.xstart.s) at=5u
echo "s_ramp_v = $&s_ramp"
.endc
.end
