tf_cap leakage design bench
* ----------------------------------------------------------------------------
* cap_leak.sp    tf_cap leakage from vc at range = 0 after enable
* ----------------------------------------------------------------------------
.include circuits/tf_cap.spice
.include sg13g2_stdcell.spice
.option method=gear reltol=1e-4 abstol=1e-14

* ----------------------------------------------------------------------------
* Supply, range and vc
* ----------------------------------------------------------------------------
vsupply vdd 0 {vdd}
xtie0  one  0   vdd 0 sg13g2_inv_1
xtie1  zero one vdd 0 sg13g2_inv_1

* vc at 0 V in power-down, then stepped to the middle of its swing at 1 us
* with a 1 ns edge, so that after the step all current into vc is leakage
vlevel level 0 pulse(0 0.225 1u 1n 1n 1 2)
rsource level vcin 100
vmeter vcin vc 0

* ----------------------------------------------------------------------------
* Device under test
* ----------------------------------------------------------------------------
xdut vc 0 zero tf_cap

.save v(vc) v(xdut.bank) i(vmeter)

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------
.control
tran 10n 201u
meas tran leak_2us   find i(vmeter) at=3u
meas tran leak_20us  find i(vmeter) at=21u
meas tran leak_50us  find i(vmeter) at=51u
meas tran leak_200us find i(vmeter) at=201u
meas tran bank_200us find v(xdut.bank) at=201u
let leak_2us_na   = 1e9*leak_2us
let leak_20us_na  = 1e9*leak_20us
let leak_50us_na  = 1e9*leak_50us
let leak_200us_na = 1e9*leak_200us
echo "leak_2us_na = $&leak_2us_na"
echo "leak_20us_na = $&leak_20us_na"
echo "leak_50us_na = $&leak_50us_na"
echo "leak_200us_na = $&leak_200us_na"
echo "bank_200us_v = $&bank_200us"
.endc
.end
