// Loop logic testbench
`timescale 1ns / 1ps

module loop_logic_tb;

    localparam real PERIOD = 16.0;
    localparam real CODES_PER_STEP = 2621.0 / 1048576.0 * 16.0 * 13653.0 / 64.0;
    localparam real PROP_QUARTER = CODES_PER_STEP * 10486.0 / 65536.0 / 4.0;
    localparam real INT_QUARTER = CODES_PER_STEP * 393.0 / 65536.0 / 4.0;

    logic        ref_clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        div_clk = 1'b0;
    logic [31:0] tdc_word = 32'h0000_FFFF;
    logic        loop_enable = 1'b1;
    logic        preset = 1'b1;
    logic [9:0]  preset_code = 10'd500;
    logic        sigma_delta = 1'b0;
    logic        dither_enable = 1'b0;
    logic [15:0] step_ratio = 16'd2621;
    logic [4:0]  ratio = 5'd16;
    logic [15:0] gain_inverse = 16'd13653;
    logic [15:0] prop_gain = 16'd10486;
    logic [15:0] int_gain = 16'd393;
    logic [9:0]  fine_code;
    logic [1:0]  dither;
    logic signed [7:0] error_quarter;
    logic        slip_fast, slip_slow;

    logic [31:0] probe_word;
    logic [1:0]  probe_dither;
    logic signed [7:0] probe_error;
    logic        probe_saturated;

    int checks = 0;
    int failures = 0;
    real div_period = 0.0;

    loop_logic dut (.*);

    tdc_decode probe (
        .tdc_word      (probe_word),
        .dither        (probe_dither),
        .error_quarter (probe_error),
        .saturated     (probe_saturated)
    );

    always #(PERIOD / 2) ref_clk = ~ref_clk;

    always begin
        if (div_period > 0.0) begin
            #(div_period / 2) div_clk = ~div_clk;
        end else begin
            #1 div_clk = div_clk;
        end
    end

    function automatic logic [31:0] thermometer(input int ones);
        return (ones >= 32) ? 32'hFFFF_FFFF : ((32'd1 << ones) - 32'd1);
    endfunction

    function automatic real integrator_codes();
        return $itor(dut.loop_filter.integrator) / 1048576.0;
    endfunction

    task automatic check(input string name, input real got, input real want, input real tolerance);
        checks++;
        if ((got - want > tolerance) || (want - got > tolerance)) begin
            failures++;
            $display("FAIL %s: got %0.6f, expected %0.6f", name, got, want);
        end else begin
            $display("ok   %s: %0.6f", name, got);
        end
    endtask

    // Present a word after a rising edge so that the next falling edge captures it and the one after registers its code
    task automatic cycle(input int ones);
        @(posedge ref_clk);
        #1 tdc_word = thermometer(ones);
    endtask

    real start, expected, sum;
    int seen_dither_change_high;

    initial begin
        // Decode every code and dither value
        $display("decode");
        for (int ones = 0; ones <= 32; ones++)
            for (int d = 0; d < 4; d++) begin
                probe_word = thermometer(ones);
                probe_dither = d[1:0];
                #1;
                checks++;
                if (probe_error !== 8'(4 * (ones - 16) - d) || probe_saturated !== (ones == 0 || ones == 32)) begin
                    failures++;
                    $display("FAIL decode %0d ones dither %0d: %0d", ones, d, probe_error);
                end
            end
        probe_word = 32'h0001_7FFF;
        probe_dither = 2'd0;
        #1 check("decode with a bubble", $itor(probe_error), 0.0, 0.0);

        // Reset, then preset while the scales settle
        repeat (3) @(posedge ref_clk);
        #1 rst_n = 1'b1;
        repeat (10) @(posedge ref_clk);
        check("proportional scale", $itor(dut.loop_filter.prop_scale) / 1048576.0, PROP_QUARTER, 2e-4);
        check("integral scale", $itor(dut.loop_filter.int_scale) / 1048576.0, INT_QUARTER, 2e-5);
        #1 preset = 1'b0;

        // Hold at zero error
        repeat (4) cycle(16);
        @(posedge ref_clk) #1;
        check("integrator at zero error", integrator_codes(), 500.0, 0.0);
        check("code at zero error", $itor(fine_code), 500.0, 0.0);

        // Apply one cycle of a 10-step early error, then look after the falling edge that registers its code
        tdc_word = thermometer(26);
        @(posedge ref_clk) #1 tdc_word = thermometer(16);
        @(negedge ref_clk) #1;
        check("integrator after an early step", integrator_codes(), 500.0 - 40.0 * INT_QUARTER, 1e-4);
        check("code after an early step", $itor(fine_code), $floor(500.0 - 40.0 * (INT_QUARTER + PROP_QUARTER) + 0.5), 0.0);
        @(negedge ref_clk) #1;
        check("code one cycle later", $itor(fine_code), $floor(500.0 - 40.0 * INT_QUARTER + 0.5), 0.0);

        // Apply one cycle of a 6-step late error
        start = integrator_codes();
        @(posedge ref_clk) #1 tdc_word = thermometer(10);
        @(posedge ref_clk) #1 tdc_word = thermometer(16);
        @(negedge ref_clk) #1;
        check("integrator after a late step", integrator_codes(), start + 24.0 * INT_QUARTER, 1e-4);

        // Register the code on the falling edge after the capture, 1.5 cycles after the sample
        start = integrator_codes();
        @(posedge ref_clk) #1 tdc_word = thermometer(20);
        @(negedge ref_clk) #1;
        check("integrator holds at the capturing edge", integrator_codes(), start, 0.0);
        @(posedge ref_clk) #1 tdc_word = thermometer(16);
        #6 check("integrator holds until the next falling edge", integrator_codes(), start, 0.0);
        @(negedge ref_clk) #1;
        check("integrator steps on the next falling edge", integrator_codes(), start - 16.0 * INT_QUARTER, 1e-4);
        @(posedge ref_clk) #1 tdc_word = thermometer(12);
        @(posedge ref_clk) #1 tdc_word = thermometer(16);
        @(negedge ref_clk) #1;
        check("integrator back after an opposite step", integrator_codes(), start, 1e-4);

        // Double the step ratio at zero error, then check that nothing stepped and the gain doubled
        start = integrator_codes();
        step_ratio = 16'd5242;
        repeat (8) @(posedge ref_clk);
        #1 check("integrator across a normalisation swap", integrator_codes(), start, 0.0);
        check("doubled integral scale", $itor(dut.loop_filter.int_scale) / 1048576.0, 2.0 * INT_QUARTER, 4e-5);
        tdc_word = thermometer(20);
        @(posedge ref_clk) #1;
        tdc_word = thermometer(16);
        @(posedge ref_clk) #1;
        check("integrator step with doubled ratio", integrator_codes(), start - 16.0 * 2.0 * INT_QUARTER, 2e-4);
        step_ratio = 16'd2621;
        repeat (8) @(posedge ref_clk);

        // Shape the fraction and compare the mean code with the integrator
        #1 sigma_delta = 1'b1;
        start = integrator_codes();
        sum = 0.0;
        repeat (200) begin
            @(posedge ref_clk) #1;
            sum += $itor(fine_code);
        end
        check("mean shaped code", sum / 200.0, start, 0.01);
        sigma_delta = 1'b0;

        // Saturate late with divided edges missing: full scale, slow
        tdc_word = thermometer(32);
        div_period = 0.0;
        repeat (4) @(posedge ref_clk);
        @(negedge ref_clk) #1;
        check("slow slip overrides a saturated word", $itor(error_quarter), -64.0, 0.0);

        // Saturate at zero with two edges a cycle: full scale, fast
        tdc_word = thermometer(0);
        div_period = PERIOD / 2.0;
        repeat (5) @(posedge ref_clk);
        @(negedge ref_clk) #1;
        check("fast slip overrides a saturated word", $itor(error_quarter), 64.0, 0.0);

        // Keep an unsaturated word during a slip
        tdc_word = thermometer(12);
        @(negedge ref_clk) #1;
        check("unsaturated word stands during a slip", $itor(error_quarter), -16.0, 0.0);

        // Keep a saturated word with one edge a cycle
        tdc_word = thermometer(0);
        div_period = PERIOD;
        repeat (5) @(posedge ref_clk);
        @(negedge ref_clk) #1;
        check("saturated word stands in lock", $itor(error_quarter), -64.0, 0.0);

        // Drive the code to the top and hold it there
        tdc_word = thermometer(0);
        repeat (1400) @(posedge ref_clk);
        #1 check("code saturates at the top", $itor(fine_code), 1023.0, 0.0);
        tdc_word = thermometer(32);
        repeat (1400) @(posedge ref_clk);
        #1 check("code saturates at the bottom", $itor(fine_code), 0.0, 0.0);

        // Change dither on falling edges only and subtract the value in force
        preset = 1'b1;
        @(posedge ref_clk) #1 preset = 1'b0;
        tdc_word = thermometer(16);
        dither_enable = 1'b1;
        seen_dither_change_high = 0;
        repeat (40) begin
            @(posedge ref_clk);
            probe_dither = dither;
            #7 if (dither !== probe_dither) seen_dither_change_high++;
            @(negedge ref_clk) #1;
            checks++;
            if (error_quarter !== -8'(probe_dither)) begin
                failures++;
                $display("FAIL dither %0d gave %0d", probe_dither, error_quarter);
            end
        end
        check("dither changes while the reference is high", $itor(seen_dither_change_high), 0.0, 0.0);

        $display("checks %0d failures %0d", checks, failures);
        $finish;
    end

endmodule
