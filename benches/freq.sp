freq: output frequency at fast and slow speed
.include circuits/tempfreq.spice
.include benches/include/speeds.sp

* Only freq_slow_typ reads the slow speed, at the typical corner and 27 C.
.csparam slow_everywhere = 0

.control
let f_fast_mhz = ffast/1e6
echo "f_fast_mhz = $&f_fast_mhz"
if $?fslow
  let f_slow_mhz = $fslow/1e6
  echo "f_slow_mhz = $&f_slow_mhz"
end
.endc
.end
