* ----------------------------------------------------------------------------
* comp_delays.sp    tf_comp decision delays at the real ramp slopes
* ----------------------------------------------------------------------------
.include sg13g2_stdcell.spice
vbench  vbench  0       {vdd}
vsup    vdd     0       {vdd}
vrefs   vrefss  0       {vref}
rref    vrefss  vref    100
vens    enin    0       pwl(0 {vdd} 0.5u {vdd} 0.501u 0)
xen     en      enin    vbench 0  sg13g2_inv_1

* vc waits 50 mV below vl, then ramps to 50 mV above vh and back twice at the
* slopes that the core's currents give on each speed's capacitance
.param vbottom={low_v - 0.05} vtop={high_v + 0.05} tstart=2u
.subckt ramped vdd en vref out chg tup=1u tdn=1u
vramp   vc     0      pwl(0 {vbottom} {tstart} {vbottom} {tstart+tup} {vtop}
+                         {tstart+tup+tdn} {vbottom} {tstart+2*tup+tdn} {vtop}
+                         {tstart+2*tup+2*tdn} {vbottom})
ibias   ibias  0      pwl(0 0 0.5u 0 0.501u {bias_a})
xdiv    vref   0      en   vh vl  tf_div
xdut    vdd 0 en vc vh vl ibias chg chgb out  tf_comp
.ends ramped

* Bias from the core, switched on with en as the core's sink is
.param swing={vtop - vbottom}
.param tupf={swing*cfast_f/charge_a} tdnf={swing*cfast_f/discharge_a}
.param tups={swing*cslow_f/charge_a} tdns={swing*cslow_f/discharge_a}
xfast   vdd en vref outf chgf ramped tup={tupf} tdn={tdnf}
xslow   vdd en vref outs chgs ramped tup={tups} tdn={tdns}

* Second ramp up and down of each speed, where the thresholds have settled
.csparam fast_rise={tstart + tupf + tdnf}  fast_fall={tstart + 2*tupf + tdnf}
.csparam slow_rise={tstart + tups + tdns}  slow_fall={tstart + 2*tups + tdns}
.csparam tstop={tstart + 2.1*(tups + tdns)}
.csparam vhalf={vdd/2}

* Loads as in the macro
cwcf    chgf    0       5f
cwcs    chgs    0       5f
xldf    outfb   outf    vbench 0  sg13g2_inv_1
xlds    outsb   outs    vbench 0  sg13g2_inv_1

.save v(xfast.vc) v(xslow.vc) v(xfast.vh) v(xfast.vl) v(xslow.vh) v(xslow.vl) v(chgf) v(chgs)
.control
tran 5n $&tstop
meas tran fast_vh_at when v(xfast.vc)=v(xfast.vh) rise=1 from=$&fast_rise
meas tran fast_up    when v(chgf)=$&vhalf fall=1 from=$&fast_rise
meas tran fast_vl_at when v(xfast.vc)=v(xfast.vl) fall=1 from=$&fast_fall
meas tran fast_dn    when v(chgf)=$&vhalf rise=1 from=$&fast_fall
meas tran slow_vh_at when v(xslow.vc)=v(xslow.vh) rise=1 from=$&slow_rise
meas tran slow_up    when v(chgs)=$&vhalf fall=1 from=$&slow_rise
meas tran slow_vl_at when v(xslow.vc)=v(xslow.vl) fall=1 from=$&slow_fall
meas tran slow_dn    when v(chgs)=$&vhalf rise=1 from=$&slow_fall
let fast_up_s   = fast_up - fast_vh_at
let fast_down_s = fast_dn - fast_vl_at
let slow_up_s   = slow_up - slow_vh_at
let slow_down_s = slow_dn - slow_vl_at
echo "fast_up_s = $&fast_up_s"
echo "fast_down_s = $&fast_down_s"
echo "slow_up_s = $&slow_up_s"
echo "slow_down_s = $&slow_down_s"
.endc
.end
