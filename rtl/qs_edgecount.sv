// Divider edge count brought into the reference domain, and its step each reference cycle.
// The Gray-coded count is caught first on the falling clk_ref edge, which in lock is half a
// period away from the divider edge, then on the rising edge, and is turned back into binary.

`timescale 1ns / 1ps
`default_nettype none

module qs_edgecount (
    input  wire        clk,
    input  wire        rst_n,
    input  wire [7:0]  edge_gray,
    output logic [7:0] count,
    output wire  [7:0] step
);

    logic [7:0] gray_fall;
    logic [7:0] gray_rise;
    logic [7:0] count_last;

    // Gray crossing
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            gray_fall <= 8'd0;
        end else begin
            gray_fall <= edge_gray;
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            gray_rise <= 8'd0;
        end else begin
            gray_rise <= gray_fall;
        end
    end

    // binary count
    logic [7:0] binary;

    always_comb begin
        for (int i = 0; i < 8; i++) begin
            binary[i] = ^(gray_rise >> i);
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            count      <= 8'd0;
            count_last <= 8'd0;
        end else begin
            count      <= binary;
            count_last <= count;
        end
    end

    assign step = count - count_last;

endmodule

`default_nettype wire
