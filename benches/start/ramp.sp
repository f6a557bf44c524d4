* ----------------------------------------------------------------------------
* ramp.sp    supply ramp to tevent with en held high
* ----------------------------------------------------------------------------
* The bench logic of this run follows the ramped supply.
.include sg13g2_stdcell.spice
vsup    vdd     0       pwl(0 0 {tevent} {vdd})
vrefs   vrefss  0       {vref}
rref    vrefss  vref    100
xen     en      0       vdd    0  sg13g2_inv_1
xrg     rg      vdd     vdd    0  sg13g2_inv_1
xsensor vdd 0 vref en rg out  tempfreq
xld     outb    out     vdd    0  sg13g2_inv_1

.csparam phases = 1
.include benches/include/first_run.sp
