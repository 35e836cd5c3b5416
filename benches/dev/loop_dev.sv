// Development loop logic with a behavioural TDC
`timescale 1ns / 1fs

module loop_dev #(
    parameter int  PRESET_CODE  = 512,
    parameter int  STEP_RATIO   = 2621,
    parameter int  RATIO        = 16,
    parameter int  GAIN_INVERSE = 13653,
    parameter int  SIGMA_DELTA  = 1,
    parameter int  DITHER       = 1,
    parameter real STEP_NS      = 0.040
) (
    input  logic       ref_clk,
    input  logic       div_clk,
    output logic [9:0] fine_code,
    output logic [7:0] error_quarter
);

    logic [31:0] tdc_word;
    logic [1:0]  dither;

    tdc_behavioural #(.STEP_NS(STEP_NS)) tdc (
        .ref_clk  (ref_clk),
        .div_clk  (div_clk),
        .dither   (dither),
        .tdc_word (tdc_word)
    );

    loop_cosim #(
        .PRESET_CODE  (PRESET_CODE),
        .STEP_RATIO   (STEP_RATIO),
        .RATIO        (RATIO),
        .GAIN_INVERSE (GAIN_INVERSE),
        .SIGMA_DELTA  (SIGMA_DELTA),
        .DITHER       (DITHER)
    ) logic_under_test (
        .ref_clk       (ref_clk),
        .div_clk       (div_clk),
        .tdc_word      (tdc_word),
        .fine_code     (fine_code),
        .dither        (dither),
        .error_quarter (error_quarter)
    );

endmodule
