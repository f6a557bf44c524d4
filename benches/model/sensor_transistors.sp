* ----------------------------------------------------------------------------
* sensor_transistors.sp    whole sensor at fast speed, six settled periods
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

* The first run, sized by the die temperature, covers start-up and five
* periods; the second ends after the eleventh rising edge. The hot reference
* is still settling over the first periods, so the count starts at the fifth.
.control
op
let tsize = v(tfirst)
tran 20n $&tsize
meas tran tp3 when v(out)=$&vhalf rise=3
meas tran tp5 when v(out)=$&vhalf rise=5
let tstop = tp5 + 3.5*(tp5 - tp3)
tran 20n $&tstop
meas tran t5 when v(out)=$&vhalf rise=5
meas tran t11 when v(out)=$&vhalf rise=11
let frequency_hz = 6/(t11 - t5)
echo "frequency_hz = $&frequency_hz"
.endc
.end
