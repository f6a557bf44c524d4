* ----------------------------------------------------------------------------
* cap_charge.sp    tf_cap charge between the thresholds, both speeds
* ----------------------------------------------------------------------------
.include sg13g2_stdcell.spice
vsup    vdd     0       {vdd}
vslow   high    0       {vdd}
vfast   low     0       0

* vc held at mid-swing until 1 us, so that the switched bank starts where
* the oscillator keeps it (a hot, leaky switch would otherwise charge it
* during the ramps). Then down below 0.1 V, up to about 0.4 V and down again.
.param cfast_est=3.4p  cslow_est=15.0p
.param tfast_0={cfast_est*0.14/discharge_a}  tfast_up={cfast_est*0.32/charge_a}  tfast_dn={cfast_est*0.32/discharge_a}
.param tslow_0={cslow_est*0.14/discharge_a}  tslow_up={cslow_est*0.32/charge_a}  tslow_dn={cslow_est*0.32/discharge_a}
.csparam tstop={1.1u + tslow_0 + tslow_up + tslow_dn}
vhold   hold    0       0.225
vopen   open    0       pwl(0 1 1u 1 1.001u 0)
.model  holdswitch sw vt=0.5 vh=0 ron=1 roff=1e15

.subckt drive vc hold open t0=1u tup=1u tdn=1u
isrc    0      node   pwl(0 0 1u 0 {1u+1n} {-discharge_a} {1u+t0} {-discharge_a}
+                         {1u+t0+1n} {charge_a} {1u+t0+tup} {charge_a}
+                         {1u+t0+tup+1n} {-discharge_a} {1u+t0+tup+tdn} {-discharge_a}
+                         {1u+t0+tup+tdn+1n} 0)
rpark   node   0      20meg
vmeter  node   vc     0
shold   vc     hold   open 0  holdswitch
.ends drive

xdrvf   vcf  hold open  drive  t0={tfast_0} tup={tfast_up} tdn={tfast_dn}
xdrvs   vcs  hold open  drive  t0={tslow_0} tup={tslow_up} tdn={tslow_dn}

* Devices under test with the top level's wiring on vc
xfast   vcf  0  low   tf_cap
xslow   vcs  0  high  tf_cap
cwf     vcf  0  {cwire}
cws     vcs  0  {cwire}

.save v(vcf) v(vcs) i(v.xdrvf.vmeter) i(v.xdrvs.vmeter)

* Charge up and down between the thresholds, averaged so that a leakage
* current from vc drops out
.control
tran 1n $&tstop
meas tran tf1 when v(vcf)=0.15 rise=1
meas tran tf2 when v(vcf)=0.30 rise=1
meas tran tf3 when v(vcf)=0.30 fall=1
meas tran tf4 when v(vcf)=0.15 fall=2
meas tran ts1 when v(vcs)=0.15 rise=1
meas tran ts2 when v(vcs)=0.30 rise=1
meas tran ts3 when v(vcs)=0.30 fall=1
meas tran ts4 when v(vcs)=0.15 fall=2
meas tran qf_up   integ i(v.xdrvf.vmeter) from=$&tf1 to=$&tf2
meas tran qf_down integ i(v.xdrvf.vmeter) from=$&tf3 to=$&tf4
meas tran qs_up   integ i(v.xdrvs.vmeter) from=$&ts1 to=$&ts2
meas tran qs_down integ i(v.xdrvs.vmeter) from=$&ts3 to=$&ts4
let cfast_f = (qf_up - qf_down)/0.30
let cslow_f = (qs_up - qs_down)/0.30
echo "cfast_f = $&cfast_f"
echo "cslow_f = $&cslow_f"
.endc
.end
