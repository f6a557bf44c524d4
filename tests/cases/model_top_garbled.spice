* Top level whose wiring capacitor on vc has no readable value
.subckt top vdd vss vc out
xblock  vdd vss vc out  block
cwvc    vc     vss  twentyf
.ends top
