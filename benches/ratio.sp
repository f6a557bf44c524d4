ratio: fast-to-slow frequency ratio
.include circuits/tempfreq.spice
.include benches/include/speeds.sp
.csparam slow_everywhere = 1

.control
let fslow = $fslow
let ratio = ffast/fslow
let f_fast_mhz = ffast/1e6
let f_slow_mhz = fslow/1e6
echo "ratio = $&ratio"
echo "f_fast_mhz = $&f_fast_mhz"
echo "f_slow_mhz = $&f_slow_mhz"
.endc
.end
