* Top level with two wiring capacitors on vc and one elsewhere
.subckt top vdd vss vc out
xblock  vdd vss vc out  block
cwvc    vc     vss  20f
cwvc2   vc     vss  0.5p
cwout   out    vss  7f
.ends top
