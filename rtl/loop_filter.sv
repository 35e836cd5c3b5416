// PI loop filter
`timescale 1ns / 1ps

module loop_filter (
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
    output logic [23:0]        int_scale
);

    localparam int FRACTION = 20;
    localparam logic signed [35:0] CODE_MAX = (36'sd1024 <<< FRACTION) - 36'sd1;
    localparam logic signed [35:0] HALF = 36'sd1 <<< (FRACTION - 1);

    logic [20:0] step_ui;
    logic [36:0] codes_per_step;
    logic [42:0] prop_product, int_product;
    logic [68:0] inputs, inputs_last;
    logic [1:0]  settled;
    logic signed [35:0] integrator, integrator_next, output_sum, shaped;
    logic [FRACTION-1:0] residue;

    // Form the normalisation in three registered steps
    always_ff @(posedge ref_clk or negedge rst_n)
        if (!rst_n) begin
            step_ui        <= '0;
            codes_per_step <= '0;
            prop_product   <= '0;
            int_product    <= '0;
        end else begin
            step_ui        <= step_ratio * ratio;
            codes_per_step <= step_ui * gain_inverse;
            prop_product   <= codes_per_step[36:10] * prop_gain;
            int_product    <= codes_per_step[36:10] * int_gain;
        end

    // Swap both scales at once when the products are consistent, two cycles after the inputs last moved, so that a new normalisation scales only later error terms
    assign inputs = {step_ratio, ratio, gain_inverse, prop_gain, int_gain};

    always_ff @(posedge ref_clk or negedge rst_n)
        if (!rst_n) begin
            inputs_last <= '0;
            settled     <= '0;
            prop_scale  <= '0;
            int_scale   <= '0;
        end else begin
            inputs_last <= inputs;
            if (inputs != inputs_last)
                settled <= '0;
            else if (settled != 2'd2)
                settled <= settled + 2'd1;
            if (settled == 2'd2) begin
                prop_scale <= quarter_scale(prop_product);
                int_scale  <= quarter_scale(int_product);
            end
        end

    // Convert 2^-32 codes per step to 2^-20 codes per quarter step, saturating
    function automatic logic [23:0] quarter_scale(input logic [42:0] product);
        return (product[42:38] != '0) ? 24'hFF_FFFF : product[37:14];
    endfunction

    // Subtract the error because a positive error means the DCO is fast
    always_comb begin
        integrator_next = integrator - 36'(error_quarter) * signed'({12'b0, int_scale});
        if (integrator_next < 0)
            integrator_next = '0;
        else if (integrator_next > CODE_MAX)
            integrator_next = CODE_MAX;
        output_sum = integrator_next - 36'(error_quarter) * signed'({12'b0, prop_scale});
        shaped = output_sum + (sigma_delta ? signed'({16'b0, residue}) : HALF);
    end

    // Update the code, carrying the fraction to the next cycle when shaping
    always_ff @(posedge ref_clk or negedge rst_n)
        if (!rst_n) begin
            integrator <= 36'sd512 <<< FRACTION;
            fine_code  <= 10'd512;
            residue    <= '0;
        end else if (preset) begin
            integrator <= signed'({26'b0, preset_code}) <<< FRACTION;
            fine_code  <= preset_code;
            residue    <= '0;
        end else if (enable) begin
            integrator <= integrator_next;
            if (shaped < 0) begin
                fine_code <= 10'd0;
                residue   <= '0;
            end else if (shaped > CODE_MAX) begin
                fine_code <= 10'd1023;
                residue   <= '0;
            end else begin
                fine_code <= shaped[FRACTION+9:FRACTION];
                residue   <= sigma_delta ? shaped[FRACTION-1:0] : '0;
            end
        end

endmodule
