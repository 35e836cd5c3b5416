// TDC word decode
`timescale 1ns / 1ps

module tdc_decode (
    input  logic [31:0] tdc_word,
    input  logic [1:0]  dither,
    output logic signed [7:0] error_quarter,
    output logic        saturated
);

    logic [31:0] filtered, shifted;
    logic [4:0]  top, below_edge;
    logic        any;
    logic [5:0]  upper_zero, upper_shift;

    // Index of the highest one, as the OR of the indices of the ones with no one above them, formed for every bit in
    // parallel, so that no part of the search waits for another and the depth grows with the log of the width
    function automatic logic [4:0] highest(input logic [31:0] value);
        logic [4:0] index;
        index = '0;
        for (int k = 0; k < 32; k++)
            if (value[k] && (value >> (k + 1)) == '0)
                index = index | 5'(k);
        return index;
    endfunction

    // Remove single bubbles with a majority of three, ones below bit 0 and zeros above bit 31
    assign filtered[0]  = tdc_word[0] | tdc_word[1];
    assign filtered[31] = tdc_word[30] & tdc_word[31];
    for (genvar k = 1; k < 31; k++)
        assign filtered[k] = (tdc_word[k-1] & tdc_word[k]) | (tdc_word[k] & tdc_word[k+1]) | (tdc_word[k-1] & tdc_word[k+1]);

    // Find the highest one, and the edge position top + 1 below 32 from the word moved up a bit over a one, both searched
    // in parallel so that no increment follows the search
    assign any        = |filtered;
    assign top        = highest(filtered);
    assign shifted    = {filtered[30:0], 1'b1};
    assign below_edge = highest(shifted);

    // Subtract mid-code and the sampling shift of the dither; the edge lies at n = top + 1 ones, 0 for an empty word
    // 4 n - 64 - d is 4 (n - 16) for d = 0 and 4 (n - 17) + (4 - d) otherwise, so the two low bits are -d and the upper six
    // n - 16 or n - 17, chosen by the dither, which settles long before the word. Both are the index less 16, for an index
    // of 0 to 31 its bit 4 inverted and copied into bit 5, and n - 16 is 16 for a full word and n - 17 is -17 for an empty one.
    assign upper_zero  = filtered[31] ? 6'd16 : {~below_edge[4], ~below_edge[4], below_edge[3:0]};
    assign upper_shift = any ? {~top[4], ~top[4], top[3:0]} : 6'b101111;
    assign error_quarter = {(dither == 2'd0) ? upper_zero : upper_shift, 2'(-dither)};
    assign saturated = !any || filtered[31];

endmodule
