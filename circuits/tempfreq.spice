* ----------------------------------------------------------------------------
* tempfreq.spice    sensor top level, instances only
* ----------------------------------------------------------------------------
.subckt tempfreq vdd vss vref en range out
xcore   vdd vss en chg chgb vc ibias                 tf_core
xdiv    vref vss en vh vl                            tf_div
xcap    vc vss range                                 tf_cap
xcomp   vdd vss en vc vh vl ibias chg chgb out       tf_comp

* Estimated wiring between the blocks
cwvc    vc     vss  20f
cwvh    vh     vss  10f
cwvl    vl     vss  10f
cwchg   chg    vss  5f
cwchgb  chgb   vss  5f
cwib    ibias  vss  5f
.ends tempfreq
