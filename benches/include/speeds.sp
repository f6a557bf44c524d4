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

.save v(out)
.include benches/include/first_run.sp

* Frequency over 8 whole periods after three settling periods
* Both speeds come from the one instance, so they share its mismatch draw.
* A short first run, its length set by the die temperature, sizes the later
* runs, so no run is longer than its count of periods needs.
.control
op
let tsize = v(tfirst)
tran 20n $&tsize
meas tran tp3 when v(out)=$&vhalf rise=3
meas tran tp5 when v(out)=$&vhalf rise=5
let tper = (tp5 - tp3)/2
set tper = $&tper
let tstop = tp3 + 10*tper
tran 20n $&tstop
meas tran tf0 when v(out)=$&vhalf rise=4
meas tran tf1 when v(out)=$&vhalf rise=12
let ffast = 8/(tf1 - tf0)
set ffast = $&ffast

alter vrgs dc=0
let tstop = 2u + 4.8*($tper)*14
tran 40n $&tstop
meas tran ts0 when v(out)=$&vhalf rise=4
meas tran ts1 when v(out)=$&vhalf rise=12
let fslow = 8/(ts1 - ts0)
let ffast = $ffast
.endc
