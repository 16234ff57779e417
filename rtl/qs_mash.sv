// Second-order MASH 1-1 delta-sigma modulator for the divider word, clocked by the divider output.
// Two 16-bit accumulators are cascaded, the second one integrating the residue of the first, and
// the offset m = c1 + c2 - c2(n-1) (-1 to +2) averages to exactly frac / 65536 with second-order
// shaped noise. Each rising edge registers k = k_int + m, and integer mode holds k = k_int with
// both accumulators cleared, so every switch into fractional mode starts from the same state.

`timescale 1ns / 1ps
`default_nettype none

module qs_mash (
    input  wire        clk,
    input  wire        rst_n,
    input  wire        frac_en,
    input  wire [2:0]  k_int,
    input  wire [15:0] frac,
    output reg  [2:0]  k
);

    logic [15:0] acc1;
    logic [15:0] acc2;
    logic        carry2_last;

    // accumulator sums and carries
    logic        carry1;
    logic        carry2;
    logic [15:0] sum1;
    logic [15:0] sum2;

    assign {carry1, sum1} = {1'b0, acc1} + {1'b0, frac};
    assign {carry2, sum2} = {1'b0, acc2} + {1'b0, sum1};

    // noise-cancelling combination
    logic signed [4:0] k_next;

    assign k_next = $signed({2'b00, k_int}) + $signed({4'b0000, carry1})
                    + $signed({4'b0000, carry2}) - $signed({4'b0000, carry2_last});

    // Clamp to the word range instead of wrapping. A wrap from 7 to 0 would step the divider
    // phase by seven prescaler periods the wrong way. Fractional mode is only used with k_int
    // of 1 to 5, where the clamp never acts.
    logic [2:0] k_fractional;

    assign k_fractional = k_next[4] ? 3'd0 : (k_next[3] ? 3'd7 : k_next[2:0]);

    // Reset forces k = 0 (N = 16) rather than k_int, to keep a plain asynchronous clear. rst_n
    // must be released synchronously to clk, through a reset synchroniser in the divider domain.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            acc1        <= '0;
            acc2        <= '0;
            carry2_last <= 1'b0;
            k           <= 3'd0;
        end else if (frac_en) begin
            acc1        <= sum1;
            acc2        <= sum2;
            carry2_last <= carry2;
            k           <= k_fractional;
        end else begin
            acc1        <= '0;
            acc2        <= '0;
            carry2_last <= 1'b0;
            k           <= k_int;
        end
    end

endmodule

`default_nettype wire
