// Band search: a binary search over the ring bands with the divider held at N = 16.
// Each step sets a band, waits (48 cycles the first time, 4 after) and counts divider edges over
// 64 reference cycles. The aim is the point half way between the target, 4 N = 64 + 8 k_int +
// F / 8192, and the trim ratio's count, 64 + 8 k_trim, so that the kept band holds both the
// frequency that trim measures at and the target. Aimed at the target alone, a target just
// above a band's lower boundary kept that band while its trim point lay up to 5 % lower, below
// the band's window. In counts the aim is 64 + 8 k_int + F / 16384 + 4 F[15], kept with 14
// fractional bits, and a count below it moves the search up. The visited band whose count came
// nearest the aim is left on band when done pulses, the first of two equally near.

`timescale 1ns / 1ps
`default_nettype none

module qs_bandsearch (
    input  wire        clk,
    input  wire        rst_n,
    input  wire        start,
    input  wire [2:0]  k_int,
    input  wire        fractional,
    input  wire [15:0] frac,
    input  wire [7:0]  edges,
    output logic [2:0] band,
    output logic       done
);

    localparam logic [1:0] IDLE  = 2'd0;
    localparam logic [1:0] WAIT  = 2'd1;
    localparam logic [1:0] COUNT = 2'd2;

    localparam logic [5:0] FIRST_WAIT = 6'd48;
    localparam logic [5:0] STEP_WAIT  = 6'd4;
    localparam logic [5:0] WINDOW     = 6'd63;

    // aim and distance, 14 fractional bits
    logic [21:0] aim;
    logic [21:0] measured;
    logic [21:0] distance;
    logic [7:0]  edges_first;
    logic [7:0]  window_edges;

    // half of F, and half of the trim ratio's step of 8 when F[15] rounds k_trim up
    assign aim          = {1'b0, 7'd64 + {1'b0, k_int, 3'd0}, 14'd0}
                          + (fractional ? {6'd0, frac} + {5'd0, frac[15], 16'd0} : 22'd0);
    assign window_edges = edges - edges_first;
    assign measured     = {window_edges, 14'd0};
    assign distance     = (measured >= aim) ? measured - aim : aim - measured;

    // search bounds, band = (low + high + 1) / 2 with above = high + 1
    logic [1:0]  state;
    logic [5:0]  timer;
    logic        first;
    logic [3:0]  low;
    logic [3:0]  above;
    logic [3:0]  low_next;
    logic [3:0]  above_next;
    logic [2:0]  middle_next;
    logic [2:0]  best_band;
    logic [21:0] best_distance;
    logic        nearer;

    assign nearer      = distance < best_distance;
    assign low_next    = (measured < aim) ? {1'b0, band} + 4'd1 : low;
    assign above_next  = (measured < aim) ? above : {1'b0, band};
    assign middle_next = 3'((low_next + above_next) >> 1);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state         <= IDLE;
            timer         <= 6'd0;
            first         <= 1'b0;
            low           <= 4'd0;
            above         <= 4'd8;
            band          <= 3'd4;
            best_band     <= 3'd4;
            best_distance <= '1;
            edges_first   <= 8'd0;
            done          <= 1'b0;
        end else begin
            done <= 1'b0;

            if (start) begin
                state         <= WAIT;
                timer         <= 6'd0;
                first         <= 1'b1;
                low           <= 4'd0;
                above         <= 4'd8;
                band          <= 3'd4;
                best_band     <= 3'd4;
                best_distance <= '1;
            end else begin
                case (state)
                    WAIT: begin
                        timer <= timer + 6'd1;
                        if (timer == (first ? FIRST_WAIT : STEP_WAIT) - 6'd1) begin
                            state       <= COUNT;
                            timer       <= 6'd0;
                            edges_first <= edges;
                        end
                    end

                    COUNT: begin
                        timer <= timer + 6'd1;
                        if (timer == WINDOW) begin
                            first <= 1'b0;
                            low   <= low_next;
                            above <= above_next;
                            if (nearer) begin
                                best_band     <= band;
                                best_distance <= distance;
                            end
                            if (low_next >= above_next) begin
                                state <= IDLE;
                                band  <= nearer ? band : best_band;
                                done  <= 1'b1;
                            end else begin
                                state <= WAIT;
                                timer <= 6'd0;
                                band  <= middle_next;
                            end
                        end
                    end

                    default: ;
                endcase
            end
        end
    end

endmodule

`default_nettype wire
