tf_div design bench
* ----------------------------------------------------------------------------
* div.sp    tf_div thresholds, enabled and power-down current
* ----------------------------------------------------------------------------
.include circuits/tf_div.spice
.include sg13g2_stdcell.spice
.param ven={vdd}
.option method=gear reltol=1e-4 abstol=1e-14

* ----------------------------------------------------------------------------
* Supplies and reference
* ----------------------------------------------------------------------------
vsupply vdd  0 {vdd}
venable ven  0 {ven}
vreference vsrc 0 {vref}
rsource vsrc vref 100

* ----------------------------------------------------------------------------
* Enable, 1 ns edges through kit inverters
* ----------------------------------------------------------------------------
* en high from 0.2 us to 8 us, then power-down
vpulse enp 0 pulse(0 {ven} 0.2u 1n 1n 7.8u 100u)
xinv1 enb enp ven 0 sg13g2_inv_1
xinv2 en  enb ven 0 sg13g2_inv_1

* ----------------------------------------------------------------------------
* Device under test
* ----------------------------------------------------------------------------
xdut vref 0 en vh vl tf_div

* ----------------------------------------------------------------------------
* Comparator threshold input
* ----------------------------------------------------------------------------
* Selects vh and vl in turn at 2 MHz while enabled, onto the gate of a
* biased PMOS input device that is switched off with en
vclock clk 0 pulse(0 {vdd} 0.1u 1n 1n 249n 500n)
xnand chgb clk en vdd 0 sg13g2_nand2_1
xinv3 chg  chgb vdd 0 sg13g2_inv_1
xinv4 enc  en   vdd 0 sg13g2_inv_1
xpassh_n vh   chg  vth 0   sg13_lv_nmos w=0.3u l=0.13u
xpassh_p vh   chgb vth vdd sg13_lv_pmos w=0.6u l=0.13u
xpassl_n vl   chgb vth 0   sg13_lv_nmos w=0.3u l=0.13u
xpassl_p vl   chg  vth vdd sg13_lv_pmos w=0.6u l=0.13u
xtail    tail enc  vdd  vdd sg13_lv_pmos w=0.3u l=10u
xinput   out  vth  tail vdd sg13_lv_pmos w=4u   l=1u
xload    out  out  0    0   sg13_lv_nmos w=1u   l=2u

.save v(vh) v(vl) v(vth) v(tail) i(vreference)

* ----------------------------------------------------------------------------
* Runs
* ----------------------------------------------------------------------------
.control
tran 1n 20u

* Thresholds at the end of each phase, when the comparator decides
meas tran vh_v   find v(vh)  at=6.345u
meas tran vl_v   find v(vl)  at=6.595u
meas tran vth_h  find v(vth) at=6.345u
meas tran vth_l  find v(vth) at=6.595u
meas tran i_from_vref avg i(vreference) from=4.1u to=7.6u
meas tran i_pd        avg i(vreference) from=12u  to=20u
let vdiff_v = vh_v - vl_v
let settle_h_uv = 1e6*abs(vth_h - vh_v)
let settle_l_uv = 1e6*abs(vth_l - vl_v)
let i_on_ua = -i_from_vref*1e6
let i_pd_na = -i_pd*1e9
echo "vh_v = $&vh_v"
echo "vl_v = $&vl_v"
echo "vdiff_v = $&vdiff_v"
echo "i_on_ua = $&i_on_ua"
echo "i_pd_na = $&i_pd_na"
echo "settle_h_uv = $&settle_h_uv"
echo "settle_l_uv = $&settle_l_uv"

* Threshold spread with en at the supply limits
alterparam ven = 1.08
reset
tran 1n 6u
meas tran vh_low find v(vh) at=5.345u
meas tran vl_low find v(vl) at=5.595u
alterparam ven = 1.32
reset
tran 1n 6u
meas tran vh_high find v(vh) at=5.345u
meas tran vl_high find v(vl) at=5.595u
let shift_pct = 100*((vh_high - vl_high) - (tran2.vh_low - tran2.vl_low))/tran1.vdiff_v
echo "vdiff_shift_pct = $&shift_pct"
.endc
.end
