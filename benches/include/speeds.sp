* ----------------------------------------------------------------------------
* speeds.sp    one sensor run at fast, then slow speed
* ----------------------------------------------------------------------------
* Bench logic runs from its own supply so that it never counts as macro current.
vbench  vbench  0       {vdd}
.csparam vhalf = {vdd/2}

vsup    vdd     0       {vdd}
vrefs   vrefss  0       {vref}
rref    vrefss  vref    100
vens    enin    0       pwl(0 {vdd} 0.5u {vdd} 0.501u 0)
xen     en      enin    vbench 0  sg13g2_inv_1
vrgs    rgin    0       {vdd}
xrg     rg      rgin    vbench 0  sg13g2_inv_1
xsensor vdd 0 vref en rg out  tempfreq
xld     outb    out     vbench 0  sg13g2_inv_1
.include benches/include/first_run.sp

* Mismatch probe and die temperature
* Two equal devices on the bench supply draw equal currents unless the models
* draw mismatch, which tells a mismatch sample from a corner run.
vprb1   vbench  prb1    0
vprb2   vbench  prb2    0
xprb1   prb1    vbench  0      0  sg13_lv_nmos w=1u l=1u
xprb2   prb2    vbench  0      0  sg13_lv_nmos w=1u l=1u
btemp   tdie    0       v=temper
rtemp   tdie    0       1k
.save v(out) i(vprb1) i(vprb2) v(tdie)

* Each transient stops at the twelfth rising edge (option autostop), so its
* length is only a bound and needs no sizing run.
.meas tran tlast when v(out)='vdd/2' rise=12

* Frequency over 8 whole periods after three settling periods
* Both speeds come from the one instance, so they share its mismatch draw.
* The slow speed runs where a row reads it: in every run of a deck that sets
* slow_everywhere, else only in corner runs at 27 C.
.control
option autostop
op
let tmax = 4*v(tfirst)
let sample = abs(i(vprb1) - i(vprb2)) gt 1e-9*abs(i(vprb1))
let tdie = v(tdie)
set sample = $&sample
set tdie = $&tdie
tran 20n $&tmax
meas tran tf0 when v(out)=$&vhalf rise=4
meas tran tf1 when v(out)=$&vhalf rise=12
let tper = (tf1 - tf0)/8
let ffast = 1/tper
set tper = $&tper
set ffast = $&ffast

if (slow_everywhere eq 1) | ($sample eq 0 & abs($tdie - 27) lt 0.01)
  alter vrgs dc=0
  let tmax = 4u + 2*4.8*14*$tper
  tran 40n $&tmax
  meas tran ts0 when v(out)=$&vhalf rise=4
  meas tran ts1 when v(out)=$&vhalf rise=12
  let fslow = 8/(ts1 - ts0)
  set fslow = $&fslow
end
let ffast = $ffast
.endc
