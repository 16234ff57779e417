// qs_mash with one input and one output vector for ngspice d_cosim

`timescale 1ns / 1ps
`default_nettype none

// vlnggen lists ports in its own order and maps the first node of each d_cosim vector to the
// most significant bit, so the instance line reads {rst_n, dither, frac_en, k_int, frac, clk} and
// k[2:0].
module qs_mash_cosim (
    input  wire [22:0] pins,
    output wire [2:0]  word
);

    qs_mash mash (
        .clk     (pins[0]),
        .frac    (pins[16:1]),
        .k_int   (pins[19:17]),
        .frac_en (pins[20]),
        .dither  (pins[21]),
        .rst_n   (pins[22]),
        .k       (word)
    );

endmodule

`default_nettype wire
