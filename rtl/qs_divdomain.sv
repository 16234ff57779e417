// Divider-clock side of the logic: the modulator, the word it runs and the edge count.
// The word arrives from the reference domain by a toggle handshake and is held on a bus that
// doesn't move until the acknowledge toggle has gone back. Each flip of the probe toggle swaps
// the modulator's k_int for probe_k during exactly one clk_div cycle, which the modulator's own
// register turns into one changed divide cycle. A Gray-coded count of clk_div edges goes back
// for band search and lock detection.

`timescale 1ns / 1ps
`default_nettype none

module qs_divdomain (
    input  wire        clk,
    input  wire        rst_n,

    // word handshake
    input  wire        word_request,
    input  wire [2:0]  word_k,
    input  wire [15:0] word_frac,
    input  wire        word_frac_en,
    input  wire        word_dither,
    output logic       word_acknowledge,

    // probe
    input  wire        probe_request,
    input  wire [2:0]  probe_k,

    output wire [2:0]  k,
    output logic [7:0] edge_gray
);

    // word capture
    logic        word_request_sync;
    logic [2:0]  run_k;
    logic [15:0] run_frac;
    logic        run_frac_en;
    logic        run_dither;

    qs_sync word_sync (
        .clk   (clk),
        .rst_n (rst_n),
        .d     (word_request),
        .q     (word_request_sync)
    );

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            word_acknowledge <= 1'b0;
            run_k            <= 3'd0;
            run_frac         <= 16'd0;
            run_frac_en      <= 1'b0;
            run_dither       <= 1'b0;
        end else if (word_request_sync != word_acknowledge) begin
            word_acknowledge <= word_request_sync;
            run_k            <= word_k;
            run_frac         <= word_frac;
            run_frac_en      <= word_frac_en;
            run_dither       <= word_dither;
        end
    end

    // probe pulse, one cycle per toggle
    logic probe_request_sync;
    logic probe_seen;
    logic probe_active;

    qs_sync probe_sync (
        .clk   (clk),
        .rst_n (rst_n),
        .d     (probe_request),
        .q     (probe_request_sync)
    );

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            probe_seen <= 1'b0;
        end else begin
            probe_seen <= probe_request_sync;
        end
    end

    assign probe_active = probe_request_sync ^ probe_seen;

    // modulator
    qs_mash mash (
        .clk     (clk),
        .rst_n   (rst_n),
        .frac_en (run_frac_en),
        .dither  (run_dither),
        .k_int   (probe_active ? probe_k : run_k),
        .frac    (run_frac),
        .k       (k)
    );

    // edge count
    logic [7:0] edge_count;
    logic [7:0] edge_count_next;

    assign edge_count_next = edge_count + 8'd1;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            edge_count <= 8'd0;
            edge_gray  <= 8'd0;
        end else begin
            edge_count <= edge_count_next;
            edge_gray  <= edge_count_next ^ (edge_count_next >> 1);
        end
    end

endmodule

`default_nettype wire
