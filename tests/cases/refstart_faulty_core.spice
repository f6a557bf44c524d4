* ----------------------------------------------------------------------------
* refstart_faulty_core.spice    deliberate test bug, behavioural core
* ----------------------------------------------------------------------------
* Deliberate test bug: a behavioural core with faults that the refstart deck
* must fail. With crawl_first or crawl_restart set, that start gets no push
* from an actuator, and the current rises as a logistic seeded by a leakage
* fraction eps with time constant tau_crawl, as a core whose actuator legs
* have their gates tied to ground. drift makes the current rise by that
* fraction a microsecond from t_drift on, and stuck keeps the latch armed.
* Otherwise it behaves as refstart_good_core.spice. The test sets every
* parameter. Only the refstart deck test uses this file.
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
bcrawl  crawl   vss     v = v(down, vss) > 0.5 ? {crawl_restart} : {crawl_first}
brun    vss     run     i = v(on, vss) > 0.5 ? 1p*(v(crawl, vss) > 0.5 ? (v(run, vss) + {eps})*(1 - v(run, vss))/{tau_crawl} : (1 - v(run, vss))/(v(down, vss) > 0.5 ? {tau_restart} : {tau_first})) : -1p*v(run, vss)/50n
crun    run     vss     1p
bib     ibias   vss     i = v(run, vss)*(v(down, vss) > 0.5 ? {i_restart} : {i_first})*(1 + {drift}*(time > {t_drift} ? (time - {t_drift})/1u : 0))

* Latch nodes as the deck probes them
xstart  vdd vss run     faulty_latch
.ends tf_core

.subckt faulty_latch vdd vss run
bs      s       vss     v = ({stuck} > 0.5 || ({arms} > 0.5 && v(run, vss) < 0.5)) ? v(vdd, vss) : 0
bsb     sb      vss     v = v(vdd, vss) - v(s, vss)
.ends faulty_latch

.subckt tf_cap top bottom range
c1      top     bottom  3.3p
r1      top     bottom  1g
.ends tf_cap
