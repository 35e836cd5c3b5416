// hunker_tick logic top
`timescale 1ns / 1ps

module hunker_tick_logic #(
    parameter logic [31:0] CTRL_RESET          = 32'h0000_000F,
    parameter int          RATIO_RESET         = 16,
    parameter int          NORM_TYP_RESET      = 2621,
    parameter logic [31:0] GAINS_RESET         = {16'd524, 16'd8847},
    parameter logic [31:0] WINDOWS_RESET       = 32'h0461_0104,
    parameter int          MANUAL_BAND_RESET   = 16,
    parameter int          MANUAL_PRESET_RESET = 512,
    parameter int          MANUAL_STEP_RESET   = 2621,
    parameter int          MANUAL_GAIN_RESET   = 13653,
    parameter int          FRAMES_LOG2         = 13
) (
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
    output logic        tap,
    output logic        cal_omit,
    output logic        int_reset,
    output logic        locked,
    output logic        fallback
);

    localparam int WIDTH = 10;

    // Derive the reset state from the reset values of the registers, so that a manual start is closed from the first filtered sample
    localparam bit RESET_ENABLE   = CTRL_RESET[0];
    localparam bit RESET_MANUAL   = CTRL_RESET[4] && RESET_ENABLE;
    localparam bit RESET_FORCE    = CTRL_RESET[5];
    localparam int RESET_STEP     = (RESET_FORCE || !RESET_MANUAL) ? NORM_TYP_RESET : MANUAL_STEP_RESET;
    localparam int RESET_CODE     = RESET_MANUAL ? MANUAL_PRESET_RESET : 512;
    localparam int RESET_BAND     = RESET_MANUAL ? MANUAL_BAND_RESET : 16;
    localparam logic [2:0] RESET_STATE = RESET_MANUAL ? 3'd4 : 3'd0;

    logic rst_meta, rst_sync;
    logic bus_meta, bus_sync;

    logic [5:0]  ctrl;
    logic [4:0]  ratio;
    logic        ratio_written;
    logic [15:0] norm_typ, prop_gain, int_gain, manual_step, manual_gain;
    logic [5:0]  bias_units, band_units, compare_units, gain_units, lock_units;
    logic [10:0] band_target, compare_target;
    logic [4:0]  manual_band;
    logic [9:0]  manual_preset;
    logic        enable, tracking, dither_enable, shaping, manual, force_fallback;

    logic [2:0]  state;
    logic        preset, filter_enable, normalised;
    logic [9:0]  preset_code;
    logic [15:0] found_gain, gain_inverse, step_ratio, last_good;
    logic        search_start, gain_start, characterize, cancel;

    logic [WIDTH-1:0] count, moved;
    logic [4:0]       search_band;
    logic [9:0]       search_code;
    logic [WIDTH-1:0] band_count;
    logic             search_done, search_failed;
    logic [9:0]       gain_code, gain_preset;
    logic [15:0]      gain_found;
    logic             gain_done, gain_failed, band_search_failed, gain_read_failed;

    logic signed [7:0] decoded, measured, error_quarter;
    logic        decoded_saturated, saturated, slip_fast, slip_slow, one_edge;
    logic        lock_acquired, lock_lost, code_saturated;

    logic [15:0] reading_step;
    logic        good_reading, reading_out_of_range, reading_calibration_failed;
    logic        out_of_range, calibration_failed, provisional;

    // Release reset on the reference clock
    always_ff @(posedge ref_clk or negedge rst_n)
        if (!rst_n)
            {rst_sync, rst_meta} <= 2'b00;
        else
            {rst_sync, rst_meta} <= {rst_meta, 1'b1};

    // Release the register block's own reset on the same clock, which is also pclk
    always_ff @(posedge ref_clk or negedge presetn)
        if (!presetn)
            {bus_sync, bus_meta} <= 2'b00;
        else
            {bus_sync, bus_meta} <= {bus_meta, 1'b1};

    apb_registers #(
        .CTRL_RESET          (CTRL_RESET),
        .RATIO_RESET         (RATIO_RESET),
        .NORM_TYP_RESET      (NORM_TYP_RESET),
        .GAINS_RESET         (GAINS_RESET),
        .WINDOWS_RESET       (WINDOWS_RESET),
        .MANUAL_BAND_RESET   (MANUAL_BAND_RESET),
        .MANUAL_PRESET_RESET (MANUAL_PRESET_RESET),
        .MANUAL_STEP_RESET   (MANUAL_STEP_RESET),
        .MANUAL_GAIN_RESET   (MANUAL_GAIN_RESET)
    ) registers (
        .pclk                   (ref_clk),
        .presetn                (bus_sync),
        .psel                   (psel),
        .penable                (penable),
        .pwrite                 (pwrite),
        .paddr                  (paddr),
        .pwdata                 (pwdata),
        .prdata                 (prdata),
        .pready                 (pready),
        .pslverr                (pslverr),
        .ctrl                   (ctrl),
        .ratio                  (ratio),
        .ratio_written          (ratio_written),
        .norm_typ               (norm_typ),
        .prop_gain              (prop_gain),
        .int_gain               (int_gain),
        .bias_units             (bias_units),
        .band_units             (band_units),
        .compare_units          (compare_units),
        .gain_units             (gain_units),
        .lock_units             (lock_units),
        .band_target            (band_target),
        .compare_target         (compare_target),
        .manual_band            (manual_band),
        .manual_preset          (manual_preset),
        .manual_step            (manual_step),
        .manual_gain            (manual_gain),
        .locked                 (locked),
        .provisional            (provisional),
        .fallback               (fallback),
        .set_out_of_range       (reading_out_of_range),
        .set_calibration_failed (reading_calibration_failed),
        .band_search_failed     (band_search_failed),
        .gain_read_failed       (gain_read_failed),
        .pll_reset              (!rst_sync),
        .state                  (state),
        .band                   (band),
        .fine_code              (fine_code),
        .step_in_use            (step_ratio),
        .gain_in_use            (gain_inverse),
        .out_of_range           (out_of_range),
        .calibration_failed     (calibration_failed)
    );

    assign {force_fallback, manual, shaping, dither_enable, tracking, enable} = ctrl;

    divided_counter #(.WIDTH(WIDTH)) divided_counter (
        .ref_clk (ref_clk),
        .div_clk (div_clk),
        .rst_n   (rst_sync),
        .count   (count),
        .moved   (moved)
    );

    sequencer #(
        .RESET_STATE        (RESET_STATE),
        .RESET_BAND         (RESET_BAND),
        .RESET_CODE         (RESET_CODE),
        .RESET_RATIO        (RATIO_RESET),
        .RESET_GAIN         (MANUAL_GAIN_RESET),
        .RESET_CHARACTERIZE (RESET_MANUAL)
    ) sequencer (
        .ref_clk        (ref_clk),
        .rst_n          (rst_sync),
        .enable         (enable),
        .manual         (manual),
        .restart        (ratio_written),
        .ratio          (ratio),
        .bias_units     (bias_units),
        .manual_band    (manual_band),
        .manual_preset  (manual_preset),
        .search_band    (search_band),
        .search_code    (search_code),
        .search_done    (search_done),
        .search_failed  (search_failed),
        .gain_code      (gain_code),
        .gain_done      (gain_done),
        .gain_preset    (gain_preset),
        .gain_found     (gain_found),
        .normalised     (normalised),
        .lock_acquired  (lock_acquired),
        .lock_lost      (lock_lost),
        .code_saturated (code_saturated),
        .fine_code      (fine_code),
        .state          (state),
        .band           (band),
        .divide_ratio   (divide_ratio),
        .preset         (preset),
        .preset_code    (preset_code),
        .filter_enable  (filter_enable),
        .gain_inverse   (found_gain),
        .cancel         (cancel),
        .search_start   (search_start),
        .gain_start     (gain_start),
        .characterize   (characterize),
        .locked         (locked)
    );

    band_search #(.WIDTH(WIDTH)) band_search (
        .ref_clk        (ref_clk),
        .rst_n          (rst_sync),
        .start          (search_start),
        .cancel         (cancel),
        .band_units     (band_units),
        .compare_units  (compare_units),
        .band_target    (band_target),
        .compare_target (compare_target),
        .count          (count),
        .band           (search_band),
        .code           (search_code),
        .band_count     (band_count),
        .done           (search_done),
        .failed         (search_failed)
    );

    gain_reader #(.WIDTH(WIDTH)) gain_reader (
        .ref_clk       (ref_clk),
        .rst_n         (rst_sync),
        .start         (gain_start),
        .cancel        (cancel),
        .ratio         (ratio),
        .compare_units (compare_units),
        .gain_units    (gain_units),
        .band_count    (band_count),
        .nominal_gain  (manual_gain),
        .count         (count),
        .code          (gain_code),
        .gain_inverse  (gain_found),
        .preset_code   (gain_preset),
        .done          (gain_done),
        .failed        (gain_failed)
    );

    // Flag a target beyond the end band's whole fine range, and a gain reading without a positive slope
    always_ff @(posedge ref_clk or negedge rst_sync)
        if (!rst_sync) begin
            band_search_failed <= 1'b0;
            gain_read_failed   <= 1'b0;
        end else if (search_start) begin
            band_search_failed <= 1'b0;
            gain_read_failed   <= 1'b0;
        end else begin
            if (search_done && search_failed)
                band_search_failed <= 1'b1;
            if (gain_done && gain_failed)
                gain_read_failed <= 1'b1;
        end

    dither_source dither_source (
        .ref_clk (ref_clk),
        .rst_n   (rst_sync),
        .enable  (dither_enable),
        .dither  (dither)
    );

    // Decode the word in the half period after the sampling edge, with the dither that shifted it
    tdc_decode tdc_decode (
        .tdc_word      (tdc_word),
        .dither        (dither),
        .error_quarter (decoded),
        .saturated     (decoded_saturated)
    );

    // Capture the signed error on the falling edge instead of the word
    always_ff @(negedge ref_clk or negedge rst_sync)
        if (!rst_sync) begin
            measured  <= 8'sd0;
            saturated <= 1'b0;
        end else begin
            measured  <= decoded;
            saturated <= decoded_saturated;
        end

    // Replace a saturated word by full scale with the sign of the slip
    assign slip_slow = saturated && (moved == '0);
    assign slip_fast = saturated && (moved >= WIDTH'(2)) && !moved[WIDTH-1];
    assign one_edge  = (moved == WIDTH'(1));

    always_comb
        if (slip_fast)
            error_quarter = 8'sd64;
        else if (slip_slow)
            error_quarter = -8'sd64;
        else
            error_quarter = measured;

    assign gain_inverse = manual ? manual_gain : found_gain;

    loop_filter #(
        .RESET_STEP  (RESET_STEP),
        .RESET_RATIO (RATIO_RESET),
        .RESET_GAIN  (MANUAL_GAIN_RESET),
        .RESET_PROP  (GAINS_RESET[15:0]),
        .RESET_INT   (GAINS_RESET[31:16]),
        .RESET_CODE  (RESET_CODE),
        .RESET_SHAPING (CTRL_RESET[3])
    ) loop_filter (
        .ref_clk       (ref_clk),
        .rst_n         (rst_sync),
        .enable        (filter_enable),
        .preset        (preset),
        .preset_code   (preset_code),
        .sigma_delta   (shaping),
        .step_ratio    (step_ratio),
        .ratio         (ratio),
        .gain_inverse  (gain_inverse),
        .prop_gain     (prop_gain),
        .int_gain      (int_gain),
        .error_quarter (measured),
        .slip_fast     (slip_fast),
        .slip_slow     (slip_slow),
        .fine_code     (fine_code),
        .prop_scale    (),
        .int_scale     (),
        .normalised    (normalised)
    );

    lock_detect lock_detect (
        .ref_clk       (ref_clk),
        .rst_n         (rst_sync),
        .active        (filter_enable),
        .lock_units    (lock_units),
        .error_quarter (error_quarter),
        .one_edge      (one_edge),
        .word_saturated (saturated),
        .fine_code     (fine_code),
        .locked        (lock_acquired),
        .lost          (lock_lost),
        .saturated     (code_saturated)
    );

    characterizer_control #(.FRAMES_LOG2(FRAMES_LOG2)) characterizer_control (
        .ref_clk            (ref_clk),
        .rst_n              (rst_sync),
        .start              (characterize),
        .chr_bit            (chr_bit),
        .tap                (tap),
        .cal_omit           (cal_omit),
        .int_reset          (int_reset),
        .reading_step       (reading_step),
        .good_reading       (good_reading),
        .out_of_range       (reading_out_of_range),
        .calibration_failed (reading_calibration_failed)
    );

    fallback #(
        .RESET_STEP     (RESET_STEP),
        .RESET_FALLBACK (RESET_FORCE)
    ) fallback_control (
        .ref_clk        (ref_clk),
        .rst_n          (rst_sync),
        .force_fallback (force_fallback),
        .reading_failed (out_of_range || calibration_failed),
        .tracking       (tracking),
        .manual         (manual),
        .good_reading   (good_reading),
        .reading_step   (reading_step),
        .norm_typ       (norm_typ),
        .manual_step    (manual_step),
        .step_ratio     (step_ratio),
        .last_good      (last_good),
        .fallback       (fallback),
        .provisional    (provisional)
    );

endmodule
