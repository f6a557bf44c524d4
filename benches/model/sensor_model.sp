* ----------------------------------------------------------------------------
* sensor_model.sp    tf_sensor model output at fast speed
* ----------------------------------------------------------------------------
vsup    vdd     0       {vdd}
vrefs   vrefss  0       {vref}
rref    vrefss  vref    100
vens    en      0       pwl(0 0 0.5u 0 0.501u {vdd})
vrg     range   0       0
nsensor vdd 0 vref en range out  tfs
.csparam vhalf={vdd/2}

.control
tran $&tstep $&tstop 0 $&tstep
wrdata out.txt v(out)
.endc
.end
