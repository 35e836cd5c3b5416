// PI loop filter
`timescale 1ns / 1ps

module loop_filter #(
    parameter int RESET_STEP  = 0,
    parameter int RESET_RATIO = 0,
    parameter int RESET_GAIN  = 0,
    parameter int RESET_PROP  = 0,
    parameter int RESET_INT   = 0,
    parameter int RESET_CODE  = 512,
    parameter bit RESET_SHAPING = 1'b0
) (
    input  logic               ref_clk,
    input  logic               rst_n,
    input  logic               enable,
    input  logic               preset,
    input  logic [9:0]         preset_code,
    input  logic               sigma_delta,
    input  logic [15:0]        step_ratio,
    input  logic [4:0]         ratio,
    input  logic [15:0]        gain_inverse,
    input  logic [15:0]        prop_gain,
    input  logic [15:0]        int_gain,
    input  logic signed [7:0]  error_quarter,
    output logic [9:0]         fine_code,
    output logic [23:0]        prop_scale,
    output logic [23:0]        int_scale,
    output logic               normalised
);

    localparam int FRACTION = 20;
    localparam logic signed [35:0] CODE_MAX = (36'sd1024 <<< FRACTION) - 36'sd1;
    localparam logic signed [35:0] HALF = 36'sd1 <<< (FRACTION - 1);

    // Reset state of the normalisation pipeline, consistent with the reset inputs
    localparam logic [68:0]  HELD_RESET = {16'(RESET_STEP), 5'(RESET_RATIO), 16'(RESET_GAIN), 16'(RESET_PROP), 16'(RESET_INT)};
    localparam logic [20:0]  STEP_UI_RESET = 21'(RESET_STEP) * 21'(RESET_RATIO);
    localparam logic [36:0]  CODES_RESET = 37'(STEP_UI_RESET) * 37'(RESET_GAIN);
    localparam logic [42:0]  PROP_PRODUCT_RESET = 43'(CODES_RESET[36:10]) * 43'(RESET_PROP);
    localparam logic [42:0]  INT_PRODUCT_RESET = 43'(CODES_RESET[36:10]) * 43'(RESET_INT);
    localparam logic [23:0]  PROP_SCALE_RESET = (PROP_PRODUCT_RESET[42:38] != '0) ? 24'hFF_FFFF : PROP_PRODUCT_RESET[37:14];
    localparam logic [23:0]  INT_SCALE_RESET = (INT_PRODUCT_RESET[42:38] != '0) ? 24'hFF_FFFF : INT_PRODUCT_RESET[37:14];
    localparam logic signed [35:0] CODE_RESET = 36'(RESET_CODE) <<< FRACTION;

    logic [68:0] inputs, taken, held;
    logic [20:0] step_ui;
    logic [36:0] codes_per_step;
    logic [42:0] prop_product, int_product, product;
    logic [26:0] multiplicand;
    logic [15:0] multiplier;
    logic [2:0]  stage;
    logic [15:0] held_step, held_gain, held_prop, held_int;
    logic [4:0]  held_ratio;
    logic [26:0] codes_high;
    logic signed [35:0] integrator, integrator_next, shaped;
    logic signed [35:0] error_wide, integral_step, proportional_step, carry_in;
    logic signed [35:0] integrator_raw, direct, from_low, from_high;
    logic               clamp_low, clamp_high, shaping;
    logic [FRACTION-1:0] residue;

    // Every register of the filter runs on the falling edge, so that the word captured on one falling edge has a whole period to reach the code on the next
    assign inputs = {step_ratio, ratio, gain_inverse, prop_gain, int_gain};

    assign {held_step, held_ratio, held_gain, held_prop, held_int} = held;
    assign codes_high = codes_per_step[36:10];

    // Share one multiplier between the three products of the normalisation, one a cycle
    always_comb
        case (stage)
            3'd1:    begin multiplicand = 27'(step_ui); multiplier = held_gain; end
            3'd2:    begin multiplicand = codes_high;   multiplier = held_prop; end
            default: begin multiplicand = codes_high;   multiplier = held_int;  end
        endcase

    assign product = 43'(multiplicand) * 43'(multiplier);

    // Take the inputs on the falling edge before comparing them, so that no half-period path runs from the registers into the comparison
    always_ff @(negedge ref_clk or negedge rst_n)
        if (!rst_n)
            taken <= HELD_RESET;
        else
            taken <= inputs;

    // Hold the inputs and form the normalisation in four registered steps, restarting whenever the inputs move
    always_ff @(negedge ref_clk or negedge rst_n)
        if (!rst_n) begin
            held           <= HELD_RESET;
            stage          <= 3'd4;
            step_ui        <= STEP_UI_RESET;
            codes_per_step <= CODES_RESET;
            prop_product   <= PROP_PRODUCT_RESET;
            int_product    <= INT_PRODUCT_RESET;
        end else if (taken != held) begin
            held  <= taken;
            stage <= 3'd0;
        end else begin
            case (stage)
                3'd0: step_ui        <= held_step * held_ratio;
                3'd1: codes_per_step <= product[36:0];
                3'd2: prop_product   <= product;
                3'd3: int_product    <= product;
                default: ;
            endcase
            if (stage != 3'd4)
                stage <= stage + 3'd1;
        end

    // Swap both scales at once when the products are consistent, five cycles after the held inputs last moved, so that a new normalisation scales only later error terms
    // The flag clears on the first falling edge after the inputs move, which keeps the comparison with the registers to a half period of XOR and OR gates only
    always_ff @(negedge ref_clk or negedge rst_n)
        if (!rst_n) begin
            normalised <= 1'b1;
            prop_scale <= PROP_SCALE_RESET;
            int_scale  <= INT_SCALE_RESET;
        end else if (inputs != taken || taken != held || stage != 3'd4) begin
            normalised <= 1'b0;
        end else begin
            normalised <= 1'b1;
            prop_scale <= quarter_scale(prop_product);
            int_scale  <= quarter_scale(int_product);
        end

    // Convert 2^-32 codes per step to 2^-20 codes per quarter step, saturating
    function automatic logic [23:0] quarter_scale(input logic [42:0] product);
        return (product[42:38] != '0) ? 24'hFF_FFFF : product[37:14];
    endfunction

    // Subtract the error because a positive error means the DCO is fast
    assign error_wide       = 36'(error_quarter);
    assign integral_step    = error_wide * signed'({12'b0, int_scale});
    assign proportional_step = error_wide * signed'({12'b0, prop_scale});
    assign carry_in         = shaping ? signed'({16'b0, residue}) : HALF;

    // Form the output for each state of the integrator's clamp in parallel, so that one carry chain follows the products instead of three in a row
    assign integrator_raw = integrator - integral_step;
    assign direct         = integrator - integral_step - proportional_step + carry_in;
    assign from_low       = carry_in - proportional_step;
    assign from_high      = CODE_MAX + carry_in - proportional_step;
    assign clamp_low      = integrator_raw[35];
    assign clamp_high     = !integrator_raw[35] && integrator_raw[34:30] != '0;

    always_comb
        if (clamp_low) begin
            integrator_next = '0;
            shaped          = from_low;
        end else if (clamp_high) begin
            integrator_next = CODE_MAX;
            shaped          = from_high;
        end else begin
            integrator_next = integrator_raw;
            shaped          = direct;
        end

    // Take the shaping control on the falling edge, so that it does not start a half-period path into the adders
    always_ff @(negedge ref_clk or negedge rst_n)
        if (!rst_n)
            shaping <= RESET_SHAPING;
        else
            shaping <= sigma_delta;

    // Update the code, carrying the fraction to the next cycle when shaping
    always_ff @(negedge ref_clk or negedge rst_n)
        if (!rst_n) begin
            integrator <= CODE_RESET;
            fine_code  <= 10'(RESET_CODE);
            residue    <= '0;
        end else if (preset) begin
            integrator <= signed'({26'b0, preset_code}) <<< FRACTION;
            fine_code  <= preset_code;
            residue    <= '0;
        end else if (enable) begin
            integrator <= integrator_next;
            if (shaped[35]) begin
                fine_code <= 10'd0;
                residue   <= '0;
            end else if (shaped[34:30] != '0) begin
                fine_code <= 10'd1023;
                residue   <= '0;
            end else begin
                fine_code <= shaped[FRACTION+9:FRACTION];
                residue   <= shaping ? shaped[FRACTION-1:0] : '0;
            end
        end

endmodule
