refloop: loop gain of the self-biased reference
.include circuits/tempfreq.spice

* A small current injected into c (the NMOS pair gate) returns as a change
* of the branch current. With X the transfer from the injected current to the
* output copy, the return ratio is T = X / (1 + X), found without opening
* the loop, so the operating point stays the real one.
vsup    vdd     0       {vdd}
vbench  vbench  0       {vdd}
xen     en      0       vbench 0  sg13g2_inv_1
xchg    chg     0       vbench 0  sg13g2_inv_1
xchgb   chgb    chg     vbench 0  sg13g2_inv_1
xcore   vdd 0 en chg chgb vc ibias   tf_core
xload   ibias ibias vdd vdd  sg13_lv_pmos w=4u l=1u ng=2

* vc held at mid-swing through an ammeter
vam     vc      vcx     0
vvc     vcx     0       0.225

iinj    0       xcore.c dc 0 ac 1

.control
ac dec 10 1k 1g
let x = i(vam)
let t = x/(1 + x)
let tmag = mag(t)
meas ac gain max tmag
meas ac gain_dc find tmag at=1k
echo "gain = $&gain"
echo "gain_dc = $&gain_dc"
.endc
.end
