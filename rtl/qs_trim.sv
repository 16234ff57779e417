// Pump trim from the loop's own response to one-cycle phase steps.
// Four probes go out 150 reference cycles apart (lengthen, shorten, lengthen, shorten, or all
// lengthening at k_trim = 0). Each count runs from the request until the synchronised early,
// having shown the probe's own sign, first shows the other one. Early is not read for the first
// ten cycles, which the step needs to reach the detector and come back through the sampler's
// synchroniser, so a residual of the last probe near the sampler's switch point can't stop it. The first pair sums to S1 at code
// 16 and gives code1 = round((FIXED_UNITS + 16) S1 / S_T) - FIXED_UNITS, the second pair gives
// code2 the same way from code1, held within one code of it.

`timescale 1ns / 1ps
`default_nettype none

module qs_trim #(
    parameter int FIXED_UNITS = 8
) (
    input  wire        clk,
    input  wire        rst_n,
    input  wire        start,
    input  wire        clear,
    input  wire [2:0]  k_trim,
    input  wire [7:0]  target,
    input  wire        early,
    output logic [4:0] code,
    output logic       probe_request,
    output logic [2:0] probe_k,
    output logic [9:0] sum_first,
    output logic [9:0] sum_second,
    output logic       done,
    output logic       error
);

    localparam int UNIT_BITS = $clog2(FIXED_UNITS + 32);
    localparam int WIDTH     = UNIT_BITS + 12;

    localparam logic [WIDTH-1:0] UNITS       = WIDTH'(FIXED_UNITS);
    localparam logic [4:0]       MIDDLE_CODE = 5'd16;
    localparam logic [8:0]       SPACING     = 9'd150;
    localparam logic [8:0]       BLANK       = 9'd10;

    // time-out at 3 S_T / 2
    logic [9:0] target_triple;
    logic [8:0] limit;

    assign target_triple = {2'd0, target} + {1'b0, target, 1'b0};
    assign limit         = 9'(target_triple >> 1);

    // probe bookkeeping
    logic       active;
    logic [1:0] index;
    logic       retried;
    logic [8:0] slot;
    logic [8:0] count;
    logic [8:0] count_next;
    logic       counting;
    logic       armed;
    logic       timed_out;
    logic       shorten;
    logic [1:0] index_next;
    logic       lengthen_next;
    logic       slot_over;

    assign count_next    = count + 9'd1;
    assign index_next    = timed_out ? index : index + 2'd1;
    assign lengthen_next = (k_trim == 3'd0) || !index_next[0];
    assign slot_over     = slot >= SPACING - 9'd1;

    // code arithmetic, round(a / b) as floor((2 a + b) / 2 b)
    logic                 divide_start;
    logic                 divide_busy;
    logic                 divide_done;
    logic [WIDTH-1:0]     quotient;
    logic [UNIT_BITS-1:0] units;
    logic [9:0]           sum;
    logic [WIDTH-3:0]     product;
    logic [WIDTH-1:0]     numerator;
    logic [WIDTH-1:0]     denominator;
    logic [WIDTH-1:0]     code_first_units;
    logic [WIDTH-1:0]     clamped;
    logic [4:0]           result;
    logic                 result_valid;
    logic [4:0]           code_first;

    assign units       = UNIT_BITS'(FIXED_UNITS) + UNIT_BITS'(code);
    assign sum         = index[1] ? sum_second : sum_first;
    assign product     = units * sum;
    assign numerator   = {product, 1'b0} + WIDTH'(target);
    assign denominator = WIDTH'({target, 1'b0});

    qs_rounddiv #(
        .WIDTH (WIDTH)
    ) divider (
        .clk         (clk),
        .rst_n       (rst_n),
        .start       (divide_start),
        .numerator   (numerator),
        .denominator (denominator),
        .busy        (divide_busy),
        .done        (divide_done),
        .quotient    (quotient)
    );

    // second code within one of the first, and both inside 1..30
    logic             second;
    logic [WIDTH-1:0] clamp_low;
    logic [WIDTH-1:0] clamp_high;

    assign code_first_units = UNITS + WIDTH'(code_first);
    assign second           = index[1];
    assign clamp_low        = code_first_units - WIDTH'(1);
    assign clamp_high       = code_first_units + WIDTH'(1);
    assign clamped          = !second                 ? quotient
                            : (quotient < clamp_low)  ? clamp_low
                            : (quotient > clamp_high) ? clamp_high
                            : quotient;

    assign result       = 5'(clamped - UNITS);
    assign result_valid = (clamped >= UNITS + WIDTH'(1)) && (clamped <= UNITS + WIDTH'(30));

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            active        <= 1'b0;
            index         <= 2'd0;
            retried       <= 1'b0;
            slot          <= 9'd0;
            count         <= 9'd0;
            counting      <= 1'b0;
            armed         <= 1'b0;
            timed_out     <= 1'b0;
            shorten       <= 1'b0;
            probe_request <= 1'b0;
            probe_k       <= 3'd0;
            code          <= MIDDLE_CODE;
            code_first    <= MIDDLE_CODE;
            sum_first     <= 10'd0;
            sum_second    <= 10'd0;
            divide_start  <= 1'b0;
            done          <= 1'b0;
            error         <= 1'b0;
        end else begin
            divide_start <= 1'b0;
            done         <= 1'b0;
            error        <= 1'b0;

            if (clear) begin
                active   <= 1'b0;
                counting <= 1'b0;
                code     <= MIDDLE_CODE;
            end else if (start) begin
                active        <= 1'b1;
                index         <= 2'd0;
                retried       <= 1'b0;
                code          <= MIDDLE_CODE;
                sum_first     <= 10'd0;
                sum_second    <= 10'd0;
                probe_request <= !probe_request;
                probe_k       <= k_trim + 3'd1;
                shorten       <= 1'b0;
                slot          <= 9'd0;
                count         <= 9'd0;
                counting      <= 1'b1;
                armed         <= 1'b0;
                timed_out     <= 1'b0;
            end else if (active) begin
                if (slot != '1) begin
                    slot <= slot + 9'd1;
                end

                // count until the sign turns back
                if (counting) begin
                    count <= count_next;
                    if (armed && (early != shorten)) begin
                        counting <= 1'b0;
                        if (index[1]) begin
                            sum_second <= sum_second + {1'b0, count_next};
                        end else begin
                            sum_first <= sum_first + {1'b0, count_next};
                        end
                        divide_start <= index[0];
                    end else if (count_next >= limit) begin
                        counting  <= 1'b0;
                        timed_out <= 1'b1;
                        if (retried) begin
                            active <= 1'b0;
                            error  <= 1'b1;
                        end
                    end else if (early == shorten && count_next >= BLANK) begin
                        armed <= 1'b1;
                    end
                end

                // new code after each pair
                if (divide_done) begin
                    if (!result_valid) begin
                        active <= 1'b0;
                        error  <= 1'b1;
                    end else begin
                        code <= result;
                        if (!index[1]) begin
                            code_first <= result;
                        end
                    end
                end

                // Next request, a repeat after a time-out, or the end. A count or a division still
                // running holds the request back, so with a large S_T probes can come later than
                // 150 cycles apart.
                if (slot_over && !counting && !divide_start && !divide_busy && !divide_done) begin
                    if (!timed_out && (index == 2'd3)) begin
                        active <= 1'b0;
                        done   <= 1'b1;
                    end else begin
                        index         <= index_next;
                        retried       <= timed_out;
                        probe_request <= !probe_request;
                        probe_k       <= lengthen_next ? k_trim + 3'd1 : k_trim - 3'd1;
                        shorten       <= !lengthen_next;
                        slot          <= 9'd0;
                        count         <= 9'd0;
                        counting      <= 1'b1;
                        armed         <= 1'b0;
                        timed_out     <= 1'b0;
                    end
                end
            end
        end
    end

endmodule

`default_nettype wire
