refdc: reference operating point from -40 to 125 C
.include circuits/tf_core.spice

* The core charges a held vc, and its comparator bias feeds a diode load
* sized as the comparator's bias input.
vdd     vdd     0       {vdd}
ven     en      0       {vdd}
vchg    chg     0       {vdd}
vchgb   chgb    0       0
vvc     vc      0       0.225
xload   ibias ibias vdd vdd  sg13_lv_pmos w=4u l=1u ng=2
xcore   vdd 0 en chg chgb vc ibias   tf_core

* Margins are VDS - Vdsat in volts. M1 is a series pair with one gate, so
* m1 is its wide upper part and m1b the lower part that sets the current.
* The loop gain is gm1 (1/gm2 + 1/gmR), with gm1 of the pair taken from the
* small-signal values of both parts, and the loop voltage is
* VT2 + VT(MR) - VT1 from the model's thresholds.
.control
echo "temp_c i_ua vloop_v gain m1 m1b mp1 mc1 mp2 mc2 mp3 mc3 mp4 mc4 c_v s_v"
let t = -40
while t < 126
  option temp=$&t
  op
  let i = i(vvc)*1e6
  let vloop = @n.xcore.xref.xm2.nsg13_lv_nmos[vth] + @n.xcore.xref.xmr.nsg13_lv_nmos[vth] - @n.xcore.xref.xm1b.nsg13_lv_nmos[vth]
  let gmu = @n.xcore.xref.xm1.nsg13_lv_nmos[gm]
  let gbu = @n.xcore.xref.xm1.nsg13_lv_nmos[gmb] + @n.xcore.xref.xm1.nsg13_lv_nmos[gds]
  let gml = @n.xcore.xref.xm1b.nsg13_lv_nmos[gm]
  let gdl = @n.xcore.xref.xm1b.nsg13_lv_nmos[gds]
  let gm1 = gml + gdl*(gmu - gml)/(gdl + gmu + gbu)
  let g = gm1*(1/@n.xcore.xref.xm2.nsg13_lv_nmos[gm] + 1/@n.xcore.xref.xmr.nsg13_lv_nmos[gm])
  let m1  = v(xcore.a) - v(xcore.xref.m1s) - @n.xcore.xref.xm1.nsg13_lv_nmos[vdss]
  let m1b = v(xcore.xref.m1s) - v(xcore.xref.f1) - @n.xcore.xref.xm1b.nsg13_lv_nmos[vdss]
  let mp1 = v(vdd) - v(xcore.xref.s1) - @n.xcore.xref.xmp1.nsg13_lv_pmos[vdss]
  let mc1 = v(xcore.xref.s1) - v(xcore.a) - @n.xcore.xref.xmc1.nsg13_lv_pmos[vdss]
  let mp2 = v(vdd) - v(xcore.xref.s2) - @n.xcore.xref.xmp2.nsg13_lv_pmos[vdss]
  let mc2 = v(xcore.xref.s2) - v(xcore.c) - @n.xcore.xref.xmc2.nsg13_lv_pmos[vdss]
  let mp3 = v(vdd) - v(xcore.xref.s3) - @n.xcore.xref.xmp3.nsg13_lv_pmos[vdss]
  let mc3 = v(xcore.xref.s3) - v(xcore.xref.o3) - @n.xcore.xref.xmc3.nsg13_lv_pmos[vdss]
  let mp4 = v(vdd) - v(xcore.xref.s4) - @n.xcore.xref.xmp4.nsg13_lv_pmos[vdss]
  let mc4 = v(xcore.xref.s4) - v(xcore.xref.e) - @n.xcore.xref.xmc4.nsg13_lv_pmos[vdss]
  let cv = v(xcore.c)
  let sv = v(xcore.xstart.s)
  echo "row $&t $&i $&vloop $&g $&m1 $&m1b $&mp1 $&mc1 $&mp2 $&mc2 $&mp3 $&mc3 $&mp4 $&mc4 $&cv $&sv"
  let t = t + 5
end
.endc
.end
