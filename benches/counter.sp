counter: tf_counter through d_cosim around the sensor model
* ----------------------------------------------------------------------------
* counter.sp    counter and sensor model, one case a run
* ----------------------------------------------------------------------------
* case.sp comes from benches/counter.py, with the drive of one case and its
* tran lengths tstop and tmax.
.include case.sp
.options temp=27

.param vdd=1.2
vsup    vdd     0       {vdd}
vrefs   vref    0       0.6

* Sensor model
.model tfs tf_sensor
nsensor vdd 0 vref sensor_en range out tfs

* Plain 25 MHz source for the saturating code
* The model cannot reach clk/2, so this gated ring stands in for it. It
* idles low and makes its first rising edge 20 ns after plain_a rises.
aplain  [plain_off ring]  ring    ring_gate
ainv    plain   plain_off   inv_fast
.model ring_gate d_nor(rise_delay=20n fall_delay=20n)
.model inv_fast  d_inverter(rise_delay=1p fall_delay=1p)

* Bridges
asensor [out]   [sensor]    bridge
actl    [rst_a run_a en_a win1_a win0_a plain_a] [rst_n run en win1 win0 plain] bridge
aor     [sensor ring]   sens    or_fast
.model bridge  adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model or_fast d_or(rise_delay=1p fall_delay=1p)

* Counter
* The Icarus shim takes all inputs, then all outputs, each bus MSB first, so
* one input vector and one output vector follow counter_cosim.sv in order.
acounter [rst_n run en win1 win0 sens]
+        [code17 code16 code15 code14 code13 code12 code11 code10 code9
+         code8 code7 code6 code5 code4 code3 code2 code1 code0 valid] counter
.model counter d_cosim(simulation="ivlng" sim_args=["counter.vvp"] delay=10p)

.control
esave sens valid code17 code16 code15 code14 code13 code12 code11 code10 code9
+ code8 code7 code6 code5 code4 code3 code2 code1 code0
save out
tran 1n $&tstop 0 $&tmax
eprvcd sens valid code17 code16 code15 code14 code13 code12 code11 code10 code9
+ code8 code7 code6 code5 code4 code3 code2 code1 code0 > counter.vcd
.endc
.end
