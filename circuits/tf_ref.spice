* ----------------------------------------------------------------------------
* tf_ref.spice    temperature-dependent beta-multiplier reference
* ----------------------------------------------------------------------------
.subckt tf_ref vdd vss en chg chgb vc ibias a b c d e

* ----------------------------------------------------------------------------
* Enable complement
* ----------------------------------------------------------------------------
* Both legs are stacked pairs because each holds vdd in one of the states.
xinvp1  ninv  en    vdd   vdd  sg13_lv_pmos w=0.3u  l=0.13u          $ logic, W <= 0.3 um
xinvp2  enb   en    ninv  vdd  sg13_lv_pmos w=0.3u  l=0.13u          $ logic, W <= 0.3 um
xinvn2  enb   en    ninvn vss  sg13_lv_nmos w=0.3u  l=0.13u          $ logic, W <= 0.3 um
xinvn1  ninvn en    vss   vss  sg13_lv_nmos w=0.3u  l=0.13u          $ logic, W <= 0.3 um

* ----------------------------------------------------------------------------
* PMOS mirror and cascodes
* ----------------------------------------------------------------------------
* Node c stays near 0.79 V at ss, 1.08 V, -40 C, so the M2-side pair keeps
* its margin with the cascode in place.
xmp1    s1    a     vdd   vdd  sg13_lv_pmos w=18u   l=2u  ng=4       $ W/L 9, moderate inversion, VSG above 0.19 V at ff/125 C
xmc1    a     b     s1    vdd  sg13_lv_pmos w=18u   l=2u  ng=4       $ same as mirror so the cascode bias rule holds
xmp2    s2    a     vdd   vdd  sg13_lv_pmos w=18u   l=2u  ng=4       $ 1:1 copy into the M2 branch
xmc2    c     b     s2    vdd  sg13_lv_pmos w=18u   l=2u  ng=4       $ 1:1 cascode, 36 mV margin at ss/1.08 V/-40 C

* Cascode bias
* The bias device takes twice the branch current from a copy of the sink
* diode. With a fixed ratio its VSG margin over the mirror no longer grows
* with temperature, so the mirror devices lose their margin at 125 C.
xmpb    b     b     vdd   vdd  sg13_lv_pmos w=4.5u  l=2u  ng=1       $ quarter of the mirror W/L
xmb     b     e     fb    vss  sg13_lv_nmos w=16u   l=8u  ng=4       $ two sink diode units, twice the branch current
xfb     fb    en    vss   vss  sg13_lv_nmos w=2u    l=0.13u          $ foot switch, small drop at 6 uA

* ----------------------------------------------------------------------------
* NMOS pair and MOS resistor
* ----------------------------------------------------------------------------
* MR sits at minimum length because there the threshold is highest and falls
* least with temperature. Longer MR leaves no running state at ff/125 C.
* The rppd string under M1 limits the current at the cold end, where I R is
* large, and hardly acts when hot. The law is flatter, so node c stays low
* enough at ss, 1.08 V, -40 C while the degeneration also lowers the hot loop
* gain. M1 is split into two parts in series with one gate. The lower part
* sets the current, and the wide upper part holds the lower drain against
* vdd, because a plain M1 moved the current by 1.4 to 4.8 % across the supply.
xm1     a     c     m1s   vss  sg13_lv_nmos w=140u  l=2u  ng=14      $ ten times the lower width at L = 2 um, holds its drain against vdd
xm1b    m1s   c     r1    vss  sg13_lv_nmos w=14u   l=10u ng=2       $ long, lowest VT, 140 um2 for matching
xr1     r1    r2    vss  rppd w=1u l=120u                             $ degeneration, about 125 kohm in four units
xr2     r2    r3    vss  rppd w=1u l=120u                             $ degeneration unit
xr3     r3    r4    vss  rppd w=1u l=120u                             $ degeneration unit
xr4     r4    f1    vss  rppd w=1u l=120u                             $ degeneration unit
xf1     f1    en    vss   vss  sg13_lv_nmos w=2u    l=0.13u          $ foot switch, blocks M1 leakage in power-down
xm2     c     c     d     vss  sg13_lv_nmos w=16u   l=2u  ng=2      $ W/L 8, keeps c above 0.19 V at ff/125 C
xmr     d     d     vss   vss  sg13_lv_nmos w=16.5u l=0.13u ng=3     $ three minimum-length units, threshold sets the loop voltage

* ----------------------------------------------------------------------------
* Charge source
* ----------------------------------------------------------------------------
* The copy is steered between vc and a diode that holds its drain near 0.2 V,
* so it never leaves saturation. While charging, o3 sits at the VSG of the
* PMOS switch (0.57 V at tt/27 C), so it still moves about 0.37 V when it
* reconnects; a park level matched to that VSG overshot at ss/-40 C.
* Both switches of a pair take the same gate signal, with opposite device
* types, so the pair can never be open or shorted by a skew between chg and chgb.
xmp3    s3    a     vdd   vdd  sg13_lv_pmos w=18u   l=2u  ng=4       $ 1:1 copy of the branch current
xmc3    o3    b     s3    vdd  sg13_lv_pmos w=18u   l=2u  ng=4       $ cascode for output resistance
xsp     vc    chgb  o3    vdd  sg13_lv_pmos w=1u    l=0.13u          $ steering, small charge injection
xspd    o3    chgb  park  vss  sg13_lv_nmos w=0.5u  l=0.13u          $ dump while discharging
xpark   park  park  vss   vss  sg13_lv_nmos w=20u   l=1u  ng=4       $ parks o3 near 0.2 V

* ----------------------------------------------------------------------------
* Discharge sink
* ----------------------------------------------------------------------------
xmp4    s4    a     vdd   vdd  sg13_lv_pmos w=18u   l=2u  ng=4       $ 1:1 copy feeding the sink diode
xmc4    e     b     s4    vdd  sg13_lv_pmos w=18u   l=2u  ng=4       $ cascode
xne     e     e     vss   vss  sg13_lv_nmos w=8u    l=8u  ng=2       $ long for low DIBL, 64 um2 for matching
xns     o4    e     vss   vss  sg13_lv_nmos w=8u    l=8u  ng=2       $ 1:1 with the sink diode
xsn     vc    chgb  o4    vss  sg13_lv_nmos w=1u    l=0.13u          $ steering
xsnd    o4    chgb  vdd   vdd  sg13_lv_pmos w=1u    l=0.13u          $ dump from vdd while charging

* ----------------------------------------------------------------------------
* Comparator bias
* ----------------------------------------------------------------------------
xnb     ob    e     vss   vss  sg13_lv_nmos w=8u    l=8u  ng=2       $ 1:1, bias tracks the period
xnbs    ibias en    ob    vss  sg13_lv_nmos w=1u    l=0.13u          $ series switch, ibias sits at vdd in power-down

* ----------------------------------------------------------------------------
* Power-down clamps
* ----------------------------------------------------------------------------
* Leakage of these devices into a, b, c and d is multiplied by the loop, so
* each is a stacked pair of minimum width.
xpa1    pa    en    vdd   vdd  sg13_lv_pmos w=0.15u l=0.13u          $ minimum, stacked
xpa2    a     en    pa    vdd  sg13_lv_pmos w=0.15u l=0.13u          $ minimum, stacked
xpb1    pb    en    vdd   vdd  sg13_lv_pmos w=0.15u l=0.13u          $ minimum, stacked
xpb2    b     en    pb    vdd  sg13_lv_pmos w=0.15u l=0.13u          $ minimum, stacked
xnc2    c     enb   nc    vss  sg13_lv_nmos w=0.15u l=0.13u          $ minimum, stacked
xnc1    nc    enb   vss   vss  sg13_lv_nmos w=0.15u l=0.13u          $ minimum, stacked
xnd2    d     enb   nd    vss  sg13_lv_nmos w=0.15u l=0.13u          $ minimum, stacked
xnd1    nd    enb   vss   vss  sg13_lv_nmos w=0.15u l=0.13u          $ minimum, stacked
xne2    e     enb   ne    vss  sg13_lv_nmos w=0.15u l=0.13u          $ minimum, stacked
xne1    ne    enb   vss   vss  sg13_lv_nmos w=0.15u l=0.13u          $ minimum, stacked
xvc     vc    enb   vss   vss  sg13_lv_nmos w=1u    l=0.13u          $ discharges 13 pF within 1 us

.ends tf_ref
