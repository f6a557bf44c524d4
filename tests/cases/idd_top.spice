* ----------------------------------------------------------------------------
* idd_top.spice    behavioural top level with known supply currents
* ----------------------------------------------------------------------------
* Once en is high, out is a square wave of the given period that rises at
* 0.5 us, and the supply draws i_on, 1.5 times while out is high and half
* while it is low, plus 2 i_on until 1.5 us. In power-down it draws i_pd plus
* a tail of i_tail that decays with tau_tail from the power-down. The test
* sets every parameter. Only the idd deck test uses this file.
.subckt tempfreq vdd vss vref en range out

* Output
vclock  clock   vss     pulse(0 {vdd} 0.5u 2n 2n {period/2 - 2n} {period})
bout    out     vss     v = v(en, vss) > 0.5*v(vdd, vss) ? v(clock, vss) : 0

* Tail, held at 1 while enabled
btail   vss     tail    i = v(en, vss) > 0.5*v(vdd, vss) ? 1p*(1 - v(tail, vss))/1n : -1p*v(tail, vss)/{tau_tail}
ctail   tail    vss     1p

* Supply
bsup    vdd     vss     i = v(en, vss) > 0.5*v(vdd, vss) ? {i_on}*(v(clock, vss) > 0.5*v(vdd, vss) ? 1.5 : 0.5) + (time < 1.5u ? 2*{i_on} : 0) : {i_pd} + {i_tail}*v(tail, vss)
.ends tempfreq
