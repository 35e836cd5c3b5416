// Serial divider
`timescale 1ns / 1ps

module serial_divider #(
    parameter int DIVIDEND = 32,
    parameter int DIVISOR  = 16,
    parameter int QUOTIENT = 16
) (
    input  logic                ref_clk,
    input  logic                rst_n,
    input  logic                start,
    input  logic                cancel,
    input  logic [DIVIDEND-1:0] dividend,
    input  logic [DIVISOR-1:0]  divisor,
    output logic [QUOTIENT-1:0] quotient,
    output logic                done
);

    localparam int STEPS = $clog2(QUOTIENT + 1);

    logic [DIVISOR:0]    remainder, shifted;
    logic [QUOTIENT-1:0] bits;
    logic [STEPS-1:0]    steps;
    logic [DIVISOR-1:0]  held_divisor;
    logic                fits;

    // Take only the quotient bits that can be set, and saturate when the quotient would need more
    assign fits    = (dividend >> QUOTIENT) < DIVIDEND'(divisor);
    assign shifted = {remainder[DIVISOR-1:0], bits[QUOTIENT-1]};

    // Take one quotient bit a cycle, restoring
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
            if (cancel) begin
                steps <= '0;
            end else if (start) begin
                held_divisor <= divisor;
                if (fits) begin
                    remainder <= (DIVISOR+1)'(dividend >> QUOTIENT);
                    bits      <= dividend[QUOTIENT-1:0];
                    steps     <= STEPS'(QUOTIENT);
                end else begin
                    quotient <= '1;
                    done     <= 1'b1;
                end
            end else if (steps != '0) begin
                if (shifted >= {1'b0, held_divisor}) begin
                    remainder <= shifted - {1'b0, held_divisor};
                    bits      <= {bits[QUOTIENT-2:0], 1'b1};
                end else begin
                    remainder <= shifted;
                    bits      <= {bits[QUOTIENT-2:0], 1'b0};
                end
                steps <= steps - 1'b1;
                if (steps == 1) begin
                    quotient <= (shifted >= {1'b0, held_divisor}) ? {bits[QUOTIENT-2:0], 1'b1} : {bits[QUOTIENT-2:0], 1'b0};
                    done     <= 1'b1;
                end
            end
        end

endmodule
