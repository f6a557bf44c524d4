* ----------------------------------------------------------------------------
* div_taps.sp    tf_div thresholds, enabled
* ----------------------------------------------------------------------------
vsup    vdd     0       {vdd}
vrefs   vrefss  0       {vref}
rref    vrefss  vref    100

xdut    vref 0 vdd vh vl  tf_div

.control
op
let high_v = v(vh)
let low_v  = v(vl)
echo "high_v = $&high_v"
echo "low_v = $&low_v"
.endc
.end
