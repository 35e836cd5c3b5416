// TDC dither source
`timescale 1ns / 1ps

module dither_source (
    input  logic       ref_clk,
    input  logic       rst_n,
    input  logic       enable,
    output logic [1:0] dither
);

    logic [14:0] lfsr;

    // Step a maximal-length LFSR (x^15 + x^14 + 1) on the falling edge, away from the sampling edge
    always_ff @(negedge ref_clk or negedge rst_n)
        if (!rst_n)
            lfsr <= 15'h1;
        else
            lfsr <= {lfsr[13:0], lfsr[14] ^ lfsr[13]};

    assign dither = enable ? {lfsr[7], lfsr[0]} : 2'b00;

endmodule
