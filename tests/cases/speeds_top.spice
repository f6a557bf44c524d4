* ----------------------------------------------------------------------------
* speeds_top.spice    stand-in top level, RC ring for the speed benches
* ----------------------------------------------------------------------------
* en starts the ring from a defined state, and range does nothing, so a bench
* sees the same frequency at both speeds. Only the speed bench tests use this
* file.
.subckt tempfreq vdd vss vref en range out
x1  a1  n3  en  vdd vss sg13g2_nand2_1
x2  a2  n1  vdd vss sg13g2_inv_1
x3  a3  n2  vdd vss sg13g2_inv_1
r1  a1  n1  20k
r2  a2  n2  20k
r3  a3  n3  20k
c1  n1  vss 1p
c2  n2  vss 1p
c3  n3  vss 1p
xb  out n3  vdd vss sg13g2_inv_1
.ends
