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

    localparam int LOW = 4;

    logic [WIDTH-1:0] binary, binary_next, carry, high_ones, high_plus, gray, gray_meta, gray_sync, count_last;
    logic             div_reset_meta, div_reset_n;

    // Release the reset of the divided domain on its own clock, so that the counter's flops meet recovery time
    always_ff @(posedge div_clk or negedge rst_n)
        if (!rst_n)
            {div_reset_n, div_reset_meta} <= 2'b00;
        else
            {div_reset_n, div_reset_meta} <= {div_reset_meta, 1'b1};

    // Count divided edges in their own domain
    // Register the carry into every bit one edge ahead, so that the increment is a single XOR and no carry chain limits div_clk.
    // carry[k] holds the AND of binary[k-1:0]. Above bit LOW it takes that AND of the upper bits from high_ones, which changes
    // only when the low bits wrap, and high_plus holds its value after that wrap, formed during the 2^LOW edges before it.
    assign binary_next = binary ^ carry;

    always_ff @(posedge div_clk or negedge div_reset_n)
        if (!div_reset_n) begin
            binary    <= '0;
            carry     <= WIDTH'(1);
            high_ones <= '0;
            high_plus <= WIDTH'(1) << (LOW + 1);
            gray      <= '0;
        end else begin
            binary <= binary_next;
            gray   <= binary_next ^ (binary_next >> 1);
            carry[0] <= 1'b1;
            for (int k = 1; k < WIDTH; k++)
                carry[k] <= !binary[0] && all_set(binary, 1, (k <= LOW) ? k - 1 : LOW - 1) && (k <= LOW || high_ones[k]);
            for (int k = LOW + 1; k < WIDTH; k++) begin
                high_plus[k] <= !binary[LOW] && all_set(binary, LOW + 1, k - 1);
                if (carry[LOW])
                    high_ones[k] <= high_plus[k];
            end
        end

    // Test bits low to high of a value, true for an empty range
    function automatic logic all_set(input logic [WIDTH-1:0] value, input int low, input int high);
        logic [WIDTH-1:0] mask;
        mask = '0;
        for (int k = 0; k < WIDTH; k++)
            if (k >= low && k <= high)
                mask[k] = 1'b1;
        return (value & mask) == mask;
    endfunction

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
    // Take each bit as the parity of the Gray bits above it, a tree rather than a chain of XOR gates
    for (genvar k = 0; k < WIDTH; k++)
        assign count[k] = ^gray_sync[WIDTH-1:k];

    assign moved = count - count_last;

endmodule
