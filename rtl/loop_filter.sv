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
    // A slip replaces the error by full scale after the products, off the error's path
    input  logic               slip_fast = 1'b0,
    input  logic               slip_slow = 1'b0,
    output logic [9:0]         fine_code,
    output logic [23:0]        prop_scale,
    output logic [23:0]        int_scale,
    output logic               normalised
);

    localparam int FRACTION = 20;
    localparam int CODE_FRACTION = 12;
    localparam int DROP = FRACTION - CODE_FRACTION;
    localparam logic [29:0] CODE_MAX = 30'h3FFF_FFFF;
    localparam logic [CODE_FRACTION-1:0] HALF = 12'h800;

    // Reset state of the normalisation pipeline, consistent with the reset inputs
    localparam logic [68:0]  HELD_RESET = {16'(RESET_STEP), 5'(RESET_RATIO), 16'(RESET_GAIN), 16'(RESET_PROP), 16'(RESET_INT)};
    localparam logic [36:0]  CODES_RESET = 37'(21'(RESET_STEP) * 21'(RESET_RATIO)) * 37'(RESET_GAIN);
    localparam logic [42:0]  PROP_PRODUCT_RESET = 43'(CODES_RESET[36:10]) * 43'(RESET_PROP);
    localparam logic [42:0]  INT_PRODUCT_RESET = 43'(CODES_RESET[36:10]) * 43'(RESET_INT);
    localparam logic [23:0]  PROP_SCALE_RESET = (PROP_PRODUCT_RESET[42:38] != '0) ? 24'hFF_FFFF : PROP_PRODUCT_RESET[37:14];
    localparam logic [23:0]  INT_SCALE_RESET = (INT_PRODUCT_RESET[42:38] != '0) ? 24'hFF_FFFF : INT_PRODUCT_RESET[37:14];
    localparam logic [25:0]  DIRECT_SUM_RESET = 26'(PROP_SCALE_RESET) + 26'(INT_SCALE_RESET) + 26'(1 << (DROP - 1));
    localparam logic [15:0]  DIRECT_SCALE_RESET = (DIRECT_SUM_RESET[25:24] != '0) ? 16'hFFFF : DIRECT_SUM_RESET[23:DROP];

    logic [68:0] inputs, taken, held;
    logic [20:0] step_ui;
    logic [36:0] codes_per_step;
    logic [42:0] prop_product, int_product;
    logic [2:0]  stage;
    logic [15:0] held_step, held_gain, held_prop, held_int;
    logic [4:0]  held_ratio;
    logic [26:0] codes_high;
    logic [23:0] prop_next, int_next;
    logic [25:0] direct_sum;
    logic [15:0] direct_scale;

    logic [29:0] integrator;
    logic [CODE_FRACTION-1:0] residue, carry_in;
    logic        shaping;
    logic signed [23:0] proportional_product, proportional_full;
    logic signed [31:0] integral_product, integral_full;
    logic signed [33:0] integrator_error, integrator_fast, integrator_slow;
    logic signed [24:0] shaped_error, shaped_fast, shaped_slow;

    // Every register of the filter runs on the falling edge, so that the error captured on one falling edge has a whole period to reach the code on the next
    assign inputs = {step_ratio, ratio, gain_inverse, prop_gain, int_gain};

    assign {held_step, held_ratio, held_gain, held_prop, held_int} = held;
    assign codes_high = codes_per_step[36:10];

    // Form each product over two periods; the stage counter loads a product only two falling edges after its operands last moved, which the constraints declare as multicycle paths
    assign step_ui = held_step * held_ratio;

    // Take the inputs on the falling edge before comparing them, so that no half-period path runs from the registers into the comparison
    always_ff @(negedge ref_clk or negedge rst_n)
        if (!rst_n)
            taken <= HELD_RESET;
        else
            taken <= inputs;

    // Hold the inputs and form the normalisation in four steps, restarting whenever the inputs move
    always_ff @(negedge ref_clk or negedge rst_n)
        if (!rst_n) begin
            held           <= HELD_RESET;
            stage          <= 3'd4;
            codes_per_step <= CODES_RESET;
            prop_product   <= PROP_PRODUCT_RESET;
            int_product    <= INT_PRODUCT_RESET;
        end else if (taken != held) begin
            held  <= taken;
            stage <= 3'd0;
        end else begin
            if (stage == 3'd1)
                codes_per_step <= 37'(step_ui) * 37'(held_gain);
            if (stage == 3'd3) begin
                prop_product <= 43'(codes_high) * 43'(held_prop);
                int_product  <= 43'(codes_high) * 43'(held_int);
            end
            if (stage != 3'd4)
                stage <= stage + 3'd1;
        end

    // Convert 2^-32 codes a step to 2^-20 codes a quarter step, saturating
    function automatic logic [23:0] quarter_scale(input logic [42:0] product);
        return (product[42:38] != '0) ? 24'hFF_FFFF : product[37:14];
    endfunction

    // Round the sum of both scales to the code's fraction for the proportional path, saturating
    assign prop_next  = quarter_scale(prop_product);
    assign int_next   = quarter_scale(int_product);
    assign direct_sum = 26'(prop_next) + 26'(int_next) + 26'(1 << (DROP - 1));

    // Swap the scales at once when the products are consistent, five cycles after the held inputs last moved, so that a new normalisation scales only later error terms
    // The flag clears on the first falling edge after the inputs move, which keeps the comparison with the registers to a half period of XOR and OR gates only
    always_ff @(negedge ref_clk or negedge rst_n)
        if (!rst_n) begin
            normalised   <= 1'b1;
            prop_scale   <= PROP_SCALE_RESET;
            int_scale    <= INT_SCALE_RESET;
            direct_scale <= DIRECT_SCALE_RESET;
        end else if (inputs != taken || taken != held || stage != 3'd4) begin
            normalised <= 1'b0;
        end else begin
            normalised   <= 1'b1;
            prop_scale   <= prop_next;
            int_scale    <= int_next;
            direct_scale <= (direct_sum[25:24] != '0) ? 16'hFFFF : direct_sum[23:DROP];
        end

    // Products of the error
    assign proportional_product = error_quarter * signed'({1'b0, direct_scale});
    assign integral_product     = error_quarter * signed'({1'b0, int_scale});

    // Full scale with the sign of the slip, for either path
    assign proportional_full = 24'(signed'({2'b0, direct_scale, 6'b0}));
    assign integral_full     = 32'(signed'({2'b0, int_scale, 6'b0}));

    // Take the output from the integrator before this error, with the proportional coefficient raised by the integral one, so the code does not wait for the integrator's carry chain
    // Subtract the error because a positive error means the DCO is fast
    // Form the sums for the error's products and for full scale of either sign in parallel, so that the slip, which
    // comes from the divided count late in the period, only selects among clamped results
    assign carry_in     = shaping ? residue : HALF;
    assign shaped_error = 25'(signed'({1'b0, integrator[29:DROP]})) - 25'(proportional_product) + 25'(signed'({1'b0, carry_in}));
    assign shaped_fast  = 25'(signed'({1'b0, integrator[29:DROP]})) - 25'(proportional_full) + 25'(signed'({1'b0, carry_in}));
    assign shaped_slow  = 25'(signed'({1'b0, integrator[29:DROP]})) + 25'(proportional_full) + 25'(signed'({1'b0, carry_in}));

    assign integrator_error = 34'(signed'({1'b0, integrator})) - 34'(integral_product);
    assign integrator_fast  = 34'(signed'({1'b0, integrator})) - 34'(integral_full);
    assign integrator_slow  = 34'(signed'({1'b0, integrator})) + 34'(integral_full);

    // Clamp the integrator to its range
    function automatic logic [29:0] clamp_integrator(input logic signed [33:0] raw);
        if (raw[33])
            return '0;
        else if (raw[32:30] != '0)
            return CODE_MAX;
        else
            return raw[29:0];
    endfunction

    // Clamp the code to the fine range, and keep the fraction while shaping and inside the range
    function automatic logic [9+CODE_FRACTION:0] clamp_code(input logic signed [24:0] sum, input logic keep);
        if (sum[24])
            return '0;
        else if (sum[23:22] != '0)
            return {10'd1023, CODE_FRACTION'(0)};
        else
            return {sum[21:12], keep ? sum[11:0] : CODE_FRACTION'(0)};
    endfunction

    // Take the shaping control on the falling edge, so that it does not start a half-period path into the adders
    always_ff @(negedge ref_clk or negedge rst_n)
        if (!rst_n)
            shaping <= RESET_SHAPING;
        else
            shaping <= sigma_delta;

    // Update the integrator and the code, carrying the fraction to the next cycle when shaping
    always_ff @(negedge ref_clk or negedge rst_n)
        if (!rst_n) begin
            integrator <= 30'(RESET_CODE) << FRACTION;
            fine_code  <= 10'(RESET_CODE);
            residue    <= '0;
        end else if (preset) begin
            integrator <= 30'(preset_code) << FRACTION;
            fine_code  <= preset_code;
            residue    <= '0;
        end else if (enable) begin
            if (slip_fast) begin
                integrator            <= clamp_integrator(integrator_fast);
                {fine_code, residue}  <= clamp_code(shaped_fast, shaping);
            end else if (slip_slow) begin
                integrator            <= clamp_integrator(integrator_slow);
                {fine_code, residue}  <= clamp_code(shaped_slow, shaping);
            end else begin
                integrator            <= clamp_integrator(integrator_error);
                {fine_code, residue}  <= clamp_code(shaped_error, shaping);
            end
        end

endmodule
