// ----------------------------------------------------------------------------
// counter_cosim.sv    counter with its 50 MHz clock for d_cosim
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

// The clock is made here, not in ngspice. Every input event costs d_cosim a
// switch to the Icarus thread, and a clock from ngspice made the runs two to
// three times slower. The first rising edge is at 10 ns (tempfreq/cosim.py).
module counter_cosim (
    input  logic        rst_n,
    input  logic        run,
    input  logic        en,
    input  logic [1:0]  win,
    input  logic        sens,
    output logic [17:0] code,
    output logic        valid
);

    logic clk = 1'b0;

    always #10 clk = ~clk;

    tf_counter counter (.*);

endmodule
