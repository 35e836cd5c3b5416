// Loop logic for co-simulation
`timescale 1ns / 1fs

module loop_cosim #(
    parameter int PRESET_CODE   = 512,
    parameter int STEP_RATIO    = 2621,
    parameter int RATIO         = 16,
    parameter int GAIN_INVERSE  = 13653,
    parameter int PROP_GAIN     = 10486,
    parameter int INT_GAIN      = 393,
    parameter int SIGMA_DELTA   = 1,
    parameter int DITHER        = 1,
    parameter int PRESET_CYCLES = 5
) (
    input  logic        ref_clk,
    input  logic        div_clk,
    input  logic [31:0] tdc_word,
    output logic [9:0]  fine_code,
    output logic [1:0]  dither,
    output logic [7:0]  error_quarter
);

    logic rst_n = 1'b1;
    logic preset = 1'b1;
    logic [9:0] core_code;
    int cycles = 0;

    // Pulse reset at the start and hold the preset while the normalisation settles
    initial begin
        #0.001 rst_n = 1'b0;
        #0.5 rst_n = 1'b1;
    end

    always @(posedge ref_clk) begin
        cycles <= cycles + 1;
        if (cycles >= PRESET_CYCLES)
            preset <= 1'b0;
    end

    loop_logic core (
        .ref_clk       (ref_clk),
        .rst_n         (rst_n),
        .div_clk       (div_clk),
        .tdc_word      (tdc_word),
        .loop_enable   (1'b1),
        .preset        (preset),
        .preset_code   (10'(PRESET_CODE)),
        .sigma_delta   (SIGMA_DELTA != 0),
        .dither_enable (DITHER != 0),
        .step_ratio    (16'(STEP_RATIO)),
        .ratio         (5'(RATIO)),
        .gain_inverse  (16'(GAIN_INVERSE)),
        .prop_gain     (16'(PROP_GAIN)),
        .int_gain      (16'(INT_GAIN)),
        .fine_code     (core_code),
        .dither        (dither),
        .error_quarter (error_quarter),
        .slip_fast     (),
        .slip_slow     ()
    );

    // Drive the preset code until the filter has taken it, because the filter leaves reset at mid-scale
    assign fine_code = preset ? 10'(PRESET_CODE) : core_code;

endmodule
