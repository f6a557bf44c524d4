idd: enabled and power-down supply current
.include circuits/tempfreq.spice
vbench  vbench  0       {vdd}
.csparam vhalf = {vdd/2}
.csparam vsup = {vdd}

* Enabled at ten, fast speed. The .control section adds the power-down once
* the first-run length is known.
.param  ten = 0.5u
vsup    vdd     0       {vdd}
vrefin  vrefs   0       {vref}
rref    vrefs   vref    100
ven     enin    0       pwl(0 {vdd} {ten} {vdd} {ten + 1n} 0)
xen     en      enin    vbench 0  sg13g2_inv_1
xrg     rg      vbench  vbench 0  sg13g2_inv_1
xa      vdd 0 vref en rg out  tempfreq
xld     outb    out     vbench 0  sg13g2_inv_1

.save v(out) i(vsup)
.include benches/include/first_run.sp

* Windows
* The enabled current is averaged over six whole output periods, from rise 4
* to rise 10 of out. The transient stops at every edge of out, and the macro
* is powered down 10 ns after rise 10. A rise 10 later than four first-run
* lengths after the enable gives no value, which fails the run. The
* power-down current is averaged over tpd_window from tpd_settle after the
* power-down, and counts as settled when the means of the window's two halves
* differ by at most pd_drift_max. An unsettled window prints no pd_na. The
* tail is slowest at ss, 125 C, where the window's mean lies 1.2 % above the
* current 80 us after the power-down. pd_dc_na is the power-down current of
* the operating point, before the enable, for comparison.
.csparam ten          = {ten}
.csparam tpd_settle   = 20u
.csparam tpd_window   = 4u
.csparam pd_drift_max = 0.005
.csparam rises_on     = 10

.control
op
let ipd_dc = i(vsup)
set pd_dc = $&ipd_dc
let tbound = ten + 4*v(tfirst)
let tstop = tbound + tpd_settle + tpd_window
set tbound = $&tbound
set tstop = $&tstop

* Enabled, edge by edge
stop when v(out) > $&vhalf
tran 20n $&tstop
let rises = 0
let rising = 1
let count = 0
let tpd = 0
while count < 4*rises_on
  let count = count + 1
  let tnow = time[length(time)-1]
  if tnow > $tbound
    break
  end
  if rising = 1
    let rises = rises + 1
  end
  delete all
  if rises >= rises_on
    let tpd = tnow + 10n
    let tpd1 = tpd + 1n
    let ten1 = ten + 1n
    let tend = tpd + tpd_settle + tpd_window
    alter @ven[pwl] = [ 0 $&vsup $&ten $&vsup $&ten1 0 $&tpd 0 $&tpd1 $&vsup ]
    stop when time > $&tend
    resume
    break
  end
  let rising = 1 - rising
  if rising = 1
    stop when v(out) > $&vhalf
  else
    stop when v(out) < $&vhalf
  end
  stop when time > $tbound
  resume
end

* Enabled
meas tran t0 when v(out)=$&vhalf rise=4
meas tran t1 when v(out)=$&vhalf rise=10
if tpd > 0
  meas tran ion avg i(vsup) from=$&t0 to=$&t1
  let on_ua = -ion*1e6
  echo "on_ua = $&on_ua"
else
  echo "error: no rise 10 of out by $tbound s"
end

* Power-down
if tpd > 0
  let tfrom = tpd + tpd_settle
  let thalf = tfrom + tpd_window/2
  let tto = tfrom + tpd_window
  meas tran ipd   avg i(vsup) from=$&tfrom to=$&tto
  meas tran ipd_1 avg i(vsup) from=$&tfrom to=$&thalf
  meas tran ipd_2 avg i(vsup) from=$&thalf to=$&tto
  let pd_drift = (ipd_2 - ipd_1)/ipd
  let pd_drift_pct = pd_drift*100
  let pd_dc_na = -1e9*($pd_dc)
  echo "pd_drift_pct = $&pd_drift_pct"
  echo "pd_dc_na = $&pd_dc_na"
  if abs(pd_drift) le pd_drift_max
    let pd_na = -ipd*1e9
    echo "pd_na = $&pd_na"
  else
    echo "idd: power-down current not settled, pd_na left out"
  end
end
.endc
.end
