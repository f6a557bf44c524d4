* ----------------------------------------------------------------------------
* first_run.sp    run length from the die temperature
* ----------------------------------------------------------------------------
* The fast-speed period is about 0.55 us at 27 C and grows two to four times
* from -40 to 125 C, at most about exp(0.010 (T - 27)) at the fast corner.
* v(tfirst), read after an op, is 4 us of start-up plus six such periods with
* a margin of 1.5, in seconds.
bfirst  tfirst  0       v=4e-6 + 6*0.55e-6*exp(0.010*(temper - 27))*1.5
rfirst  tfirst  0       1k
.save v(tfirst)
