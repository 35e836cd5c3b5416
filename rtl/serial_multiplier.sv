// Serial multiplier
`timescale 1ns / 1ps

module serial_multiplier #(
    parameter int WIDTH = 16
) (
    input  logic               ref_clk,
    input  logic               rst_n,
    input  logic               start,
    input  logic               cancel,
    input  logic [WIDTH-1:0]   a,
    input  logic [WIDTH-1:0]   b,
    output logic [2*WIDTH-1:0] product,
    output logic               done
);

    logic [WIDTH-1:0] multiplicand;
    logic [2*WIDTH:0] partial;
    logic [WIDTH:0]   upper;
    logic [$clog2(WIDTH+1)-1:0] steps;

    // Add the multiplicand into the upper half for a set low bit, then shift right, so that each step needs one adder of WIDTH bits
    assign upper = partial[0] ? partial[2*WIDTH:WIDTH] + {1'b0, multiplicand} : partial[2*WIDTH:WIDTH];

    always_ff @(posedge ref_clk or negedge rst_n)
        if (!rst_n) begin
            multiplicand <= '0;
            partial      <= '0;
            steps        <= '0;
            product      <= '0;
            done         <= 1'b0;
        end else begin
            done <= 1'b0;
            if (cancel) begin
                steps <= '0;
            end else if (start) begin
                multiplicand <= a;
                partial      <= {{(WIDTH+1){1'b0}}, b};
                steps        <= WIDTH[$clog2(WIDTH+1)-1:0];
            end else if (steps != '0) begin
                partial <= {1'b0, upper, partial[WIDTH-1:1]};
                steps   <= steps - 1'b1;
                if (steps == 1)
                    product <= (2*WIDTH)'({upper, partial[WIDTH-1:1]});
                done <= (steps == 1);
            end
        end

endmodule
