// Reset testbench of qs_logic: every output bit, rdata at every address, checked for X and Z

`timescale 1ns / 1ps
`default_nettype none

module qs_logic_reset_tb;

    localparam int OUTPUT_BITS = 16 * 16 + 3 + 3 + 5 + 5;

    logic        clk_ref = 1'b0;
    logic        clk_div = 1'b0;
    logic        rst_n;
    logic        sel     = 1'b0;
    logic        write   = 1'b0;
    logic        early   = 1'b0;
    logic [3:0]  addr    = 4'd0;
    logic [15:0] wdata   = 16'd0;

    wire  [15:0] rdata;
    wire  [2:0]  k;
    wire  [2:0]  band;
    wire  [4:0]  trim;
    wire         en;
    wire         preset;
    wire         pd;
    wire         lock;
    wire         cal_error;

    qs_logic dut (
        .clk_ref   (clk_ref),
        .rst_n     (rst_n),
        .sel       (sel),
        .write     (write),
        .addr      (addr),
        .wdata     (wdata),
        .rdata     (rdata),
        .early     (early),
        .clk_div   (clk_div),
        .k         (k),
        .band      (band),
        .trim      (trim),
        .en        (en),
        .preset    (preset),
        .pd        (pd),
        .lock      (lock),
        .cal_error (cal_error)
    );

    // 250 MHz reference, divider clock unrelated to it
    always #2.0 clk_ref = !clk_ref;
    always #1.85 clk_div = !clk_div;

    // early toggles so the synchroniser sees both levels
    always @(posedge clk_ref) early <= !early;

    // unknown bits, each counted once
    logic [OUTPUT_BITS-1:0] unknown = '0;
    logic                   sampling = 1'b0;

    function automatic logic is_unknown(input logic value);
        is_unknown = (value === 1'bx) || (value === 1'bz);
    endfunction

    task automatic sample();
        logic [15:0] ports;

        for (int a = 0; a < 16; a++) begin
            addr = 4'(a);
            #0.001;
            for (int b = 0; b < 16; b++) begin
                if (is_unknown(rdata[b])) unknown[16 * a + b] = 1'b1;
            end
        end

        ports = {cal_error, lock, pd, preset, en, trim, band, k};
        for (int b = 0; b < 16; b++) begin
            if (is_unknown(ports[b])) unknown[256 + b] = 1'b1;
        end
    endtask

    always begin
        #1.0;
        if (sampling) sample();
    end

    // Reset from power-up, asserted before the first clock edge so that a flop left out of the
    // reset stays unknown, then a second reset asserted mid-cycle in operation. Outputs are
    // sampled from two cycles after the first assertion to 100 cycles after the last release.
    int count;

    initial begin
        #0.1 rst_n = 1'b0;
        repeat (2) @(posedge clk_ref);
        #0.7 sampling = 1'b1;
        repeat (10) @(posedge clk_ref);
        #1.3 rst_n = 1'b1;
        repeat (100) @(posedge clk_ref);

        #0.7 rst_n = 1'b0;
        repeat (10) @(posedge clk_ref);
        #1.3 rst_n = 1'b1;
        repeat (100) @(posedge clk_ref);
        #0.7 sampling = 1'b0;

        count = 0;
        for (int b = 0; b < OUTPUT_BITS; b++) begin
            if (unknown[b]) begin
                count++;
                if (b < 256) $display("unknown: rdata[%0d] at address %0d", b % 16, b / 16);
                else $display("unknown: port bit %0d of {cal_error, lock, pd, preset, en, trim, band, k}",
                              b - 256);
            end
        end
        $display("unknown_outputs = %0d", count);
        $display("reset run complete");
        $finish;
    end

endmodule

`default_nettype wire
