idd: enabled and power-down supply current
.include circuits/tempfreq.spice
vbench  vbench  0       {vdd}
.csparam vhalf = {vdd/2}

* Enabled, fast speed
vsupa   vdda    0       {vdd}
vrefa   vrefas  0       {vref}
rrefa   vrefas  vrefa   100
vena    enain   0       pwl(0 {vdd} 0.5u {vdd} 0.501u 0)
xena    ena     enain   vbench 0  sg13g2_inv_1
xrga    rga     vbench  vbench 0  sg13g2_inv_1
xa      vdda 0 vrefa ena rga outa  tempfreq
xlda    outab   outa    vbench 0  sg13g2_inv_1

* Power-down, enable held low from the start
vsupb   vddb    0       {vdd}
vrefb   vrefbs  0       {vref}
rrefb   vrefbs  vrefb   100
xenb    enb     vbench  vbench 0  sg13g2_inv_1
xrgb    rgb     vbench  vbench 0  sg13g2_inv_1
xb      vddb 0 vrefb enb rgb outb  tempfreq
xldb    outbb   outb    vbench 0  sg13g2_inv_1

.save v(outa) i(vsupa) i(vsupb)

* The enabled current is averaged over six whole output periods, which end
* within 40 us at ff, 125 C.
.control
tran 20n 40u
meas tran t0 when v(outa)=$&vhalf rise=4
meas tran t1 when v(outa)=$&vhalf rise=10
meas tran ion avg i(vsupa) from=$&t0 to=$&t1
meas tran ipd avg i(vsupb) from=20u to=40u
let on_ua = -ion*1e6
let pd_na = -ipd*1e9
echo "on_ua = $&on_ua"
echo "pd_na = $&pd_na"
.endc
.end
