// ----------------------------------------------------------------------------
// tf_counter.sv    sensor edge counter over a pin-selected window
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module tf_counter (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        run,
    input  logic        en,
    input  logic [1:0]  win,
    input  logic        sens,
    output logic [17:0] code,
    output logic        valid
);

    localparam int CODE_MAX = (1 << 18) - 1;

    // Reset release
    logic [1:0] reset_sync;
    logic       reset_n;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) reset_sync <= '0;
        else        reset_sync <= {reset_sync[0], 1'b1};
    end

    assign reset_n = reset_sync[1];

    // Input synchronisers
    logic [2:0] sens_sync;
    logic [1:0] en_sync;
    logic       rise;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            sens_sync <= '0;
            en_sync   <= '0;
        end else begin
            sens_sync <= {sens_sync[1:0], sens};
            en_sync   <= {en_sync[0], en};
        end
    end

    assign rise = sens_sync[1] & ~sens_sync[2];

    // Window length
    logic [18:0] last;

    always_comb begin
        case (win)
            2'd0:    last = 19'd1023;
            2'd1:    last = 19'd8191;
            2'd2:    last = 19'd65535;
            default: last = 19'd524287;
        endcase
    end

    // Window timer and edge count
    // A window is flagged only when the one before it ran whole under the
    // same win, so a start, a win change or a sleep is never reported.
    logic        active;
    logic [1:0]  win_held;
    logic [18:0] timer;
    logic [17:0] count;
    logic [17:0] total;
    logic        armed;

    assign active = run & en_sync[1];
    assign total  = (count == 18'(CODE_MAX)) ? count : count + 18'(rise);

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            win_held <= '0;
            timer    <= '0;
            count    <= '0;
            armed    <= 1'b0;
            code     <= '0;
            valid    <= 1'b0;
        end else begin
            win_held <= win;
            valid    <= 1'b0;

            if (!active || win != win_held) begin
                timer <= '0;
                count <= '0;
                armed <= 1'b0;
            end else if (timer == last) begin
                timer <= '0;
                count <= '0;
                armed <= 1'b1;
                if (armed) begin
                    code  <= total;
                    valid <= 1'b1;
                end
            end else begin
                timer <= timer + 19'd1;
                count <= total;
            end
        end
    end

endmodule
