// Divided clock counter
`timescale 1ns / 1ps

module divided_counter #(
    parameter int WIDTH = 10
) (
    input  logic             ref_clk,
    input  logic             div_clk,
    input  logic             rst_n,
    output logic [WIDTH-1:0] count,
    output logic [WIDTH-1:0] moved
);

    logic [WIDTH-1:0] binary, gray, gray_meta, gray_sync, count_last;
    logic             div_reset_meta, div_reset_n;

    // Release the reset of the divided domain on its own clock, so that the counter's flops meet recovery time
    always_ff @(posedge div_clk or negedge rst_n)
        if (!rst_n)
            {div_reset_n, div_reset_meta} <= 2'b00;
        else
            {div_reset_n, div_reset_meta} <= {div_reset_meta, 1'b1};

    // Count divided edges in their own domain
    always_ff @(posedge div_clk or negedge div_reset_n)
        if (!div_reset_n) begin
            binary <= '0;
            gray   <= '0;
        end else begin
            binary <= binary + 1'b1;
            gray   <= (binary + 1'b1) ^ ((binary + 1'b1) >> 1);
        end

    // Sample on the falling edge of the reference, half a period from the locked edge, so that jitter in lock never moves the count by 0 or 2
    always_ff @(negedge ref_clk or negedge rst_n)
        if (!rst_n) begin
            gray_meta  <= '0;
            gray_sync  <= '0;
            count_last <= '0;
        end else begin
            gray_meta  <= gray;
            gray_sync  <= gray_meta;
            count_last <= count;
        end

    // Convert to binary and take the step of the last cycle
    assign count[WIDTH-1] = gray_sync[WIDTH-1];
    for (genvar k = 0; k < WIDTH - 1; k++)
        assign count[k] = count[k+1] ^ gray_sync[k];

    assign moved = count - count_last;

endmodule
