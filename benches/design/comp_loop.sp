tf_comp closed-loop testbench, comparator oscillating with a switched 2 uA and cap_cmim
* ----------------------------------------------------------------------------
* comp_loop.sp    tf_comp in a relaxation loop against the ideal period
* ----------------------------------------------------------------------------
.include sg13g2_stdcell.spice
.include circuits/tf_comp.spice
.option method=gear reltol=1e-4

.param ib=2u ton=2u
.param wcap=46.6u

* ----------------------------------------------------------------------------
* Supplies and enable
* ----------------------------------------------------------------------------
vdd     vdd   0     {vdd}
vddb    vddb  0     {vdd}
ven     enn   0     pwl(0 {vdd} {ton} {vdd} {ton+1n} 0)
xendrv  en    enn   vddb  0   sg13g2_inv_1
xenb    enb   en    vddb  0   sg13g2_inv_1

* ----------------------------------------------------------------------------
* Thresholds and comparator bias
* ----------------------------------------------------------------------------
vvh     vhs   0     0.30
rvh     vhs   vh    60k
vvl     vls   0     0.15
rvl     vls   vl    45k
iibias  ibias 0     pwl(0 0 {ton} 0 {ton+1n} {ib})

* ----------------------------------------------------------------------------
* Switched charge and discharge current
* ----------------------------------------------------------------------------
* Mirrors fed by the bench current, each steered by a MOS pair between vc and a dump node.
* chg and chgb each see one PMOS and one NMOS gate, about 5 fF in all.
isrc    pdio  0     {ib}
xpdio   pdio  pdio  vddb  vddb sg13_lv_pmos w=4u l=2u
xpsrc   psrc  pdio  vddb  vddb sg13_lv_pmos w=4u l=2u
xpon    vc    chgb  psrc  vddb sg13_lv_pmos w=1u l=0.13u
xpdump  0     chg   psrc  vddb sg13_lv_pmos w=1u l=0.13u
isnk    vddb  ndio  {ib}
xndio   ndio  ndio  0     0    sg13_lv_nmos w=2u l=2u
xnsnk   nsnk  ndio  0     0    sg13_lv_nmos w=2u l=2u
xnon    vc    chgb  nsnk  0    sg13_lv_nmos w=1u l=0.13u
xndump  vddb  chg   nsnk  0    sg13_lv_nmos w=1u l=0.13u
xclamp  vc    enb   0     0    sg13_lv_nmos w=1u l=0.13u
xcvc    vc    0     cap_cmim w={wcap} l={wcap}

* ----------------------------------------------------------------------------
* Comparator and output load
* ----------------------------------------------------------------------------
xdut    vdd 0 en vc vh vl ibias chg chgb out tf_comp
xlout   outb  out   vddb  0   sg13g2_inv_1

.save v(vdd) v(vc) v(chg) v(out) i(vdd) v(vh) v(vl)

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
  let wv = 46.6e-6*sqrt(cv/3.3e-12)
  alterparam ib = $&ibv
  alterparam wcap = $&wv
  reset
  let tnom = 2*cv*0.15/ibv
  let tstop = 2.2e-6 + 9*tnom
  tran 1n $&tstop
  let vmid = v(vdd)[0]/2

* Period from out over cycles 3 to 8, ideal period from the ramp slopes inside the window
  meas tran tr3  when v(out)=$&vmid rise=3
  meas tran tr8  when v(out)=$&vmid rise=8
  meas tran tu1  when v(vc)=0.18 rise=4
  meas tran tu2  when v(vc)=0.27 rise=4
  meas tran td1  when v(vc)=0.27 fall=4
  meas tran td2  when v(vc)=0.18 fall=4
  meas tran iavg avg i(vdd) from=tr3 to=tr8
  meas tran ipd  avg i(vdd) from=1u to=2u
  meas tran vmax max v(vc) from=tr3 to=tr8
  meas tran vmin min v(vc) from=tr3 to=tr8
  meas tran vhavg avg v(vh) from=tr3 to=tr8
  meas tran vlavg avg v(vl) from=tr3 to=tr8
  let period = (tr8 - tr3)/5
  let tideal = (tu2 - tu1 + td2 - td1)*0.15/0.09
  let freq_mhz = 1e-6/period
  let dev_pct = (period/tideal - 1)*100
  let ion_ua = -iavg*1e6
  let ipd_na = -ipd*1e9
  let swing_mv = (vmax - vmin)*1000
  let vh_shift_uv = (vhavg - 0.30)*1e6
  let vl_shift_uv = (vlavg - 0.15)*1e6

  if $k = 1
    echo "freq_mhz = $&freq_mhz"
    echo "dev_pct = $&dev_pct"
    echo "swing_mv = $&swing_mv"
    echo "vh_shift_uv = $&vh_shift_uv"
    echo "vl_shift_uv = $&vl_shift_uv"
    echo "ion_ua = $&ion_ua"
    echo "ipd_na = $&ipd_na"
    set pfast = $&period
    set ifast = $&tideal
  end
  if $k = 2
    echo "freq_slow_mhz = $&freq_mhz"
    echo "dev_slow_pct = $&dev_pct"
    let ratio = period/$pfast
    let ratio_ideal = tideal/$ifast
    let ratio_err_pct = (ratio/ratio_ideal - 1)*100
    echo "ratio = $&ratio"
    echo "ratio_err_pct = $&ratio_err_pct"
  end
  if $k = 3
    echo "freq_ib04_mhz = $&freq_mhz"
    echo "dev_ib04_pct = $&dev_pct"
  end
  if $k = 4
    echo "freq_ib6_mhz = $&freq_mhz"
    echo "dev_ib6_pct = $&dev_pct"
  end
end
.endc
.end
