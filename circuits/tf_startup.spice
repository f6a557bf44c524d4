* ----------------------------------------------------------------------------
* tf_startup.spice    restartable static start-up, half latch
* ----------------------------------------------------------------------------
.subckt tf_startup vdd vss en a b c

* Enable complement
xinvp1  ninv  en    vdd   vdd  sg13_lv_pmos w=0.3u l=0.13u
xinvp2  enb   en    ninv  vdd  sg13_lv_pmos w=0.3u l=0.13u
xinvn2  enb   en    ninvn vss  sg13_lv_nmos w=0.3u l=0.13u
xinvn1  ninvn en    vss   vss  sg13_lv_nmos w=0.3u l=0.13u

* Sense and keeper
xsense  s     c     vss   vss  sg13_lv_nmos w=1u l=0.5u
xkeep   s     sb    vdd   vdd  sg13_lv_pmos w=0.15u l=4u

* Latch inverter
xsbp    sb    s     vdd   vdd  sg13_lv_pmos w=0.15u l=4u
xsbn    sb    s     vss   vss  sg13_lv_nmos w=0.3u l=0.13u

* Power-up arming
xarm    s     vdd   s     s    sg13_lv_pmos w=4u l=2u
xhold   vss   sb    vss   vss  sg13_lv_nmos w=2u l=1u

* Re-arm in power-down
xra1    ra    en    vdd   vdd  sg13_lv_pmos w=0.3u l=0.13u
xra2    s     en    ra    vdd  sg13_lv_pmos w=0.3u l=0.13u

* Actuator
xaa1    a     s     aa    vss  sg13_lv_nmos w=0.15u l=2u
xaa2    aa    en    vss   vss  sg13_lv_nmos w=0.3u l=0.13u
xab1    b     s     ab    vss  sg13_lv_nmos w=0.15u l=2u
xab2    ab    en    vss   vss  sg13_lv_nmos w=0.3u l=0.13u

* ----------------------------------------------------------------------------
* Estimated wiring
* ----------------------------------------------------------------------------
cwninv   ninv   vss  1f
cwninvn  ninvn  vss  1f
cwenb    enb    vss  1f
cws      s      vss  1f
cwsb     sb     vss  1f
cwra     ra     vss  1f
cwaa     aa     vss  1f
cwab     ab     vss  1f

.ends tf_startup
