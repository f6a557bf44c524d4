* ----------------------------------------------------------------------------
* tf_startup.spice    restartable static start-up, half latch
* ----------------------------------------------------------------------------
.subckt tf_startup vdd vss en a b c e

* Enable complement
xinvp1  ninv  en    vdd   vdd  sg13_lv_pmos w=0.3u l=0.13u    $ logic, off leg stacked
xinvp2  enb   en    ninv  vdd  sg13_lv_pmos w=0.3u l=0.13u    $ logic, off leg stacked
xinvn2  enb   en    ninvn vss  sg13_lv_nmos w=0.3u l=0.13u    $ logic, off leg stacked
xinvn1  ninvn en    vss   vss  sg13_lv_nmos w=0.3u l=0.13u    $ logic, off leg stacked

* Sense and keeper
* The latch flips only when the sense carries more than the keeper, 1.1 to
* 2.1 times what the actuator alone forces through the mirror, so the loop
* must carry the rest.
xsense  s     e     sn    vss  sg13_lv_nmos w=8u l=8u ng=2   $ copy of the sink diode, sinks the branch current once it flows
xsensc  sn    c     vss   vss  sg13_lv_nmos w=32u l=2u ng=8  $ on at c = 0.19 V when hot, off at c = 0
xkeep   s     sb    vdd   vdd  sg13_lv_pmos w=0.15u l=12u    $ 1.1 to 2.1 times the actuator's current over the corners

* Latch inverter
xsbp    sb    s     vdd   vdd  sg13_lv_pmos w=0.15u l=36u    $ a third of the keeper, so a slow ramp leaves the latch armed
xsbn    sb    s     vss   vss  sg13_lv_nmos w=0.3u l=0.13u    $ logic

* Power-up arming
xarm    s     vdd   s     s    sg13_lv_pmos w=8u l=2u        $ about 200 fF to vdd, in accumulation
xhold   vss   sb    vss   vss  sg13_lv_nmos w=2u l=1u        $ smaller, holds sb at ground during a ramp

* Re-arm in power-down
xra1    ra    en    vdd   vdd  sg13_lv_pmos w=0.3u l=0.13u    $ stacked, leaks into s while running
xra2    s     en    ra    vdd  sg13_lv_pmos w=0.3u l=0.13u    $ stacked, leaks into s while running

* Actuator
* The cascode gate b is pulled as well as the mirror gate a. Pulling a alone
* leaves the cascodes off and the reference does not restart. The long legs
* sit at VGS = 0 while the reference runs and leak about 13 nA at ff, 125 C,
* so each has a short s-gated device in series that blocks that leakage.
xaa1    a     s     aa1   vss  sg13_lv_nmos w=0.15u l=80u    $ 0.15 to 0.5 uA, under the branch current at every corner
xaa3    aa1   s     aa    vss  sg13_lv_nmos w=0.15u l=0.13u  $ short, high VT blocks leakage when s is low
xaa2    aa    en    vss   vss  sg13_lv_nmos w=0.3u l=0.13u    $ opens the actuator in power-down
xab1    b     s     ab1   vss  sg13_lv_nmos w=0.15u l=2u     $ long, pulls b toward mid-supply only
xab3    ab1   s     ab    vss  sg13_lv_nmos w=0.15u l=0.13u  $ short, high VT blocks leakage when s is low
xab2    ab    en    vss   vss  sg13_lv_nmos w=0.3u l=0.13u    $ opens the actuator in power-down

.ends tf_startup
