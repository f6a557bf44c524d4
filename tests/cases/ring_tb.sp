* ----------------------------------------------------------------------------
* ring_tb.sp    stand-in bench body for the trim bench
* ----------------------------------------------------------------------------
vdd  vdd 0 {vdd}
xdut out vdd 0 tempfreq
cl   out 0 20f

.ic v(xdut.n1)=0
.tran 2n 20u

.control
run
wrdata out.txt v(out)
.endc
.end
