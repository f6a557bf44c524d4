// ----------------------------------------------------------------------------
// counter_reset_tb.sv    counter outputs after reset from unknown inputs
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module counter_reset_tb;

    localparam int CHECKED_CYCLES = 4 * 1024 + 64;

    logic        clk;
    logic        rst_n;
    logic        run;
    logic        en;
    logic [1:0]  win;
    logic        sens;
    logic [17:0] code;
    logic        valid;

    int unknown_outputs = 0;
    int valid_pulses    = 0;

    tf_counter dut (.*);

    // Clock, unknown for the first 100 ns
    initial begin
        clk = 1'bx;
        #100 clk = 1'b0;
        forever #10 clk = ~clk;
    end

    // Reset with every other input unknown, released on a falling clock edge
    initial begin
        rst_n = 1'b0;
        {run, en, win, sens} = 'x;
        #200 rst_n = 1'b1;
        #5 {run, en, win, sens} = '0;
        {run, en} = 2'b11;
        forever #48.5 sens = ~sens;
    end

    // Output check in the middle of every cycle after release
    initial begin
        @(posedge rst_n);
        repeat (CHECKED_CYCLES) begin
            @(negedge clk);
            unknown_outputs += $countbits({code, valid}, 'x, 'z);
            if (valid === 1'b1) valid_pulses++;
        end
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("valid_pulses = %0d", valid_pulses);
        $display("last_code = %0d", code);
        $finish;
    end

endmodule
