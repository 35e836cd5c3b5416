// Product logic for co-simulation
`timescale 1ns / 1fs

module loop_cosim #(
    parameter int BAND         = 16,
    parameter int PRESET_CODE  = 512,
    parameter int STEP_RATIO   = 2621,
    parameter int GAIN_INVERSE = 13653,
    parameter int RATIO        = 16
) (
    input  logic        ref_clk,
    input  logic        div_clk,
    input  logic [31:0] tdc_word,
    input  logic        chr_bit,
    output logic [4:0]  band,
    output logic [9:0]  fine_code,
    output logic [4:0]  divide_ratio,
    output logic [1:0]  dither,
    output logic        tap,
    output logic        cal_omit,
    output logic        int_reset,
    output logic        locked
);

    // Set the product's control word with manual mode added
    localparam logic [31:0] CTRL = 32'h0000_001F;

    logic rst_n = 1'b1;
    logic presetn = 1'b1;
    logic [31:0] prdata;
    logic pready, pslverr, fallback;

    // Pulse both power-on resets before the first reference edge
    initial begin
        #0.001 {rst_n, presetn} = 2'b00;
        #0.5 {rst_n, presetn} = 2'b11;
    end

    hunker_tick_logic #(
        .CTRL_RESET          (CTRL),
        .RATIO_RESET         (RATIO),
        .MANUAL_BAND_RESET   (BAND),
        .MANUAL_PRESET_RESET (PRESET_CODE),
        .MANUAL_STEP_RESET   (STEP_RATIO),
        .MANUAL_GAIN_RESET   (GAIN_INVERSE)
    ) core (
        .ref_clk      (ref_clk),
        .rst_n        (rst_n),
        .presetn      (presetn),
        .div_clk      (div_clk),
        .tdc_word     (tdc_word),
        .chr_bit      (chr_bit),
        .psel         (1'b0),
        .penable      (1'b0),
        .pwrite       (1'b0),
        .paddr        (8'h00),
        .pwdata       (32'h0),
        .prdata       (prdata),
        .pready       (pready),
        .pslverr      (pslverr),
        .band         (band),
        .fine_code    (fine_code),
        .divide_ratio (divide_ratio),
        .dither       (dither),
        .tap          (tap),
        .cal_omit     (cal_omit),
        .int_reset    (int_reset),
        .locked       (locked),
        .fallback     (fallback)
    );

endmodule
