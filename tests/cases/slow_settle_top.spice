* ----------------------------------------------------------------------------
* slow_settle_top.spice    stand-in top level whose period settles late
* ----------------------------------------------------------------------------
* Deliberate test bug, not a model of the macro. After every start (en high
* with the supply at its full value) the output period starts near 0.50 us
* and falls by 1.5 % a period, so no three periods lie within 1 % of each
* other, until it holds at 0.20 us from 20.3 us after the start on. Every
* period is a full one. Only the start bench test uses this file.
.subckt tempfreq vdd vss vref en range out

* Time since the start, one volt a microsecond
bactive active  vss     v = (v(en, vss) > 0.5*v(vdd, vss) && v(vdd, vss) > 0.999*{vdd}) ? 1 : 0
bcharge vss     timer   i = v(active, vss) > 0.5 ? 1u : 0
breset  timer   vss     i = v(active, vss) > 0.5 ? 0 : v(timer, vss)*1m
ctimer  timer   vss     1p

* Phase, one volt a period
* A period falling linearly in time falls by the same fraction every period.
bphase  vss     phase   i = v(active, vss) > 0.5 ? 1u/(0.2 + 0.015*max(20.3 - v(timer, vss), 0)) : 0
bphdown phase   vss     i = v(active, vss) > 0.5 ? 0 : v(phase, vss)*1m
cphase  phase   vss     1p

* Smooth edges, so that their crossings fall between time steps correctly
bout    out     vss     v = v(active, vss) > 0.5 ? 0.5*v(vdd, vss)*(1 - tanh(3*cos(2*pi*v(phase, vss)))) : 0

* Latch nets that the bench probes, named as in the extracted core
xcore   vdd vss     slow_core
.ends tempfreq

.subckt slow_core vdd vss
rs1     vdd         xstart_s    10k
rs2     xstart_s    vss         30k
rsb1    vdd         xstart_sb   30k
rsb2    xstart_sb   vss         10k
.ends slow_core
