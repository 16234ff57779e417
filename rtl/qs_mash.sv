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
    // The second accumulator takes acc2 + sum1 = acc1 + acc2 + frac - 65536 carry1, so one
    // three-operand sum gives sum2 and carry1 + carry2 in its top bits. Cascading the two adders
    // instead put both carry chains in series on the path to k, which missed the 1.25 ns divider
    // clock at the slow corner.
    logic        carry1;
    logic        carry2;
    logic [15:0] sum1;
    logic [15:0] sum2;
    logic [1:0]  carries;

    assign {carry1, sum1}  = {1'b0, acc1} + {1'b0, frac};
    assign {carries, sum2} = {2'b00, acc1} + {2'b00, acc2} + {2'b00, frac};
    assign carry2          = carries[1] | (carries[0] & !carry1);

    // noise-cancelling combination
    logic signed [4:0] k_next;

    assign k_next = $signed({2'b00, k_int}) + $signed({3'b000, carries})
                    - $signed({4'b0000, carry2_last});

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
