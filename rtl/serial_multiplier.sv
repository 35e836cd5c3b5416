// Serial multiplier
`timescale 1ns / 1ps

module serial_multiplier #(
    parameter int WIDTH = 16
) (
    input  logic               ref_clk,
    input  logic               rst_n,
    input  logic               start,
    input  logic [WIDTH-1:0]   a,
    input  logic [WIDTH-1:0]   b,
    output logic [2*WIDTH-1:0] product,
    output logic               done
);

    logic [2*WIDTH-1:0] sum, addend;
    logic [WIDTH-1:0]   multiplier;
    logic [$clog2(WIDTH+1)-1:0] steps;

    // Add the shifted multiplicand for each set bit, one bit a cycle
    always_ff @(posedge ref_clk or negedge rst_n)
        if (!rst_n) begin
            sum        <= '0;
            addend     <= '0;
            multiplier <= '0;
            steps      <= '0;
            product    <= '0;
            done       <= 1'b0;
        end else begin
            done <= 1'b0;
            if (start) begin
                sum        <= '0;
                addend     <= {{WIDTH{1'b0}}, a};
                multiplier <= b;
                steps      <= WIDTH[$clog2(WIDTH+1)-1:0];
            end else if (steps != '0) begin
                sum        <= multiplier[0] ? sum + addend : sum;
                addend     <= addend << 1;
                multiplier <= multiplier >> 1;
                steps      <= steps - 1'b1;
                if (steps == 1) begin
                    product <= multiplier[0] ? sum + addend : sum;
                    done    <= 1'b1;
                end
            end
        end

endmodule
