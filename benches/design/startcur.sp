startcur: start-up supply current once the reference is up
.include circuits/tempfreq.spice

* The start-up takes its supply through vsus, so its own current is read
* apart from the reference's. The supply ramps in 5 us with en high, and the
* current is averaged over the last 4 us of a 40 us run.
vsup    vdd     0       pwl(0 0 5u {vdd})
vsus    vdd     vdds    0
xen     en      0       vdd    0  sg13g2_inv_1
xchg    chg     vdd     vdd    0  sg13g2_inv_1
xchgb   chgb    chg     vdd    0  sg13g2_inv_1
xref    vdd 0 en chg chgb vc ib a b c d e  tf_ref
xstart  vdds 0 en a b c e                  tf_startup
xcap    vc 0 0                             tf_cap
xload   ib ib vdd vdd  sg13_lv_pmos w=4u l=1u ng=2

.control
tran 0.2u 40u
meas tran i_start avg i(vsus) from=36u to=40u
meas tran i_ref   avg i(vsup) from=36u to=40u
meas tran s_end   find v(xstart.s) at=40u
let start_na = i_start*1e9
let ref_ua = -i_ref*1e6
echo "start_na = $&start_na"
echo "ref_ua = $&ref_ua"
.endc
.end
