* ----------------------------------------------------------------------------
* tf_div.spice    rppd threshold divider with ground switch
* ----------------------------------------------------------------------------
.subckt tf_div vref vss en vh vl

* Ladder, eight equal units
xr8   vref  t7    vss  rppd w=1u l=116.5u   $ 30 kohm, 1 um wide for matching
xr7   t7    t6    vss  rppd w=1u l=116.5u   $ 30 kohm, 1 um wide for matching
xr6   t6    t5    vss  rppd w=1u l=116.5u   $ 30 kohm, 1 um wide for matching
xr5   t5    vh    vss  rppd w=1u l=116.5u   $ 30 kohm, 1 um wide for matching
xr4   vh    t3    vss  rppd w=1u l=116.5u   $ 30 kohm, 1 um wide for matching
xr3   t3    vl    vss  rppd w=1u l=116.5u   $ 30 kohm, 1 um wide for matching
xr2   vl    t1    vss  rppd w=1u l=116.5u   $ 30 kohm, 1 um wide for matching
xr1   t1    foot  vss  rppd w=1u l=116.5u   $ 30 kohm, 1 um wide for matching

* Ground switch
* Two minimum-length devices are stacked because at 125 C the stack leaks
* about three times less than one device, and longer gates leak more.
xsw2  foot  en    mid  vss  sg13_lv_nmos w=3.5u l=0.13u ng=2   $ width set by vh - vl shift against leakage
xsw1  mid   en    vss  vss  sg13_lv_nmos w=3.5u l=0.13u ng=2   $ width set by vh - vl shift against leakage

.ends tf_div
