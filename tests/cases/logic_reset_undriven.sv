// Top-level logic with tap left undriven
`timescale 1ns / 1ps

module hunker_tick_logic_undriven (
    input  logic        ref_clk,
    input  logic        rst_n,
    input  logic        presetn,
    input  logic        div_clk,
    input  logic [31:0] tdc_word,
    input  logic        chr_bit,
    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [7:0]  paddr,
    input  logic [31:0] pwdata,
    output logic [31:0] prdata,
    output logic        pready,
    output logic        pslverr,
    output logic [4:0]  band,
    output logic [9:0]  fine_code,
    output logic [4:0]  divide_ratio,
    output logic [1:0]  dither,
    output wire         tap,
    output logic        cal_omit,
    output logic        int_reset,
    output logic        locked,
    output logic        fallback
);

    // Leave tap floating so that the reset test must count it
    hunker_tick_logic core (
        .ref_clk      (ref_clk),
        .rst_n        (rst_n),
        .presetn      (presetn),
        .div_clk      (div_clk),
        .tdc_word     (tdc_word),
        .chr_bit      (chr_bit),
        .psel         (psel),
        .penable      (penable),
        .pwrite       (pwrite),
        .paddr        (paddr),
        .pwdata       (pwdata),
        .prdata       (prdata),
        .pready       (pready),
        .pslverr      (pslverr),
        .band         (band),
        .fine_code    (fine_code),
        .divide_ratio (divide_ratio),
        .dither       (dither),
        .tap          (),
        .cal_omit     (cal_omit),
        .int_reset    (int_reset),
        .locked       (locked),
        .fallback     (fallback)
    );

endmodule
