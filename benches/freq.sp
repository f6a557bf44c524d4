freq: output frequency at fast and slow speed
.include circuits/tempfreq.spice
.include benches/include/speeds.sp

.control
let f_fast_mhz = ffast/1e6
let f_slow_mhz = fslow/1e6
echo "f_fast_mhz = $&f_fast_mhz"
echo "f_slow_mhz = $&f_slow_mhz"
.endc
.end
