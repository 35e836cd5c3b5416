// Cycle-slip detector
`timescale 1ns / 1ps

module slip_detect (
    input  logic ref_clk,
    input  logic div_clk,
    input  logic rst_n,
    output logic slip_fast,
    output logic slip_slow
);

    logic [2:0] count;
    logic [2:0] gray;
    logic [2:0] gray_meta, gray_sync;
    logic [2:0] binary, binary_last;
    logic [2:0] moved;

    // Count divided edges in their own domain
    always_ff @(posedge div_clk or negedge rst_n)
        if (!rst_n) begin
            count <= '0;
            gray  <= '0;
        end else begin
            count <= count + 3'd1;
            gray  <= (count + 3'd1) ^ ((count + 3'd1) >> 1);
        end

    // Sample on the falling edge of the reference, half a period from the locked edge, so that jitter in lock never moves the count by 0 or 2
    always_ff @(negedge ref_clk or negedge rst_n)
        if (!rst_n) begin
            gray_meta   <= '0;
            gray_sync   <= '0;
            binary_last <= '0;
        end else begin
            gray_meta   <= gray;
            gray_sync   <= gray_meta;
            binary_last <= binary;
        end

    // Convert to binary and take the step
    assign binary = {gray_sync[2], gray_sync[2] ^ gray_sync[1], gray_sync[2] ^ gray_sync[1] ^ gray_sync[0]};
    assign moved = binary - binary_last;
    assign slip_slow = (moved == 3'd0);
    assign slip_fast = (moved >= 3'd2) && (moved <= 3'd4);

endmodule
