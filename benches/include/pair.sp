* ----------------------------------------------------------------------------
* pair.sp    fast and slow sensor instances with bench drive
* ----------------------------------------------------------------------------
* Bench logic runs from its own supply so that it never counts as macro current.
vbench  vbench  0       {vdd}
.csparam vsup  = {vdd}
.csparam vhalf = {vdd/2}

* Fast instance
vsupf   vddf    0       {vdd}
vreff   vreffs  0       {vref}
rreff   vreffs  vreff   100
ventf   enfin   0       pwl(0 {vdd} 0.5u {vdd} 0.501u 0)
xenf    enf     enfin   vbench 0  sg13g2_inv_1
xrgf    rgf     vbench  vbench 0  sg13g2_inv_1
xfast   vddf 0 vreff enf rgf outf  tempfreq
xldf    outfb   outf    vbench 0  sg13g2_inv_1

* Slow instance
vsups   vdds    0       {vdd}
vrefs   vrefss  0       {vref}
rrefs   vrefss  vrefs   100
vents   ensin   0       pwl(0 {vdd} 0.5u {vdd} 0.501u 0)
xens    ens     ensin   vbench 0  sg13g2_inv_1
xrgs    rgs     0       vbench 0  sg13g2_inv_1
xslow   vdds 0 vrefs ens rgs outs  tempfreq
xlds    outsb   outs    vbench 0  sg13g2_inv_1

.save v(outf) v(outs)

* Frequency over 16 whole periods after three settling periods
* Each instance runs alone while the other is held in power-down, and a short
* first run sizes both later runs, so no run is longer than its count needs.
.control
alter @vents[pwl] = [ 0 $&vsup 1 $&vsup ]
tran 10n 15u
meas tran tp3 when v(outf)=$&vhalf rise=3
meas tran tp5 when v(outf)=$&vhalf rise=5
let tper = (tp5 - tp3)/2
set tper = $&tper
let tstop = tp3 + 18*tper
tran 10n $&tstop
meas tran tf0 when v(outf)=$&vhalf rise=4
meas tran tf1 when v(outf)=$&vhalf rise=20
let ffast = 16/(tf1 - tf0)
set ffast = $&ffast

alter @ventf[pwl] = [ 0 $&vsup 1 $&vsup ]
alter @vents[pwl] = [ 0 $&vsup 0.5u $&vsup 0.501u 0 ]
let tstop = 2u + 4.8*($tper)*22
tran 10n $&tstop
meas tran ts0 when v(outs)=$&vhalf rise=4
meas tran ts1 when v(outs)=$&vhalf rise=20
let fslow = 16/(ts1 - ts0)
let ffast = $ffast
.endc
