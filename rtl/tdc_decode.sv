// TDC word decode
`timescale 1ns / 1ps

module tdc_decode (
    input  logic [31:0] tdc_word,
    input  logic [1:0]  dither,
    output logic signed [7:0] error_quarter,
    output logic        saturated
);

    logic [31:0] filtered;
    logic [15:0] half;
    logic [7:0]  quarter;
    logic [3:0]  eighth;
    logic [1:0]  sixteenth;
    logic [4:0]  top;
    logic        any;

    // Remove single bubbles with a majority of three, ones below bit 0 and zeros above bit 31
    assign filtered[0]  = tdc_word[0] | tdc_word[1];
    assign filtered[31] = tdc_word[30] & tdc_word[31];
    for (genvar k = 1; k < 31; k++)
        assign filtered[k] = (tdc_word[k-1] & tdc_word[k]) | (tdc_word[k] & tdc_word[k+1]) | (tdc_word[k-1] & tdc_word[k+1]);

    // Find the highest one by halves, so the depth grows with the log of the width
    assign any       = |filtered;
    assign top[4]    = |filtered[31:16];
    assign half      = top[4] ? filtered[31:16] : filtered[15:0];
    assign top[3]    = |half[15:8];
    assign quarter   = top[3] ? half[15:8] : half[7:0];
    assign top[2]    = |quarter[7:4];
    assign eighth    = top[2] ? quarter[7:4] : quarter[3:0];
    assign top[1]    = |eighth[3:2];
    assign sixteenth = top[1] ? eighth[3:2] : eighth[1:0];
    assign top[0]    = sixteenth[1];

    // Subtract mid-code and the sampling shift of the dither; the edge lies at top + 1 ones
    assign error_quarter = any ? 8'(signed'({3'b000, top, 2'b00}) - 8'sd60 - signed'({6'b0, dither}))
                               : 8'(-8'sd64 - signed'({6'b0, dither}));
    assign saturated = !any || (top == 5'd31);

endmodule
