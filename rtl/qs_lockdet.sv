// Lock and loss-of-lock detection from the running count difference.
// D = divider edges - reference edges starts at zero when enable rises with the modulator
// switched in. Lock is declared after 256 consecutive reference cycles with D unchanged, and
// once locked, D two or more away from its value at lock is loss of lock.

`timescale 1ns / 1ps
`default_nettype none

module qs_lockdet (
    input  wire       clk,
    input  wire       rst_n,
    input  wire       enable,
    input  wire [7:0] step,
    output logic      locked,
    output logic      lost
);

    logic [9:0] difference;
    logic [9:0] difference_next;
    logic [9:0] at_lock;
    logic [9:0] drift;
    logic [7:0] run;
    logic       steady;

    assign steady          = step == 8'd1;
    assign difference_next = difference + {2'd0, step} - 10'd1;
    assign drift           = difference_next - at_lock;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            difference <= 10'd0;
            at_lock    <= 10'd0;
            run        <= 8'd0;
            locked     <= 1'b0;
            lost       <= 1'b0;
        end else if (!enable) begin
            difference <= 10'd0;
            at_lock    <= 10'd0;
            run        <= 8'd0;
            locked     <= 1'b0;
            lost       <= 1'b0;
        end else begin
            difference <= difference_next;

            // 256 steady cycles in a row
            if (!locked) begin
                run <= steady ? run + 8'd1 : 8'd0;
                if (steady && (run == 8'd255)) begin
                    locked  <= 1'b1;
                    at_lock <= difference_next;
                end
            end

            // drift of two counts either way
            if (locked && !lost) begin
                lost <= (drift != 10'd0) && (drift != 10'd1) && (drift != 10'h3ff);
            end
        end
    end

endmodule

`default_nettype wire
