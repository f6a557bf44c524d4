start: first full period after enable, restart and supply ramp
.include circuits/tempfreq.spice
vbench  vbench  0       {vdd}
.csparam vhalf = {vdd/2}

* Enable at 1 us, power-down after a window w, restart 4 us later, and the
* run ends a window w after the restart. The netlist holds the enable alone;
* the .control section adds the power-down and the restart once w is known.
vsupa   vdda    0       {vdd}
vrefa   vrefas  0       {vref}
rrefa   vrefas  vrefa   100
vena    enain   0       pwl(0 {vdd} 1u {vdd} 1.001u 0)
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

* The sign-off renames probes only below an instance of a cell in the deck
* itself, so the latch of the core inside the macro is probed by its extracted
* names (xstart_s). A run on the schematic has no such nets and fails.
.save v(outa) v(outb) v(ena) v(vddb) v(xb.xcore.xstart_s) v(xb.xcore.xstart_sb)
.include benches/include/first_run.sp
.csparam vsup = {vdd}

* A full period runs from one rising edge of out to the next, so the first
* one after an event ends at the second rising edge after it.
* The window after each event is the first-run length, about six periods and
* 4 us estimated from the die temperature. It is at most 21 us, just past the
* 20 us limit; a first period that has not ended within it gives no value,
* which fails the row. The enable edge is sought only up to the power-down, so
* that a macro that first runs after the restart gives no enable time.
.control
op
let w = v(tfirst)
if w > 21u
  let w = 21u
end
let tpd  = 1u + w
let tpd1 = tpd + 1n
let tre  = tpd + 4u
let tre1 = tre + 1n
let tstop = tre + w
alter @vena[pwl] = [ 0 $&vsup 1u $&vsup 1.001u 0 $&tpd 0 $&tpd1 $&vsup $&tre $&vsup $&tre1 0 ]
* The transient starts a new plot, so the power-down and restart times go on
* as variables.
set tpd = $&tpd
set tre = $&tre
tran 20n $&tstop
wrdata start.txt v(ena) v(outa) v(vddb) v(outb)
meas tran ten  when v(ena)=$&vhalf rise=1
meas tran tren when v(ena)=$&vhalf rise=2
meas tran ta2  when v(outa)=$&vhalf rise=2 td=1u to=$tpd
meas tran tr2  when v(outa)=$&vhalf rise=2 td=$tre
meas tran tb2  when v(outb)=$&vhalf rise=2 td=5u
let t_enable_us  = (ta2 - ten)*1e6
let t_restart_us = (tr2 - tren)*1e6
let t_ramp_us    = (tb2 - 5u)*1e6
echo "t_enable_us = $&t_enable_us"
echo "t_restart_us = $&t_restart_us"
echo "t_ramp_us = $&t_ramp_us"

* Start-up latch at the end of the ramp
meas tran s_end  find v(xb.xcore.xstart_s)  at=5u
meas tran sb_end find v(xb.xcore.xstart_sb) at=5u
let arm_v = s_end - sb_end
echo "arm_v = $&arm_v"
.endc
.end
