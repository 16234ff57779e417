// Restoring divider, one quotient bit a cycle

`timescale 1ns / 1ps
`default_nettype none

module qs_rounddiv #(
    parameter int WIDTH = 18
) (
    input  wire              clk,
    input  wire              rst_n,
    input  wire              start,
    input  wire [WIDTH-1:0]  numerator,
    input  wire [WIDTH-1:0]  denominator,
    output logic             busy,
    output logic             done,
    output logic [WIDTH-1:0] quotient
);

    localparam int STEP_BITS = $clog2(WIDTH + 1);

    logic [WIDTH-1:0]     divisor;
    logic [WIDTH-1:0]     remainder;
    logic [STEP_BITS-1:0] steps;
    logic [WIDTH:0]       trial;
    logic                 fits;

    // quotient shifts in from the right as the numerator shifts out on the left
    assign trial = {remainder, quotient[WIDTH-1]};
    assign fits  = trial >= {1'b0, divisor};

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            divisor   <= '0;
            remainder <= '0;
            quotient  <= '0;
            steps     <= '0;
            busy      <= 1'b0;
            done      <= 1'b0;
        end else begin
            done <= 1'b0;
            if (start) begin
                divisor   <= denominator;
                remainder <= '0;
                quotient  <= numerator;
                steps     <= STEP_BITS'(WIDTH);
                busy      <= 1'b1;
            end else if (busy) begin
                remainder <= fits ? WIDTH'(trial - {1'b0, divisor}) : trial[WIDTH-1:0];
                quotient  <= {quotient[WIDTH-2:0], fits};
                steps     <= steps - 1'b1;
                if (steps == STEP_BITS'(1)) begin
                    busy <= 1'b0;
                    done <= 1'b1;
                end
            end
        end
    end

endmodule

`default_nettype wire
