* ----------------------------------------------------------------------------
* tf_comp.spice    PMOS-input comparator with threshold switch
* ----------------------------------------------------------------------------

.subckt tf_comp vdd vss en vc vh vl ibias chg chgb out

* ----------------------------------------------------------------------------
* Bias mirror
* ----------------------------------------------------------------------------
xbias   ibias ibias vdd   vdd sg13_lv_pmos w=4u   l=1u    ng=2  $ unit, moderate inversion at 2 uA
xtail   tail  ibias vdd   vdd sg13_lv_pmos w=14u  l=1u    ng=7  $ 3.5 units, input gm sets the delay
xload2  o2    ibias vdd   vdd sg13_lv_pmos w=4u   l=1u    ng=2  $ one unit

* ----------------------------------------------------------------------------
* Threshold switch
* ----------------------------------------------------------------------------
xpassh  vth   gh    vh    vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ minimum, small switched charge
xpassl  vth   gl    vl    vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ minimum, small switched charge

* ----------------------------------------------------------------------------
* Input stage
* ----------------------------------------------------------------------------
* The high-impedance output o1 is on the vc side. Its swing couples through Cgd into the 3.3 pF
* on vc instead of the 60 kohm ladder tap, where it shifted the threshold by about 1 mV.
xinp    o1    vc    tail  vdd sg13_lv_pmos w=3u   l=0.18u ng=2  $ short, weak inversion and low load on vc and o1
xinn    d1    vth   tail  vdd sg13_lv_pmos w=3u   l=0.18u ng=2  $ matched to xinp
xmird   d1    d1    vss   vss sg13_lv_nmos w=0.42u l=0.5u ng=1  $ small, low capacitance, density kept with the tail
xmiro   o1    d1    vss   vss sg13_lv_nmos w=0.42u l=0.5u ng=1  $ matched to xmird

* ----------------------------------------------------------------------------
* Second stage
* ----------------------------------------------------------------------------
xgain   o2    o1    foot  vss sg13_lv_nmos w=0.3u l=0.3u  ng=1  $ short for gm at a small load on o1
xfoot   foot  en    vss   vss sg13_lv_nmos w=0.6u l=0.13u ng=1  $ stacks xgain leakage, few mV drop

* Feedback from o2 to the mirror diode
* The capacitor returns the swing of o2 to d1, and the mirror passes it on to
* o1 in the direction of the decision, so the two stages regenerate once o2
* leaves its rail. It has no DC path and adds no static hysteresis. At the
* ramp rates of the sensor the comparator then trips about 1.5 mV before each
* threshold, which narrows the window by about 2 % at either speed.
xboost  d1    o2    cap_cmim w=1.6u l=1.6u                      $ about 4 fF, bottom plate on the driven node

* ----------------------------------------------------------------------------
* Output logic
* ----------------------------------------------------------------------------
xenbn1  enb   en    enbs  vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ stacked off leg
xenbn2  enbs  en    vss   vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ stacked off leg
xenbp   enb   en    vdd   vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  $ minimum, leakage
xchgn1  chg   o2    vss   vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ nor2 pull-down
xchgn2  chg   enb   vss   vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ clamps chg low
xchgp1  chgp  enb   vdd   vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  $ stacked off leg
xchgp2  chg   o2    chgp  vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  $ stacked off leg
xchgbn1 chgb  chg   chgbs vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ stacked off leg
xchgbn2 chgbs en    vss   vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ stacked off leg, on while running
xchgbp  chgb  chg   vdd   vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  $ drives 5 fF
xoutn   out   chgb  vss   vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ one cell input
xoutp1  out   chgb  outs  vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  $ stacked off leg
xoutp2  outs  enb   vdd   vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  $ stacked off leg, on while running

* ----------------------------------------------------------------------------
* Threshold switch drive
* ----------------------------------------------------------------------------
* gh and gl overlap, so the incoming threshold is connected before the other one is released.
* Leakage stacks take en or enb as their second gate, so no inner node floats
* while the comparator runs. A floating stack node was pumped 0.3 V past the
* rails by channel charge at each decision and stalled the timestep control.
* With chg and chgb on the pass gates, the turn-off charge of xpassl kicked vth against the
* decision while both switches were open and stalled the comparator.
xghn1   gh    chgb  ghs   vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ nand2 pull-down
xghn2   ghs   gl    vss   vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ nand2 pull-down
xghp1   gh    chgb  ghp   vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  $ nand2 pull-up
xghp3   gh    gl    ghp   vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  $ nand2 pull-up
xghp2   ghp   enb   vdd   vdd sg13_lv_pmos w=0.6u l=0.13u ng=1  $ header, stacks both pull-ups in power-down
xgln1   gl    chg   gls   vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ stacked off leg
xgln2   gls   gh    vss   vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ stacked off leg
xglp1   gl    chg   vdd   vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  $ nand2 pull-up
xglp2   gl    gh    vdd   vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  $ nand2 pull-up

* ----------------------------------------------------------------------------
* Power-down
* ----------------------------------------------------------------------------
xpdb    ibias en    vdd   vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  $ mirrors off in power-down
* o1 low and o2 high is the chg = 0 state, so chg rises once at enable, when the input stage
* has settled. Pulling o1 high instead opened a path through the input pair into xmird.
xpdo1   o1    enb   vss   vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ minimum, load on o1
xpdo2   o2    en    vdd   vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  $ minimum, load on o2

* ----------------------------------------------------------------------------
* Estimated wiring
* ----------------------------------------------------------------------------
* Every inner node carries its wire load. Nodes left at device capacitance
* alone also stall the simulator's timestep control at each decision.
cwo1    o1     vss  3f
cwo2    o2     vss  3f
cwd1    d1     vss  2f
cwtail  tail   vss  3f
cwvth   vth    vss  3f
cwgh    gh     vss  1f
cwgl    gl     vss  1f
cwghs   ghs    vss  1f
cwghp   ghp    vss  1f
cwgls   gls    vss  1f
cwenb   enb    vss  1f
cwenbs  enbs   vss  1f
cwchgp  chgp   vss  1f
cwchgbs chgbs  vss  1f
cwouts  outs   vss  1f
cwfoot  foot   vss  1f

.ends tf_comp
