* ----------------------------------------------------------------------------
* chip.sp    sensor macro on transistors with the counter in d_cosim
* ----------------------------------------------------------------------------
* benches/chip.py places the corner header, the cells, the top level and the
* control drive (nodes en_in, rst_in and run_in, tran lengths tstop and tmax)
* ahead of this body.
.include sg13g2_stdcell.spice

* Supplies
* Bench logic runs from its own supply so that it never counts as macro current.
vsup    vdd     0       {vdd}
vbench  vbench  0       {vdd}
vrefs   vrefss  0       {vref}
rref    vrefss  vref    100

* Clock, 50 MHz
* The clock comes from a generator with 2 ns edges through its 50 ohm output,
* not through a kit buffer. The buffer's sharp edges cost about 115 time
* steps a clock cycle against 20 here, which put the run far past its CPU
* budget. Rising edges cross vdd/2 at 10 ns modulo 20 ns, so the control
* edges of chip.py at whole multiples of 20 ns fall midway between them.
vclk    clk_in  0       pulse(0 {vdd} 9n 2n 2n 8n 20n)
rclk    clk_in  clk_a   50

* Control drive
xen     en      en_in   vbench 0  sg13g2_buf_1
xrst    rst_a   rst_in  vbench 0  sg13g2_buf_1
xrun    run_a   run_in  vbench 0  sg13g2_buf_1
xwin    win_a   vbench  vbench 0  sg13g2_inv_1
xrange  range   vbench  vbench 0  sg13g2_inv_1

* Macro and its output load
xsensor vdd 0 vref en range out  tempfreq
xld     outb    out     vbench 0  sg13g2_inv_1

* Bridges
* Both window bits come from the one static-low driver (win = 0).
abridge [clk_a rst_a run_a en win_a win_a out] [clk rst_n run en_d win1 win0 sens] bridge
.model bridge adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)

* Counter
* tf_counter declares its inputs, then its outputs, so it is the d_cosim top
* as it stands: one input vector and one output vector, each bus MSB first.
acounter [clk rst_n run en_d win1 win0 sens]
+        [code17 code16 code15 code14 code13 code12 code11 code10 code9
+         code8 code7 code6 code5 code4 code3 code2 code1 code0 valid] counter
.model counter d_cosim(simulation="ivlng" sim_args=["chip.vvp"] delay=10p)

.save v(out)

.control
* ngspice lowers trtol from 7 to 1 for a circuit with XSPICE devices, which
* nearly doubled the time steps. xtrtol keeps the default of the other benches.
set xtrtol=7
esave clk valid code17 code16 code15 code14 code13 code12 code11 code10 code9
+ code8 code7 code6 code5 code4 code3 code2 code1 code0
tran 1n $&tstop 0 $&tmax
wrdata out.txt v(out)
eprvcd clk valid code17 code16 code15 code14 code13 code12 code11 code10 code9
+ code8 code7 code6 code5 code4 code3 code2 code1 code0 > chip.vcd
.endc
.end
