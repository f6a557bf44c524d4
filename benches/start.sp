start: first full period after enable, restart and supply ramp
.include circuits/tempfreq.spice
vbench  vbench  0       {vdd}
.csparam vhalf = {vdd/2}

* Enable at 1 us, power-down at 14 us, restart at 18 us
vsupa   vdda    0       {vdd}
vrefa   vrefas  0       {vref}
rrefa   vrefas  vrefa   100
vena    enain   0       pwl(0 {vdd} 1u {vdd} 1.001u 0 14u 0 14.001u {vdd} 18u {vdd} 18.001u 0)
xena    ena     enain   vbench 0  sg13g2_inv_1
xrga    rga     vbench  vbench 0  sg13g2_inv_1
xa      vdda 0 vrefa ena rga outa  tempfreq
xlda    outab   outa    vbench 0  sg13g2_inv_1

* Supply ramp over 5 us with enable held high
* The bench logic of this instance follows the ramped supply.
vsupb   vddb    0       pwl(0 0 5u {vdd})
vrefb   vrefbs  0       {vref}
rrefb   vrefbs  vrefb   100
xenb    enb     0       vddb   0  sg13g2_inv_1
xrgb    rgb     vddb    vddb   0  sg13g2_inv_1
xb      vddb 0 vrefb enb rgb outb  tempfreq
xldb    outbb   outb    vddb   0  sg13g2_inv_1

.save v(outa) v(outb) v(xb.xcore.xstart.s) v(ena)

* A full period runs from one rising edge of out to the next, so the first
* one after an event ends at the second rising edge after it.
.control
tran 10n 36u
meas tran ten  when v(ena)=$&vhalf rise=1
meas tran tre  when v(ena)=$&vhalf rise=2
meas tran ta2  when v(outa)=$&vhalf rise=2 td=1u
meas tran tr2  when v(outa)=$&vhalf rise=2 td=18u
meas tran tb2  when v(outb)=$&vhalf rise=2 td=5u
meas tran s_ramp_v find v(xb.xcore.xstart.s) at=5u
let t_enable_us  = (ta2 - ten)*1e6
let t_restart_us = (tr2 - tre)*1e6
let t_ramp_us    = (tb2 - 5u)*1e6
echo "t_enable_us = $&t_enable_us"
echo "t_restart_us = $&t_restart_us"
echo "t_ramp_us = $&t_ramp_us"
echo "s_ramp_v = $&s_ramp_v"
.endc
.end
