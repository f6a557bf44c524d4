ratio: fast-to-slow frequency ratio
.include circuits/tempfreq.spice
.include benches/include/speeds.sp

.control
let ratio = ffast/fslow
echo "ratio = $&ratio"
.endc
.end
