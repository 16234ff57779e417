// Logic of the synthesizer: registers, start-up calibration, lock detection and the modulator.
// Everything runs on clk_ref except the modulator and the divider edge counter, which run on
// clk_div. Words and probe requests cross into the divider domain by toggles, and the edge count
// comes back Gray coded. Each domain has its own reset synchroniser.

`timescale 1ns / 1ps
`default_nettype none

module qs_logic #(
    parameter int          FIXED_UNITS       = 8,
    parameter logic [15:0] TRIM_TARGET_RESET = 16'h3f41,
    parameter logic [11:0] SETTLE_RESET      = 12'd650
) (
    input  wire        clk_ref,
    input  wire        rst_n,

    // registers
    input  wire        sel,
    input  wire        write,
    input  wire [3:0]  addr,
    input  wire [15:0] wdata,
    output wire [15:0] rdata,

    input  wire        early,

    // divider
    input  wire        clk_div,
    output wire [2:0]  k,

    // loop controls
    output wire [2:0]  band,
    output wire [4:0]  trim,
    output wire        en,
    output wire        preset,
    output wire        pd,
    output wire        lock,
    output wire        cal_error
);

    // resets and early
    wire rst_ref_n;
    wire rst_div_n;
    wire early_sync;

    qs_reset_sync ref_reset (
        .clk        (clk_ref),
        .rst_n      (rst_n),
        .rst_sync_n (rst_ref_n)
    );

    qs_reset_sync div_reset (
        .clk        (clk_div),
        .rst_n      (rst_n),
        .rst_sync_n (rst_div_n)
    );

    qs_sync early_flops (
        .clk   (clk_ref),
        .rst_n (rst_ref_n),
        .d     (early),
        .q     (early_sync)
    );

    // registers
    wire [2:0]  state;
    wire        loss_seen;
    wire [9:0]  sum_first;
    wire [9:0]  sum_second;
    wire [2:0]  k_int;
    wire        fractional;
    wire        dither;
    wire [15:0] frac;
    wire [15:0] trim_target;
    wire [11:0] settle;
    wire        restart;

    qs_regs #(
        .TRIM_TARGET_RESET (TRIM_TARGET_RESET),
        .SETTLE_RESET      (SETTLE_RESET)
    ) regs (
        .clk         (clk_ref),
        .rst_n       (rst_ref_n),
        .sel         (sel),
        .write       (write),
        .addr        (addr),
        .wdata       (wdata),
        .rdata       (rdata),
        .state       (state),
        .lock        (lock),
        .loss_seen   (loss_seen),
        .cal_error   (cal_error),
        .band        (band),
        .trim        (trim),
        .sum_first   (sum_first),
        .sum_second  (sum_second),
        .k_int       (k_int),
        .fractional  (fractional),
        .dither      (dither),
        .frac        (frac),
        .trim_target (trim_target),
        .settle      (settle),
        .restart     (restart)
    );

    // sequencer
    wire        search_start;
    wire        search_done;
    wire        trim_start;
    wire        trim_clear;
    wire [2:0]  k_trim;
    wire        trim_done;
    wire        trim_error;
    wire        lock_enable;
    wire        locked;
    wire        lost;
    wire [20:0] word;
    wire        word_idle;

    qs_sequencer sequencer (
        .clk          (clk_ref),
        .rst_n        (rst_ref_n),
        .restart      (restart),
        .k_int        (k_int),
        .fractional   (fractional),
        .dither       (dither),
        .frac         (frac),
        .settle       (settle),
        .search_start (search_start),
        .search_done  (search_done),
        .trim_start   (trim_start),
        .trim_clear   (trim_clear),
        .k_trim       (k_trim),
        .trim_done    (trim_done),
        .trim_error   (trim_error),
        .lock_enable  (lock_enable),
        .locked       (locked),
        .lost         (lost),
        .word         (word),
        .word_idle    (word_idle),
        .state        (state),
        .en           (en),
        .preset       (preset),
        .pd           (pd),
        .lock         (lock),
        .cal_error    (cal_error),
        .loss_seen    (loss_seen)
    );

    // divider edges in the reference domain
    wire [7:0] edge_gray;
    wire [7:0] edge_count;
    wire [7:0] edge_step;

    qs_edgecount edges (
        .clk       (clk_ref),
        .rst_n     (rst_ref_n),
        .edge_gray (edge_gray),
        .count     (edge_count),
        .step      (edge_step)
    );

    qs_bandsearch search (
        .clk        (clk_ref),
        .rst_n      (rst_ref_n),
        .start      (search_start),
        .k_int      (k_int),
        .fractional (fractional),
        .frac       (frac),
        .edges      (edge_count),
        .band       (band),
        .done       (search_done)
    );

    // trim, with its own target at k_trim = 0
    wire       probe_request;
    wire [2:0] probe_k;
    wire [7:0] sum_target;

    assign sum_target = (k_trim == 3'd0) ? trim_target[15:8] : trim_target[7:0];

    qs_trim #(
        .FIXED_UNITS (FIXED_UNITS)
    ) trimmer (
        .clk           (clk_ref),
        .rst_n         (rst_ref_n),
        .start         (trim_start),
        .clear         (trim_clear),
        .k_trim        (k_trim),
        .target        (sum_target),
        .early         (early_sync),
        .code          (trim),
        .probe_request (probe_request),
        .probe_k       (probe_k),
        .sum_first     (sum_first),
        .sum_second    (sum_second),
        .done          (trim_done),
        .error         (trim_error)
    );

    qs_lockdet lock_detector (
        .clk    (clk_ref),
        .rst_n  (rst_ref_n),
        .enable (lock_enable),
        .step   (edge_step),
        .locked (locked),
        .lost   (lost)
    );

    // divider domain
    wire [20:0] word_bus;
    wire        word_request;
    wire        word_acknowledge;

    qs_wordsend word_sender (
        .clk         (clk_ref),
        .rst_n       (rst_ref_n),
        .word        (word),
        .acknowledge (word_acknowledge),
        .bus         (word_bus),
        .request     (word_request),
        .idle        (word_idle)
    );

    qs_divdomain divider (
        .clk              (clk_div),
        .rst_n            (rst_div_n),
        .word_request     (word_request),
        .word_k           (word_bus[2:0]),
        .word_frac        (word_bus[18:3]),
        .word_frac_en     (word_bus[19]),
        .word_dither      (word_bus[20]),
        .word_acknowledge (word_acknowledge),
        .probe_request    (probe_request),
        .probe_k          (probe_k),
        .k                (k),
        .edge_gray        (edge_gray)
    );

endmodule

`default_nettype wire
