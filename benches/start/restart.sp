* ----------------------------------------------------------------------------
* restart.sp    enable, power-down and restart of one macro
* ----------------------------------------------------------------------------
* The enable rises at tevent. watch.sp powers the macro down through vena
* once the output has settled, and enables it again toff later.
.include sg13g2_stdcell.spice
vbench  vbench  0       {vdd}
vsup    vdd     0       {vdd}
vrefs   vrefss  0       {vref}
rref    vrefss  vref    100
vena    enain   0       pwl(0 {vdd} {tevent} {vdd} {tevent + 1n} 0)
xen     en      enain   vbench 0  sg13g2_inv_1
xrg     rg      vbench  vbench 0  sg13g2_inv_1
xsensor vdd 0 vref en rg out  tempfreq
xld     outb    out     vbench 0  sg13g2_inv_1

.csparam phases = 2
.include benches/include/first_run.sp
