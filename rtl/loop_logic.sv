// Loop logic core
`timescale 1ns / 1ps

module loop_logic (
    input  logic        ref_clk,
    input  logic        rst_n,
    input  logic        div_clk,
    input  logic [31:0] tdc_word,
    input  logic        loop_enable,
    input  logic        preset,
    input  logic [9:0]  preset_code,
    input  logic        sigma_delta,
    input  logic        dither_enable,
    input  logic [15:0] step_ratio,
    input  logic [4:0]  ratio,
    input  logic [15:0] gain_inverse,
    input  logic [15:0] prop_gain,
    input  logic [15:0] int_gain,
    output logic [9:0]  fine_code,
    output logic [1:0]  dither,
    output logic signed [7:0] error_quarter,
    output logic        slip_fast,
    output logic        slip_slow
);

    logic rst_meta, rst_sync;
    logic [31:0] word;
    logic [1:0]  dither_used;
    logic signed [7:0] measured;
    logic saturated;

    // Release reset on the reference clock
    always_ff @(posedge ref_clk or negedge rst_n)
        if (!rst_n)
            {rst_sync, rst_meta} <= 2'b00;
        else
            {rst_sync, rst_meta} <= {rst_meta, 1'b1};

    // Capture the word with the dither that shifted its sampling edge
    always_ff @(negedge ref_clk or negedge rst_sync)
        if (!rst_sync) begin
            word        <= 32'h0000_FFFF;
            dither_used <= 2'b00;
        end else begin
            word        <= tdc_word;
            dither_used <= dither;
        end

    dither_source dither_source (
        .ref_clk (ref_clk),
        .rst_n   (rst_sync),
        .enable  (dither_enable),
        .dither  (dither)
    );

    tdc_decode tdc_decode (
        .tdc_word      (word),
        .dither        (dither_used),
        .error_quarter (measured),
        .saturated     (saturated)
    );

    slip_detect slip_detect (
        .ref_clk   (ref_clk),
        .div_clk   (div_clk),
        .rst_n     (rst_sync),
        .slip_fast (slip_fast),
        .slip_slow (slip_slow)
    );

    // Replace a saturated word by full scale with the sign of the slip
    always_comb
        if (saturated && slip_fast)
            error_quarter = 8'sd64;
        else if (saturated && slip_slow)
            error_quarter = -8'sd64;
        else
            error_quarter = measured;

    loop_filter loop_filter (
        .ref_clk       (ref_clk),
        .rst_n         (rst_sync),
        .enable        (loop_enable),
        .preset        (preset),
        .preset_code   (preset_code),
        .sigma_delta   (sigma_delta),
        .step_ratio    (step_ratio),
        .ratio         (ratio),
        .gain_inverse  (gain_inverse),
        .prop_gain     (prop_gain),
        .int_gain      (int_gain),
        .error_quarter (error_quarter),
        .fine_code     (fine_code),
        .prop_scale    (),
        .int_scale     (),
        .normalised    ()
    );

endmodule
