// TDC word decode
`timescale 1ns / 1ps

module tdc_decode (
    input  logic [31:0] tdc_word,
    input  logic [1:0]  dither,
    output logic signed [7:0] error_quarter,
    output logic        saturated
);

    logic [5:0] ones;

    // Count ones, which also absorbs thermometer bubbles
    always_comb begin
        ones = '0;
        for (int k = 0; k < 32; k++)
            ones = ones + 6'(tdc_word[k]);
    end

    // Subtract mid-code and the sampling shift of the dither
    assign error_quarter = 8'(signed'({2'b00, ones}) - 8'sd16) * 8'sd4 - signed'({6'b0, dither});
    assign saturated = (ones == 6'd0) || (ones == 6'd32);

endmodule
