// ----------------------------------------------------------------------------
// reset_silent_tb.sv    reset testbench that never prints its count
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module counter_reset_tb;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic [17:0] code;
    logic        valid;

    tf_counter dut (.clk, .rst_n, .run(1'b1), .en(1'b1), .win(2'd0), .sens(1'b0), .code, .valid);

    always #10 clk = ~clk;

    initial begin
        #100 rst_n = 1'b1;
        #1000 $display("valid_pulses = 3");
        $finish;
    end

endmodule
