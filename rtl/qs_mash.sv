// Second-order MASH 1-1 delta-sigma modulator for the divider word, clocked by the divider output.
// Two 18-bit accumulators are cascaded, the second one integrating the residue of the first, and
// the 16-bit word enters two bits up, so m = c1 + c2 - c2(n-1) (-1 to +2) averages to exactly
// frac / 65536 with second-order shaped noise. The dithered mode adds one bit of a 23-stage LFSR
// to the first accumulator on every edge. Integer mode and the first edge after a change of mode
// clear both accumulators, reload the LFSR and hold k = k_int.

`timescale 1ns / 1ps
`default_nettype none

module qs_mash (
    input  wire        clk,
    input  wire        rst_n,
    input  wire        frac_en,
    input  wire        dither,
    input  wire [2:0]  k_int,
    input  wire [15:0] frac,
    output reg  [2:0]  k
);

    // x^23 + x^18 + 1, maximal length from any nonzero seed
    localparam logic [22:0] LFSR_SEED = 23'h5A5A5A;

    logic [17:0] acc1;
    logic [17:0] acc2;
    logic        carry2_last;
    logic [22:0] lfsr;
    logic        dithered;

    // dither bit
    // The word's two low bits are always zero, so the dither bit goes into bit 0 of the word
    // operand. That adds it to the first accumulator without a fourth operand in the sums.
    logic        dither_bit;
    logic [17:0] word;
    logic [22:0] lfsr_next;

    assign dither_bit = dithered & lfsr[22];
    assign word       = {frac, 1'b0, dither_bit};
    assign lfsr_next  = {lfsr[21:0], lfsr[22] ^ lfsr[17]};

    // accumulator sums and carries
    // The second accumulator takes acc2 + sum1 = acc1 + acc2 + word - 2^18 carry1, so one
    // three-operand sum gives sum2 and carry1 + carry2 in its top bits. Cascading the two adders
    // instead put both carry chains in series on the path to k, which missed the 1.25 ns divider
    // clock at the slow corner.
    logic        carry1;
    logic        carry2;
    logic [17:0] sum1;
    logic [17:0] sum2;
    logic [1:0]  carries;

    assign {carry1, sum1}  = {1'b0, acc1} + {1'b0, word};
    assign {carries, sum2} = {2'b00, acc1} + {2'b00, acc2} + {2'b00, word};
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

    // clear on integer mode or a change of mode
    logic clear;

    assign clear = !frac_en || (dither != dithered);

    // Reset forces k = 0 (N = 16) rather than k_int, to keep a plain asynchronous clear. rst_n
    // must be released synchronously to clk, through a reset synchroniser in the divider domain.
    // The LFSR is loaded with its seed, never cleared, because an all-zero LFSR stays at zero.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            acc1        <= '0;
            acc2        <= '0;
            carry2_last <= 1'b0;
            lfsr        <= LFSR_SEED;
            dithered    <= 1'b0;
            k           <= 3'd0;
        end else if (clear) begin
            acc1        <= '0;
            acc2        <= '0;
            carry2_last <= 1'b0;
            lfsr        <= LFSR_SEED;
            dithered    <= dither;
            k           <= k_int;
        end else begin
            acc1        <= sum1;
            acc2        <= sum2;
            carry2_last <= carry2;
            k           <= k_fractional;
            if (dithered) begin
                lfsr <= lfsr_next;
            end
        end
    end

endmodule

`default_nettype wire
