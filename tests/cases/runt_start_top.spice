* ----------------------------------------------------------------------------
* runt_start_top.spice    stand-in top level whose first periods are runts
* ----------------------------------------------------------------------------
* Deliberate test bug, not a model of the macro. After every start (en high
* with the supply at its full value) the output gives two runt pulses of
* about 9 ns from 0.30 us on, then stays low until its regular 10 MHz output
* begins 20.3 us after the start. Counting the runts as periods would put
* the end of the first period near 0.32 us. Only the start bench test uses
* this file.
.subckt tempfreq vdd vss vref en range out

* Time since the start, one volt a microsecond
bactive active  vss     v = (v(en, vss) > 0.5*v(vdd, vss) && v(vdd, vss) > 0.999*{vdd}) ? 1 : 0
bcharge vss     timer   i = v(active, vss) > 0.5 ? 1u : 0
breset  timer   vss     i = v(active, vss) > 0.5 ? 0 : v(timer, vss)*1m
ctimer  timer   vss     1p

* Runts, then the regular output
vrunt   runt    vss     pulse(0 1 0 1n 1n 8n 20n)
vclock  clock   vss     pulse(0 1 0 1n 1n 49n 100n)
bout    out     vss     v = v(vdd, vss) * ((v(timer, vss) > 0.30 && v(timer, vss) < 0.34) ? v(runt, vss)
+                           : (v(timer, vss) > 20.3 ? v(clock, vss) : 0))

* Latch nets that the bench probes, named as in the extracted core
xcore   vdd vss     runt_core
.ends tempfreq

.subckt runt_core vdd vss
rs1     vdd         xstart_s    10k
rs2     xstart_s    vss         30k
rsb1    vdd         xstart_sb   30k
rsb2    xstart_sb   vss         10k
.ends runt_core
