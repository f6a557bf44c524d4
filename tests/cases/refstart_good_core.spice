* ----------------------------------------------------------------------------
* refstart_good_core.spice    behavioural core that starts on every event
* ----------------------------------------------------------------------------
* The current rises as 1 - exp(-t/tau) from the moment the supply is within
* 0.1 % of vdd with en high, with tau_first up to the first power-down after a
* run and tau_restart from then on, settling at i_first or i_restart. With
* arms = 1 the latch node s follows the supply until the current is half way
* up. The test sets every parameter. The refstart and slowramp deck tests use
* this file.
.subckt tf_core vdd vss en chg chgb vc ibias

* Supply and enable
bon     on      vss     v = (v(vdd, vss) > 0.999*{vdd} && v(en, vss) > 0.5*v(vdd, vss)) ? 1 : 0

* Ran, then powered down
* Both flags hold on their capacitors, and the operating point starts them at 0.
bran    vss     ran     i = v(run, vss) > 0.5 ? 10u*(1 - v(ran, vss)) : 0
cran    ran     vss     1p
rran    ran     vss     1g
bdown   vss     down    i = (v(on, vss) < 0.5 && v(ran, vss) > 0.5) ? 10u*(1 - v(down, vss)) : 0
cdown   down    vss     1p
rdown   down    vss     1g

* Current, normalised on run
brun    vss     run     i = v(on, vss) > 0.5 ? 1p*(1 - v(run, vss))/(v(down, vss) > 0.5 ? {tau_restart} : {tau_first}) : -1p*v(run, vss)/50n
crun    run     vss     1p
bib     ibias   vss     i = v(run, vss)*(v(down, vss) > 0.5 ? {i_restart} : {i_first})

* Latch nodes as the deck probes them
xstart  vdd vss run     good_latch
.ends tf_core

.subckt good_latch vdd vss run
bs      s       vss     v = ({arms} > 0.5 && v(run, vss) < 0.5) ? v(vdd, vss) : 0
bsb     sb      vss     v = v(vdd, vss) - v(s, vss)
.ends good_latch

.subckt tf_cap top bottom range
c1      top     bottom  3.3p
r1      top     bottom  1g
.ends tf_cap
