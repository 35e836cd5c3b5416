// Loop filter known-answer testbench
`timescale 1ns / 1ps

module loop_filter_kat_tb;

    localparam real PERIOD = 16.0;

    logic ref_clk = 1'b0;
    logic rst_n = 1'b0;
    logic enable = 1'b0, preset = 1'b0, sigma_delta = 1'b0;
    logic [9:0]  preset_code = 10'd512;
    logic [15:0] step_ratio = 16'd2621, gain_inverse = 16'd13653, prop_gain = 16'd8847, int_gain = 16'd524;
    logic [4:0]  ratio = 5'd16;
    logic signed [7:0] error_quarter = 8'sd0;
    logic        slip_fast = 1'b0, slip_slow = 1'b0;
    logic [9:0]  fine_code;
    logic [23:0] prop_scale, int_scale;
    logic        normalised;

    loop_filter #(
        .RESET_STEP  (2621),
        .RESET_RATIO (16),
        .RESET_GAIN  (13653),
        .RESET_PROP  (8847),
        .RESET_INT   (524),
        .RESET_CODE  (512)
    ) filter (
        .ref_clk       (ref_clk),
        .rst_n         (rst_n),
        .enable        (enable),
        .preset        (preset),
        .preset_code   (preset_code),
        .sigma_delta   (sigma_delta),
        .step_ratio    (step_ratio),
        .ratio         (ratio),
        .gain_inverse  (gain_inverse),
        .prop_gain     (prop_gain),
        .int_gain      (int_gain),
        .error_quarter (error_quarter),
        .slip_fast     (slip_fast),
        .slip_slow     (slip_slow),
        .fine_code     (fine_code),
        .prop_scale    (prop_scale),
        .int_scale     (int_scale),
        .normalised    (normalised)
    );

    always #(PERIOD / 2) ref_clk = ~ref_clk;

    int inputs, outputs, fields, cycles;
    int v_preset, v_code, v_enable, v_shaping, v_step, v_ratio, v_gain, v_prop, v_int, v_error, v_fast, v_slow;
    string input_name, output_name;

    // Apply one vector after each falling edge and write the state after the next
    initial begin
        if (!$value$plusargs("vectors=%s", input_name) || !$value$plusargs("results=%s", output_name)) begin
            $display("ERROR give +vectors=FILE and +results=FILE");
            $finish;
        end
        inputs = $fopen(input_name, "r");
        outputs = $fopen(output_name, "w");
        if (inputs == 0 || outputs == 0) begin
            $display("ERROR cannot open the vector or result file");
            $finish;
        end
        repeat (2) @(posedge ref_clk);
        #1 rst_n = 1'b1;
        cycles = 0;
        @(negedge ref_clk) #1;
        while (!$feof(inputs)) begin
            fields = $fscanf(inputs, "%d %d %d %d %d %d %d %d %d %d %d %d\n", v_preset, v_code, v_enable, v_shaping,
                             v_step, v_ratio, v_gain, v_prop, v_int, v_error, v_fast, v_slow);
            if (fields != 12) begin
                $display("ERROR vector %0d holds %0d fields", cycles, fields);
                $finish;
            end
            preset = v_preset[0];
            preset_code = v_code[9:0];
            enable = v_enable[0];
            sigma_delta = v_shaping[0];
            step_ratio = v_step[15:0];
            ratio = v_ratio[4:0];
            gain_inverse = v_gain[15:0];
            prop_gain = v_prop[15:0];
            int_gain = v_int[15:0];
            error_quarter = 8'(v_error);
            slip_fast = v_fast[0];
            slip_slow = v_slow[0];
            @(negedge ref_clk) #1;
            $fdisplay(outputs, "%0d %0d %0d %0d %0d", fine_code, filter.integrator, prop_scale, int_scale, normalised);
            cycles++;
        end
        $fclose(outputs);
        $display("vectors %0d", cycles);
        $finish;
    end

endmodule
