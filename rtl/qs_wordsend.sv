// Reference side of the divider word handshake

`timescale 1ns / 1ps
`default_nettype none

module qs_wordsend (
    input  wire         clk,
    input  wire         rst_n,
    input  wire  [20:0] word,
    input  wire         acknowledge,
    output logic [20:0] bus,
    output logic        request,
    output wire         idle
);

    logic acknowledge_sync;
    logic busy;

    qs_sync acknowledge_sync_flops (
        .clk   (clk),
        .rst_n (rst_n),
        .d     (acknowledge),
        .q     (acknowledge_sync)
    );

    assign busy = request ^ acknowledge_sync;
    assign idle = !busy && (word == bus);

    // The bus only moves while no transfer is in flight, so the divider domain never captures a
    // word that is changing.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            bus     <= 21'd0;
            request <= 1'b0;
        end else if (!busy && (word != bus)) begin
            bus     <= word;
            request <= !request;
        end
    end

endmodule

`default_nettype wire
