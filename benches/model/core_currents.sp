* ----------------------------------------------------------------------------
* core_currents.sp    tf_core currents and switching charge, vc held
* ----------------------------------------------------------------------------
.include sg13g2_stdcell.spice
vbench  vbench  0       {vdd}
vsup    vdd     0       {vdd}

* Enable at 0.5 us. Charging until the top switch at 12 us, discharging until
* the bottom switch at 18 us, each switch with vc at its threshold.
vens    enin    0       pwl(0 {vdd} 0.5u {vdd} 0.501u 0)
xen     en      enin    vbench 0  sg13g2_inv_1
vchgs   chgin   0       pwl(0 0 12u 0 12.001u {vdd} 18u {vdd} 18.001u 0)
xchg    chg     chgin   vbench 0  sg13g2_inv_1
xchgb   chgb    chg     vbench 0  sg13g2_inv_1
vvc     vc      0       pwl(0 0.15 9u 0.15 9.1u 0.30 15u 0.30 15.1u 0.15)

* Comparator bias load, a copy of its diode
vmeter  ibias   bdiode  0
xbias   bdiode  bdiode  vdd  vdd  sg13_lv_pmos w=4u l=1u ng=2

xdut    vdd 0 en chg chgb vc ibias  tf_core

.save i(vvc) i(vmeter)

* The held source takes the charge current in and gives the discharge current
* out. The switching charge is what each switch delivers in its first
* microsecond beyond the current it settles to, in the direction that delays
* the reversal.
.control
tran 10n 21u
meas tran ic_low  avg i(vvc)    from=8u  to=9u
meas tran ic_high avg i(vvc)    from=11u to=12u
meas tran id_high avg i(vvc)    from=14u to=15u
meas tran id_low  avg i(vvc)    from=17u to=18u
meas tran ic_back avg i(vvc)    from=20u to=21u
meas tran ib      avg i(vmeter) from=8u  to=9u
meas tran q_top   integ i(vvc)  from=12u to=13u
meas tran q_bot   integ i(vvc)  from=18u to=19u
let charge_low_a     = ic_low
let charge_high_a    = ic_high
let discharge_high_a = -id_high
let discharge_low_a  = -id_low
let charge_back_a    = ic_back
let bias_a           = -ib
let top_switch_c     = q_top - id_high*1e-6
let bottom_switch_c  = ic_back*1e-6 - q_bot
echo "charge_low_a = $&charge_low_a"
echo "charge_high_a = $&charge_high_a"
echo "discharge_high_a = $&discharge_high_a"
echo "discharge_low_a = $&discharge_low_a"
echo "charge_back_a = $&charge_back_a"
echo "bias_a = $&bias_a"
echo "top_switch_c = $&top_switch_c"
echo "bottom_switch_c = $&bottom_switch_c"
.endc
.end
