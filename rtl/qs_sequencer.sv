// Start-up sequencer: bias wait, band search, settle, trim, acquire and lock, with one retry.
// It holds the pump and preset controls, the divider word sent to the divider domain and the
// lock and cal_error flags, and starts the band search and trim blocks. No lock within 750
// cycles of the modulator switching in, or a loss of lock, goes back to band search once, and a
// second failure or a failed trim stops in the cal_error state until a restart or reset.

`timescale 1ns / 1ps
`default_nettype none

module qs_sequencer (
    input  wire         clk,
    input  wire         rst_n,
    input  wire         restart,

    // settings
    input  wire  [2:0]  k_int,
    input  wire         fractional,
    input  wire         dither,
    input  wire  [15:0] frac,
    input  wire  [11:0] settle,

    // band search
    output logic        search_start,
    input  wire         search_done,

    // trim
    output logic        trim_start,
    output logic        trim_clear,
    output wire  [2:0]  k_trim,
    input  wire         trim_done,
    input  wire         trim_error,

    // lock detection
    output wire         lock_enable,
    input  wire         locked,
    input  wire         lost,

    // divider word
    output logic [20:0] word,
    input  wire         word_idle,

    output logic [2:0]  state,
    output logic        en,
    output logic        preset,
    output logic        pd,
    output logic        lock,
    output logic        cal_error,
    output logic        loss_seen
);

    localparam logic [2:0] RESET   = 3'd0;
    localparam logic [2:0] BIAS    = 3'd1;
    localparam logic [2:0] SEARCH  = 3'd2;
    localparam logic [2:0] SETTLE  = 3'd3;
    localparam logic [2:0] TRIM    = 3'd4;
    localparam logic [2:0] ACQUIRE = 3'd5;
    localparam logic [2:0] LOCKED  = 3'd6;
    localparam logic [2:0] FAILED  = 3'd7;

    localparam logic [11:0] BIAS_WAIT    = 12'd50;
    localparam logic [11:0] LOCK_TIMEOUT = 12'd750;

    // trim ratio nearest the target
    assign k_trim      = k_int + {2'd0, fractional && frac[15]};
    assign lock_enable = (state == ACQUIRE) || (state == LOCKED);

    logic [11:0] timer;
    logic        retried;
    logic        failure;

    assign failure = ((state == ACQUIRE) && !locked && (timer >= LOCK_TIMEOUT - 12'd1))
                     || ((state == LOCKED) && lost);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state        <= RESET;
            timer        <= 12'd0;
            retried      <= 1'b0;
            search_start <= 1'b0;
            trim_start   <= 1'b0;
            trim_clear   <= 1'b0;
            word         <= 21'd0;
            en           <= 1'b0;
            preset       <= 1'b1;
            pd           <= 1'b1;
            lock         <= 1'b0;
            cal_error    <= 1'b0;
            loss_seen    <= 1'b0;
        end else begin
            search_start <= 1'b0;
            trim_start   <= 1'b0;
            trim_clear   <= 1'b0;
            pd           <= 1'b0;

            if (timer != '1) begin
                timer <= timer + 12'd1;
            end

            if (restart && (state != RESET) && (state != BIAS)) begin
                state        <= SEARCH;
                retried      <= 1'b0;
                search_start <= 1'b1;
                trim_clear   <= 1'b1;
                word         <= 21'd0;
                en           <= 1'b0;
                preset       <= 1'b1;
                lock         <= 1'b0;
                cal_error    <= 1'b0;
                loss_seen    <= 1'b0;
            end else begin
                case (state)
                    RESET: begin
                        state <= BIAS;
                        timer <= 12'd0;
                    end

                    BIAS: begin
                        if (timer >= BIAS_WAIT - 12'd1) begin
                            state        <= SEARCH;
                            search_start <= 1'b1;
                        end
                    end

                    SEARCH: begin
                        if (search_done) begin
                            state  <= SETTLE;
                            timer  <= 12'd0;
                            word   <= {2'b00, 16'd0, k_trim};
                            en     <= 1'b1;
                            preset <= 1'b0;
                        end
                    end

                    // The trim ratio must have reached the divider before the first probe. A ring
                    // that never starts can't take it, so the wait gives up at the timer's end and
                    // the probes run out into cal_error.
                    SETTLE: begin
                        if ((timer >= settle - 12'd1) && (word_idle || (timer == '1))) begin
                            state      <= TRIM;
                            trim_start <= 1'b1;
                        end
                    end

                    TRIM: begin
                        if (trim_error) begin
                            state     <= FAILED;
                            cal_error <= 1'b1;
                        end else if (trim_done) begin
                            state <= ACQUIRE;
                            timer <= 12'd0;
                            word  <= {dither, fractional, fractional ? frac : 16'd0, k_int};
                        end
                    end

                    ACQUIRE: begin
                        if (locked) begin
                            state <= LOCKED;
                            lock  <= 1'b1;
                        end
                    end

                    default: ;
                endcase

                // one retry from band search, then cal_error
                if (failure) begin
                    lock <= 1'b0;
                    if (state == LOCKED) begin
                        loss_seen <= 1'b1;
                    end
                    if (retried) begin
                        state     <= FAILED;
                        cal_error <= 1'b1;
                    end else begin
                        state        <= SEARCH;
                        retried      <= 1'b1;
                        search_start <= 1'b1;
                        trim_clear   <= 1'b1;
                        word         <= 21'd0;
                        en           <= 1'b0;
                        preset       <= 1'b1;
                    end
                end
            end
        end
    end

endmodule

`default_nettype wire
