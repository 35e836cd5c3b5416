// Normalisation fallback
`timescale 1ns / 1ps

module fallback #(
    parameter int RESET_STEP     = 2621,
    parameter int RESET_FALLBACK = 0
) (
    input  logic        ref_clk,
    input  logic        rst_n,
    input  logic        force_fallback,
    input  logic        reading_failed,
    input  logic        tracking,
    input  logic        manual,
    input  logic        good_reading,
    input  logic [15:0] reading_step,
    input  logic [15:0] norm_typ,
    input  logic [15:0] manual_step,
    output logic [15:0] step_ratio,
    output logic [15:0] last_good,
    output logic        fallback,
    output logic        provisional
);

    logic have_good;

    // Keep the last good reading through every restart of the sequencer
    always_ff @(posedge ref_clk or negedge rst_n)
        if (!rst_n) begin
            have_good <= 1'b0;
            last_good <= 16'(RESET_STEP);
        end else if (good_reading) begin
            have_good <= 1'b1;
            last_good <= reading_step;
        end

    assign provisional = !have_good;

    // Select the step ratio of the filter
    always_ff @(posedge ref_clk or negedge rst_n)
        if (!rst_n) begin
            step_ratio <= 16'(RESET_STEP);
            fallback   <= RESET_FALLBACK != 0;
        end else begin
            fallback <= force_fallback || reading_failed;
            if (force_fallback || reading_failed)
                step_ratio <= norm_typ;
            else if (manual)
                step_ratio <= manual_step;
            else if (tracking && have_good)
                step_ratio <= last_good;
            else
                step_ratio <= norm_typ;
        end

endmodule
