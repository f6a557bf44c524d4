tf_comp open-loop testbench, triangle on vc at the real ramp slope
* ----------------------------------------------------------------------------
* comp.sp    tf_comp delay, supply current and power-down current
* ----------------------------------------------------------------------------
.include sg13g2_stdcell.spice
.include circuits/tf_comp.spice
.option method=gear reltol=1e-4

* The ramp slope follows ib as it does on the chip: ib into 3.3 pF (fast) or 13.2 pF (slow).
.param ib=2u cramp=3.3p
.param slope={ib/cramp}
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

.save v(vdd) v(vc) v(chg) v(chgb) v(out) i(vdd)

.control
* Cases: 2 uA fast, 2 uA slow, 0.4 uA fast, 6 uA fast
foreach k 1 2 3 4
  if $k = 1
    let ibv = 2e-6
    let cv = 3.3e-12
  end
  if $k = 2
    let ibv = 2e-6
    let cv = 13.2e-12
  end
  if $k = 3
    let ibv = 0.4e-6
    let cv = 3.3e-12
  end
  if $k = 4
    let ibv = 6e-6
    let cv = 3.3e-12
  end
  alterparam ib = $&ibv
  alterparam cramp = $&cv
  reset
  let tstop = 2.2e-6 + 1.35*cv/ibv
  tran 0.5n $&tstop
  let vmid = v(vdd)[0]/2

* Second rising and falling threshold crossings
  meas tran tvh   when v(vc)=0.30 rise=2
  meas tran tchgf when v(chg)=$&vmid fall=2
  meas tran tvl   when v(vc)=0.15 fall=2
  meas tran tchgr when v(chg)=$&vmid rise=3
  meas tran tper1 when v(vc)=0.30 rise=1
  meas tran tper2 when v(vc)=0.30 rise=2
  meas tran iavg  avg i(vdd) from=tper1 to=tper2
  meas tran ipd   avg i(vdd) from=1u to=2u
  meas tran vchg0 find v(chg) at=1.9u
  meas tran vchgb0 find v(chgb) at=1.9u
  meas tran vout0 find v(out) at=1.9u
  meas tran vchg1 find v(chg) at=2.15u
  let td_up = (tchgf - tvh)*1e9
  let td_dn = (tchgr - tvl)*1e9
  let tideal = 2*cv*0.15/ibv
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
end
.endc
.end
