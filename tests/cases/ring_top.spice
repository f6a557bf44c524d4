* ----------------------------------------------------------------------------
* ring_top.spice    stand-in top level, RC inverter ring
* ----------------------------------------------------------------------------
* The ring resistors carry a steep tempco so that the frequency falls with
* temperature like the sensor does. Only the trim bench tests use this file.
.include sg13g2_stdcell.spice

.subckt tempfreq out vdd vss
x1  a1  n3  vdd vss sg13g2_inv_1
x2  a2  n1  vdd vss sg13g2_inv_1
x3  a3  n2  vdd vss sg13g2_inv_1
r1  a1  n1  100k tc1=0.01
r2  a2  n2  100k tc1=0.01
r3  a3  n3  100k tc1=0.01
c1  n1  vss 1p
c2  n2  vss 1p
c3  n3  vss 1p
xb  out n3  vdd vss sg13g2_inv_1
.ends
