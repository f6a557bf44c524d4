tf_comp open-loop testbench, triangle on vc at the real ramp slope
* ----------------------------------------------------------------------------
* comp.sp    tf_comp delay, supply current and power-down current
* ----------------------------------------------------------------------------
* The blocks and the core (schematic, or the extracted one named by CORE) come
* in through the top level.
.include circuits/tempfreq.spice
.option method=gear reltol=1e-4

* The ramp slope follows the charge current ich as it does on the chip: ich
* into 3.3 pF (fast) or four times that (slow). ib is the comparator bias.
.param ib=2u ich=2u cramp=3.3p
.param slope={ich/cramp}
.param ton=2u tstart={ton+0.2u} trise={0.35/slope} thalf={0.25/slope}

* ----------------------------------------------------------------------------
* Supplies and enable
* ----------------------------------------------------------------------------
vdd     vdd   0     {vdd}
vddload vddl  0     {vdd}
vddb    vddb  0     {vdd}
ven     enn   0     pwl(0 {vdd} {ton} {vdd} {ton+1n} 0)
xendrv  en    enn   vddb  0   sg13g2_inv_1

* ----------------------------------------------------------------------------
* Thresholds and bias
* ----------------------------------------------------------------------------
vvh     vhs   0     0.30
rvh     vhs   vh    60k
vvl     vls   0     0.15
rvl     vls   vl    45k
* The sink follows en as the tf_core sink does, so the power-down current is the comparator's own.
iibias  ibias 0     pwl(0 0 {ton} 0 {ton+1n} {ib})

* ----------------------------------------------------------------------------
* Ramp on vc
* ----------------------------------------------------------------------------
* vc sits at 0 V in power-down and first rises through both thresholds, as after enable.
vramp   vcs   0     pwl(0 0 {tstart} 0 {tstart+trise} 0.35 {tstart+trise+thalf} 0.10
+                       {tstart+trise+2*thalf} 0.35 {tstart+trise+3*thalf} 0.10
+                       {tstart+trise+4*thalf} 0.35)
rramp   vcs   vc    2k
xcvc    vc    0     cap_cmim w=46.6u l=46.6u

* ----------------------------------------------------------------------------
* Comparator and loads
* ----------------------------------------------------------------------------
xdut    vdd 0 en vc vh vl ibias chg chgb out tf_comp
xlchg   0     chg   0     0   sg13_lv_nmos w=1u l=0.3u
xlchgb  0     chgb  0     0   sg13_lv_nmos w=1u l=0.3u
xlout   outb  out   vddl  0   sg13g2_inv_1

* ----------------------------------------------------------------------------
* Corner bias from the core
* ----------------------------------------------------------------------------
* A running core on its own supply, charging with vc held mid-ramp. Its
* charge current sets the ramp of the corner case, and its bias copy, read
* into a copy of the comparator's diode, sets that case's ib.
vcore   vcore 0     {vdd}
vhold   vch   0     0.225
vcmeter vcore cbd   0
xcbias  ibc   ibc   cbd   cbd sg13_lv_pmos w=4u   l=1u    ng=2
xcore   vcore 0 vcore vcore 0 vch ibc tf_core

.save v(vdd) v(vc) v(chg) v(chgb) v(out) i(vdd) i(vhold) i(vcmeter)

.control
* Core currents at this corner
op
let ich_core_ua = i(vhold)*1e6
let ib_core_ua = i(vcmeter)*1e6
echo "ich_core_ua = $&ich_core_ua"
echo "ib_core_ua = $&ib_core_ua"
set ich_core = $&i(vhold)
set ib_core = $&i(vcmeter)

* Cases: 2 uA fast, 2 uA slow, 0.4 uA fast, 6 uA fast, core currents fast and slow
foreach k 1 2 3 4 5 6
  set ibs = 2e-6
  set cvs = 3.3e-12
  if $k = 2
    set cvs = 13.2e-12
  end
  if $k = 3
    set ibs = 0.4e-6
  end
  if $k = 4
    set ibs = 6e-6
  end
  set ichs = $ibs
  if $k ge 5
    set ibs = $ib_core
    set ichs = $ich_core
  end
  if $k = 6
    set cvs = 13.2e-12
  end
  alterparam ib = $ibs
  alterparam ich = $ichs
  alterparam cramp = $cvs
  reset
  let tstop = 2.2e-6 + 1.35*$cvs/$ichs
  tran 0.5n $&tstop
  let vmid = v(vdd)[0]/2

* Second rising and falling threshold crossings
* Each crossing is the first one after the turn of the ramp before it. The
* comparator's kickback moves vc by a fraction of a millivolt, so a decision
* right at the threshold would count twice by edge number alone.
  let tvalley = 2.2e-6 + 0.60*$cvs/$ichs
  let tpeak = 2.2e-6 + 0.85*$cvs/$ichs
  meas tran tvh   when v(vc)=0.30 rise=1 td=$&tvalley
  meas tran tchgf when v(chg)=$&vmid fall=1 td=$&tvalley
  meas tran tvl   when v(vc)=0.15 fall=1 td=$&tpeak
  meas tran tchgr when v(chg)=$&vmid rise=1 td=$&tpeak
  meas tran tper1 when v(vc)=0.30 rise=1
  let tper2 = tvh
  meas tran iavg  avg i(vdd) from=tper1 to=tper2
  meas tran ipd   avg i(vdd) from=1u to=2u
  meas tran vchg0 find v(chg) at=1.9u
  meas tran vchgb0 find v(chgb) at=1.9u
  meas tran vout0 find v(out) at=1.9u
  meas tran vchg1 find v(chg) at=2.15u
  let td_up = (tchgf - tvh)*1e9
  let td_dn = (tchgr - tvl)*1e9
  let tideal = 2*$cvs*0.15/$ichs
* In the loop each delay also adds an overshoot that the next ramp has to cover, so it counts twice.
  let td_pct = 2*(tchgf - tvh + tchgr - tvl)/tideal*100
  let ion_ua = -iavg*1e6
  let ipd_na = -ipd*1e9

  if $k = 1
    echo "td_up_ns = $&td_up"
    echo "td_dn_ns = $&td_dn"
    echo "td_pct = $&td_pct"
    echo "ion_ua = $&ion_ua"
    echo "ipd_na = $&ipd_na"
    echo "pd_chg = $&vchg0"
    echo "pd_chgb = $&vchgb0"
    echo "pd_out = $&vout0"
    echo "en_chg = $&vchg1"
  end
  if $k = 2
    echo "td_up_slow_ns = $&td_up"
    echo "td_dn_slow_ns = $&td_dn"
    echo "td_slow_pct = $&td_pct"
  end
  if $k = 3
    echo "td_up_ib04_ns = $&td_up"
    echo "td_dn_ib04_ns = $&td_dn"
    echo "td_ib04_pct = $&td_pct"
  end
  if $k = 4
    echo "td_up_ib6_ns = $&td_up"
    echo "td_dn_ib6_ns = $&td_dn"
    echo "td_ib6_pct = $&td_pct"
  end
  if $k = 5
    echo "td_up_core_ns = $&td_up"
    echo "td_dn_core_ns = $&td_dn"
    echo "td_core_pct = $&td_pct"
    set fast_pct = $&td_pct
  end
  if $k = 6
    echo "td_up_slow_core_ns = $&td_up"
    echo "td_dn_slow_core_ns = $&td_dn"
    echo "td_slow_core_pct = $&td_pct"
* The part of the delay that stays fixed in time between the two speeds is
* what pulls the speed ratio below the capacitor ratio. The rest scales with
* the ramp like a threshold shift.
    let td_fixed_pct = 4*($fast_pct - td_pct)/3
    echo "td_fixed_pct = $&td_fixed_pct"
  end
end
.endc
.end
