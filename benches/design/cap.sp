tf_cap design bench
* ----------------------------------------------------------------------------
* cap.sp    tf_cap effective capacitance and switch resistance
* ----------------------------------------------------------------------------
.include circuits/tf_cap.spice
.include sg13g2_stdcell.spice
.option method=gear reltol=1e-4 abstol=1e-14

* ----------------------------------------------------------------------------
* Supply, range and reset
* ----------------------------------------------------------------------------
vsupply vdd 0 {vdd}
xtie0  one   0   vdd 0 sg13g2_inv_1
xtie1  zero  one vdd 0 sg13g2_inv_1
xrange high  zero vdd 0 sg13g2_inv_1

* vc held at 0 V as in power-down, released at 0.9 us
vreset rstp 0 pulse({vdd} 0 0.9u 1n 1n 10u 20u)
xinvr  rstb rstp vdd 0 sg13g2_inv_1
xinvr2 rst  rstb vdd 0 sg13g2_inv_1

* ----------------------------------------------------------------------------
* Charge paths
* ----------------------------------------------------------------------------
* Each vc is charged by 2 uA from 1 us and then discharged by 2 uA, with
* 1 ns edges, through a 20 Mohm source resistance, and carries the reset
* device of the core and the PMOS input device of the comparator
.subckt chargepath vc vdd rst rise=1u fall=1u
isource vdd node pwl(0 0 1u 0 {1u+1n} 2u {1u+rise} 2u {1u+rise+1n} -2u
+                    {1u+rise+fall} -2u {1u+rise+fall+1n} 0)
rsource node 0 20meg
vmeter  node vc 0
xreset  vc rst 0 0 sg13_lv_nmos w=1u l=0.13u
xtail   tail 0 vdd vdd sg13_lv_pmos w=0.3u l=10u
xinput  out vc tail vdd sg13_lv_pmos w=4u l=1u
xload   out out 0 0 sg13_lv_nmos w=1u l=2u
.ends chargepath

xpathfast vcf vdd rst chargepath rise=0.66u fall=0.55u
xpathslow vcs vdd rst chargepath rise=2.64u fall=2.2u
xpathref  vcr vdd rst chargepath rise=0.66u fall=0.55u

* ----------------------------------------------------------------------------
* Devices under test
* ----------------------------------------------------------------------------
xfast vcf 0 zero tf_cap
xslow vcs 0 high tf_cap

* Four bare units, the fast capacitance without the switch
xref1 vcr 0 cap_cmim w=23.45u l=23.45u
xref2 vcr 0 cap_cmim w=23.45u l=23.45u
xref3 vcr 0 cap_cmim w=23.45u l=23.45u
xref4 vcr 0 cap_cmim w=23.45u l=23.45u

.save v(vcf) v(vcs) v(vcr) v(xslow.bank) i(v.xpathfast.vmeter) i(v.xpathslow.vmeter) i(v.xpathref.vmeter)

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------
.control
tran 0.5n 6.5u

* Charge delivered from 0.15 to 0.30 V and back, averaged so that a leakage
* current from vc, which the oscillator cancels to first order, drops out
meas tran tf1 when v(vcf)=0.15 rise=1
meas tran tf2 when v(vcf)=0.30 rise=1
meas tran tf3 when v(vcf)=0.30 fall=1
meas tran tf4 when v(vcf)=0.15 fall=1
meas tran ts1 when v(vcs)=0.15 rise=1
meas tran ts2 when v(vcs)=0.30 rise=1
meas tran ts3 when v(vcs)=0.30 fall=1
meas tran ts4 when v(vcs)=0.15 fall=1
meas tran tr1 when v(vcr)=0.15 rise=1
meas tran tr2 when v(vcr)=0.30 rise=1
meas tran tr3 when v(vcr)=0.30 fall=1
meas tran tr4 when v(vcr)=0.15 fall=1
meas tran qf_up   integ i(v.xpathfast.vmeter) from=$&tf1 to=$&tf2
meas tran qf_down integ i(v.xpathfast.vmeter) from=$&tf3 to=$&tf4
meas tran qs_up   integ i(v.xpathslow.vmeter) from=$&ts1 to=$&ts2
meas tran qs_down integ i(v.xpathslow.vmeter) from=$&ts3 to=$&ts4
meas tran qr_up   integ i(v.xpathref.vmeter)  from=$&tr1 to=$&tr2
meas tran qr_down integ i(v.xpathref.vmeter)  from=$&tr3 to=$&tr4
let c_fast_pf = 1e12*(qf_up - qf_down)/0.3
let c_slow_pf = 1e12*(qs_up - qs_down)/0.3
let c_ref_pf  = 1e12*(qr_up - qr_down)/0.3
let ratio = c_slow_pf/c_fast_pf
let c_switch_ff = 1e3*(c_fast_pf - c_ref_pf)
let c_fast_up_pf = 1e12*qf_up/0.15

* Switch resistance from its drop and the bank share of the current
let drop = v(vcs) - v(xslow.bank)
meas tran drop_high find drop at=$&ts2
meas tran drop_low  find drop at=$&ts1
meas tran is_high   find i(v.xpathslow.vmeter) at=$&ts2
meas tran is_low    find i(v.xpathslow.vmeter) at=$&ts1
let share = 1 - c_fast_pf/c_slow_pf
let ron_ohm     = drop_high/(share*is_high)
let ron_low_ohm = drop_low/(share*is_low)

echo "c_fast_pf = $&c_fast_pf"
echo "c_slow_pf = $&c_slow_pf"
echo "ratio = $&ratio"
echo "c_switch_ff = $&c_switch_ff"
echo "c_fast_up_pf = $&c_fast_up_pf"
echo "ron_ohm = $&ron_ohm"
echo "ron_low_ohm = $&ron_low_ohm"
.endc
.end
