* ----------------------------------------------------------------------------
* sensor_tb.sp    one fast-speed sensor with bench drive, waveform out
* ----------------------------------------------------------------------------
.include sg13g2_stdcell.spice
vbench  vbench  0       {vdd}
vsup    vdd     0       {vdd}
vrefs   vrefss  0       {vref}
rref    vrefss  vref    100
vens    enin    0       pwl(0 {vdd} 0.5u {vdd} 0.501u 0)
xen     en      enin    vbench 0  sg13g2_inv_1
xrg     rg      vbench  vbench 0  sg13g2_inv_1
xsensor vdd 0 vref en rg out  tempfreq
xld     outb    out     vbench 0  sg13g2_inv_1
.csparam vhalf = {vdd/2}

.save v(out)
.include benches/include/first_run.sp

* A short first run, its length set by the die temperature, sizes the measured
* run to 20 periods after start-up.
.control
op
let tsize = v(tfirst)
tran 20n $&tsize
meas tran tp3 when v(out)=$&vhalf rise=3
meas tran tp5 when v(out)=$&vhalf rise=5
let tstop = tp3 + 10*(tp5 - tp3)
tran 20n $&tstop
wrdata out.txt v(out)
.endc
.end
