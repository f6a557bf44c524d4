supply: frequency shift across the supply range
.include circuits/tempfreq.spice

* Bench logic at each instance's own supply
vlo     vddlo   0       1.08
vmid    vddmid  0       1.20
vhi     vddhi   0       1.32

vrefsrc vrefs   0       {vref}
rreflo  vrefs   vreflo  100
rrefmid vrefs   vrefmid 100
rrefhi  vrefs   vrefhi  100

* Enable through kit inverters, speed held fast
venlo   enloin  0       pwl(0 1.08 0.5u 1.08 0.501u 0)
venmid  enmidin 0       pwl(0 1.20 0.5u 1.20 0.501u 0)
venhi   enhiin  0       pwl(0 1.32 0.5u 1.32 0.501u 0)
xenlo   enlo    enloin  vddlo  0  sg13g2_inv_1
xenmid  enmid   enmidin vddmid 0  sg13g2_inv_1
xenhi   enhi    enhiin  vddhi  0  sg13g2_inv_1
xrglo   rglo    vddlo   vddlo  0  sg13g2_inv_1
xrgmid  rgmid   vddmid  vddmid 0  sg13g2_inv_1
xrghi   rghi    vddhi   vddhi  0  sg13g2_inv_1

xlo     vddlo  0 vreflo  enlo  rglo  outlo   tempfreq
xmid    vddmid 0 vrefmid enmid rgmid outmid  tempfreq
xhi     vddhi  0 vrefhi  enhi  rghi  outhi   tempfreq

xldlo   outlob  outlo   vddlo  0  sg13g2_inv_1
xldmid  outmidb outmid  vddmid 0  sg13g2_inv_1
xldhi   outhib  outhi   vddhi  0  sg13g2_inv_1

.save v(outlo) v(outmid) v(outhi)
.include benches/include/first_run.sp

.control
* A short first run, its length set by the die temperature, sizes the measured
* run to 12 periods of an instance up to 20 % slower than the one at 1.08 V.
op
let tsize = v(tfirst)
tran 20n $&tsize
meas tran tp3 when v(outlo)=0.54 rise=3
meas tran tp5 when v(outlo)=0.54 rise=5
let tstop = tp3 + 1.3*4.5*(tp5 - tp3)
tran 20n $&tstop
meas tran tlo0  when v(outlo)=0.54  rise=4
meas tran tlo1  when v(outlo)=0.54  rise=12
meas tran tmid0 when v(outmid)=0.60 rise=4
meas tran tmid1 when v(outmid)=0.60 rise=12
meas tran thi0  when v(outhi)=0.66  rise=4
meas tran thi1  when v(outhi)=0.66  rise=12
let flo  = 8/(tlo1 - tlo0)
let fmid = 8/(tmid1 - tmid0)
let fhi  = 8/(thi1 - thi0)
let fmax = flo
if fmid > fmax
  let fmax = fmid
end
if fhi > fmax
  let fmax = fhi
end
let fmin = flo
if fmid < fmin
  let fmin = fmid
end
if fhi < fmin
  let fmin = fhi
end
let shift_pct = 100*(fmax - fmin)/fmid
let f_mid_mhz = fmid/1e6
echo "shift_pct = $&shift_pct"
echo "f_mid_mhz = $&f_mid_mhz"
.endc
.end
