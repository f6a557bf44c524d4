supply: frequency shift across the supply range
.include circuits/tempfreq.spice

* One sensor, run at 1.08, 1.20 and 1.32 V in turn. Its bench logic and the
* enable pulse follow its supply.
vsup    vdd     0       1.08
vrefs   vrefss  0       {vref}
rref    vrefss  vref    100
vens    enin    0       pwl(0 1.08 0.5u 1.08 0.501u 0)
xen     en      enin    vdd    0  sg13g2_inv_1
xrg     rg      vdd     vdd    0  sg13g2_inv_1
xsensor vdd 0 vref en rg out  tempfreq
xld     outb    out     vdd    0  sg13g2_inv_1

.save v(out)
.include benches/include/first_run.sp

* Each transient stops at the twelfth rising edge (option autostop), so its
* length is only a bound and needs no sizing run. The stop level is half of
* the highest supply, which every edge crosses after the level it is read at.
.meas tran tlast when v(out)=0.66 rise=12

.control
option autostop
op
let tmax = 4*v(tfirst)
set tmax = $&tmax

* 1.08 V
tran 20n $tmax
meas tran t0 when v(out)=0.54 rise=4
meas tran t1 when v(out)=0.54 rise=12
let f = 8/(t1 - t0)
set flo = $&f

* 1.20 V
alter vsup dc=1.20
alter @vens[pwl] = [ 0 1.20 0.5u 1.20 0.501u 0 ]
tran 20n $tmax
meas tran t0 when v(out)=0.60 rise=4
meas tran t1 when v(out)=0.60 rise=12
let f = 8/(t1 - t0)
set fmid = $&f

* 1.32 V
alter vsup dc=1.32
alter @vens[pwl] = [ 0 1.32 0.5u 1.32 0.501u 0 ]
tran 20n $tmax
meas tran t0 when v(out)=0.66 rise=4
meas tran t1 when v(out)=0.66 rise=12
let fhi = 8/(t1 - t0)

let flo  = $flo
let fmid = $fmid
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
