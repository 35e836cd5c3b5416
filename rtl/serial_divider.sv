// Serial divider
`timescale 1ns / 1ps

module serial_divider #(
    parameter int DIVIDEND = 32,
    parameter int DIVISOR  = 16
) (
    input  logic                ref_clk,
    input  logic                rst_n,
    input  logic                start,
    input  logic [DIVIDEND-1:0] dividend,
    input  logic [DIVISOR-1:0]  divisor,
    output logic [DIVIDEND-1:0] quotient,
    output logic                done
);

    logic [DIVISOR:0]   remainder, shifted;
    logic [DIVIDEND-1:0] bits;
    logic [$clog2(DIVIDEND+1)-1:0] steps;
    logic [DIVISOR-1:0] held_divisor;

    // Take one quotient bit a cycle, restoring
    assign shifted = {remainder[DIVISOR-1:0], bits[DIVIDEND-1]};

    always_ff @(posedge ref_clk or negedge rst_n)
        if (!rst_n) begin
            remainder    <= '0;
            bits         <= '0;
            steps        <= '0;
            held_divisor <= '0;
            quotient     <= '0;
            done         <= 1'b0;
        end else begin
            done <= 1'b0;
            if (start) begin
                remainder    <= '0;
                bits         <= dividend;
                held_divisor <= divisor;
                steps        <= DIVIDEND[$clog2(DIVIDEND+1)-1:0];
            end else if (steps != '0) begin
                if (shifted >= {1'b0, held_divisor}) begin
                    remainder <= shifted - {1'b0, held_divisor};
                    bits      <= {bits[DIVIDEND-2:0], 1'b1};
                end else begin
                    remainder <= shifted;
                    bits      <= {bits[DIVIDEND-2:0], 1'b0};
                end
                steps <= steps - 1'b1;
                if (steps == 1) begin
                    quotient <= (shifted >= {1'b0, held_divisor}) ? {bits[DIVIDEND-2:0], 1'b1} : {bits[DIVIDEND-2:0], 1'b0};
                    done     <= 1'b1;
                end
            end
        end

endmodule
