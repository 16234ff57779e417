// Reset synchroniser: asserts asynchronously, releases on the second clock edge

`timescale 1ns / 1ps
`default_nettype none

module qs_reset_sync (
    input  wire  clk,
    input  wire  rst_n,
    output logic rst_sync_n
);

    logic meta;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            meta       <= 1'b0;
            rst_sync_n <= 1'b0;
        end else begin
            meta       <= 1'b1;
            rst_sync_n <= meta;
        end
    end

endmodule

`default_nettype wire
