// Register block of the synthesizer logic, on the reference clock.
// A write happens at a rising edge with sel and write high, and it is checked before anything
// changes: a word the divider can't run in its mode, mode 3, an unknown or read-only address, and
// a zero target or wait are refused and only set the sticky refused bit. An accepted write to FREQ
// or FRAC raises restart for that cycle, which sends the sequencer back to band search.

`timescale 1ns / 1ps
`default_nettype none

module qs_regs #(
    parameter logic [15:0] TRIM_TARGET_RESET = 16'h3f41,
    parameter logic [11:0] SETTLE_RESET      = 12'd650
) (
    input  wire         clk,
    input  wire         rst_n,

    // access
    input  wire         sel,
    input  wire         write,
    input  wire  [3:0]  addr,
    input  wire  [15:0] wdata,
    output logic [15:0] rdata,

    // status
    input  wire  [2:0]  state,
    input  wire         lock,
    input  wire         loss_seen,
    input  wire         cal_error,
    input  wire  [2:0]  band,
    input  wire  [4:0]  trim,
    input  wire  [9:0]  sum_first,
    input  wire  [9:0]  sum_second,

    // settings
    output logic [2:0]  k_int,
    output wire         fractional,
    output wire         dither,
    output logic [15:0] frac,
    output logic [15:0] trim_target,
    output logic [11:0] settle,
    output logic        restart
);

    localparam logic [3:0] ADDR_FREQ        = 4'd0;
    localparam logic [3:0] ADDR_FRAC        = 4'd1;
    localparam logic [3:0] ADDR_STATUS      = 4'd2;
    localparam logic [3:0] ADDR_TRIM_TARGET = 4'd3;
    localparam logic [3:0] ADDR_SETTLE      = 4'd4;
    localparam logic [3:0] ADDR_COUNTS      = 4'd5;

    localparam logic [1:0] MODE_INTEGER    = 2'd0;
    localparam logic [1:0] MODE_FRACTIONAL = 2'd1;
    localparam logic [1:0] MODE_DITHERED   = 2'd2;

    // integer mode runs k 0..6, both fractional modes 1..5 so the modulator never clamps
    function automatic logic word_valid(input logic [2:0] word_k, input logic [1:0] word_mode);
        case (word_mode)
            MODE_INTEGER:    word_valid = (word_k <= 3'd6);
            MODE_FRACTIONAL,
            MODE_DITHERED:   word_valid = (word_k >= 3'd1) && (word_k <= 3'd5);
            default:         word_valid = 1'b0;
        endcase
    endfunction

    function automatic logic [7:0] saturate(input logic [9:0] value);
        saturate = (value > 10'd255) ? 8'd255 : value[7:0];
    endfunction

    // stored mode
    logic [1:0] mode;

    assign fractional = mode != MODE_INTEGER;
    assign dither     = mode == MODE_DITHERED;

    // write check
    logic accept;
    logic access;
    logic freq_valid;
    logic frac_valid;
    logic target_valid;
    logic settle_valid;

    assign freq_valid   = word_valid(wdata[2:0], wdata[4:3]);
    assign frac_valid   = word_valid(k_int, mode);
    assign target_valid = (wdata[7:0] != 8'd0) && (wdata[15:8] != 8'd0);
    assign settle_valid = wdata[11:0] != 12'd0;

    always_comb begin
        case (addr)
            ADDR_FREQ:        accept = freq_valid;
            ADDR_FRAC:        accept = frac_valid;
            ADDR_TRIM_TARGET: accept = target_valid;
            ADDR_SETTLE:      accept = settle_valid;
            default:          accept = 1'b0;
        endcase
    end

    assign access  = sel && write;
    assign restart = access && accept && ((addr == ADDR_FREQ) || (addr == ADDR_FRAC));

    // registers
    logic refused;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            k_int       <= 3'd4;
            mode        <= MODE_INTEGER;
            frac        <= 16'd0;
            trim_target <= TRIM_TARGET_RESET;
            settle      <= SETTLE_RESET;
            refused     <= 1'b0;
        end else if (access) begin
            refused <= !accept;
            if (accept) begin
                case (addr)
                    ADDR_FREQ: begin
                        k_int <= wdata[2:0];
                        mode  <= wdata[4:3];
                    end
                    ADDR_FRAC:        frac        <= wdata;
                    ADDR_TRIM_TARGET: trim_target <= wdata;
                    ADDR_SETTLE:      settle      <= wdata[11:0];
                    default:          ;
                endcase
            end
        end
    end

    // read
    logic [7:0] counts_first;
    logic [7:0] counts_second;

    assign counts_first  = saturate(sum_first);
    assign counts_second = saturate(sum_second);

    always_comb begin
        case (addr)
            ADDR_FREQ:        rdata = {11'd0, mode, k_int};
            ADDR_FRAC:        rdata = frac;
            ADDR_STATUS:      rdata = {1'b0, state, trim, band, refused, cal_error, loss_seen,
                                       lock};
            ADDR_TRIM_TARGET: rdata = trim_target;
            ADDR_SETTLE:      rdata = {4'd0, settle};
            ADDR_COUNTS:      rdata = {counts_second, counts_first};
            default:          rdata = 16'd0;
        endcase
    end

endmodule

`default_nettype wire
