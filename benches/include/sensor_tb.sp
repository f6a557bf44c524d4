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

* The run stops at the 23rd rising edge (option autostop), 20 periods after
* the third, so its length is only a bound and needs no sizing run.
.meas tran tlast when v(out)='vdd/2' rise=23

.control
option autostop
op
let tmax = 4*v(tfirst)
tran 20n $&tmax
wrdata out.txt v(out)
.endc
.end
