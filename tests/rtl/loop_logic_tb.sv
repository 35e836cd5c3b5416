// Loop logic testbench
`timescale 1ns / 1ps

module loop_logic_tb;

    localparam real PERIOD = 16.0;
    localparam real CODES_PER_STEP = 2621.0 / 1048576.0 * 16.0 * 13653.0 / 64.0;
    localparam real PROP_QUARTER = CODES_PER_STEP * 8847.0 / 65536.0 / 4.0;
    localparam real INT_QUARTER = CODES_PER_STEP * 524.0 / 65536.0 / 4.0;
    localparam real CODE_TOP = 1024.0 - 1.0 / 1048576.0;

    logic ref_clk = 1'b0;
    logic div_clk = 1'b0;
    real  div_period = 0.0;

    int checks = 0;
    int failures = 0;

    // Decode probe
    logic [31:0] probe_word;
    logic [1:0]  probe_dither;
    logic signed [7:0] probe_error;
    logic        probe_saturated;

    tdc_decode decode (
        .tdc_word      (probe_word),
        .dither        (probe_dither),
        .error_quarter (probe_error),
        .saturated     (probe_saturated)
    );

    // Dither source alone
    logic       source_rst_n = 1'b0;
    logic       source_enable = 1'b0;
    logic [1:0] source_dither;

    dither_source source (
        .ref_clk (ref_clk),
        .rst_n   (source_rst_n),
        .enable  (source_enable),
        .dither  (source_dither)
    );

    // Loop filter alone, with its pipeline leaving reset empty
    logic        filter_rst_n = 1'b0;
    logic        filter_preset = 1'b1;
    logic        sigma_delta = 1'b0;
    logic [15:0] step_ratio = 16'd2621;
    logic signed [7:0] filter_error = 8'sd0;
    logic [9:0]  filter_code;
    logic [23:0] prop_scale, int_scale;
    logic        normalised;

    loop_filter filter (
        .ref_clk       (ref_clk),
        .rst_n         (filter_rst_n),
        .enable        (1'b1),
        .preset        (filter_preset),
        .preset_code   (10'd500),
        .sigma_delta   (sigma_delta),
        .step_ratio    (step_ratio),
        .ratio         (5'd16),
        .gain_inverse  (16'd13653),
        .prop_gain     (16'd8847),
        .int_gain      (16'd524),
        .error_quarter (filter_error),
        .fine_code     (filter_code),
        .prop_scale    (prop_scale),
        .int_scale     (int_scale),
        .normalised    (normalised)
    );

    // Product top in manual mode, dither and shaping off until CTRL is written
    logic        top_rst_n = 1'b0;
    logic [31:0] tdc_word = 32'h0000_FFFF;
    logic        psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
    logic [7:0]  paddr = 8'h00;
    logic [31:0] pwdata = 32'h0;
    logic [31:0] prdata;
    logic        pready, pslverr;
    logic [4:0]  band, divide_ratio;
    logic [9:0]  fine_code;
    logic [1:0]  dither;
    logic        tap, cal_omit, int_reset, locked, fallback;

    hunker_tick_logic #(.CTRL_RESET(32'h0000_0011)) top (
        .ref_clk      (ref_clk),
        .rst_n        (top_rst_n),
        .presetn      (top_rst_n),
        .div_clk      (div_clk),
        .tdc_word     (tdc_word),
        .chr_bit      (1'b0),
        .psel         (psel),
        .penable      (penable),
        .pwrite       (pwrite),
        .paddr        (paddr),
        .pwdata       (pwdata),
        .prdata       (prdata),
        .pready       (pready),
        .pslverr      (pslverr),
        .band         (band),
        .fine_code    (fine_code),
        .divide_ratio (divide_ratio),
        .dither       (dither),
        .tap          (tap),
        .cal_omit     (cal_omit),
        .int_reset    (int_reset),
        .locked       (locked),
        .fallback     (fallback)
    );

    always #(PERIOD / 2) ref_clk = ~ref_clk;

    always begin
        if (div_period > 0.0)
            #(div_period / 2) div_clk = ~div_clk;
        else
            #1 div_clk = div_clk;
    end

    function automatic logic [31:0] thermometer(input int ones);
        return (ones >= 32) ? 32'hFFFF_FFFF : ((32'd1 << ones) - 32'd1);
    endfunction

    function automatic real filter_integrator();
        return $itor(filter.integrator) / 1048576.0;
    endfunction

    function automatic real top_integrator();
        return $itor(top.loop_filter.integrator) / 1048576.0;
    endfunction

    function automatic real rounded(input real value);
        return $floor(value + 0.5);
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

    // Drive one error after a falling edge and return after the falling edge that registers it
    task automatic pulse(input int error);
        @(negedge ref_clk) #1 filter_error = 8'(error);
        @(negedge ref_clk) #1 filter_error = 8'sd0;
    endtask

    task automatic apb_write(input logic [7:0] address, input logic [31:0] data);
        @(posedge ref_clk) #1;
        psel = 1'b1;
        pwrite = 1'b1;
        paddr = address;
        pwdata = data;
        @(posedge ref_clk) #1 penable = 1'b1;
        #1 check("write accepted", $itor(pslverr), 0.0, 0.0);
        @(posedge ref_clk) #1;
        psel = 1'b0;
        penable = 1'b0;
        pwrite = 1'b0;
    endtask

    real start, sum, scale_before;
    int  changes, lowest, highest, period;
    int  counts[4];
    logic [14:0] first_state;
    logic [1:0]  held_dither;
    logic [3:0]  seen;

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

        // Release the resets, then preset the filter while its scales settle
        repeat (3) @(posedge ref_clk);
        #1;
        filter_rst_n = 1'b1;
        source_rst_n = 1'b1;
        top_rst_n = 1'b1;
        tdc_word = thermometer(16);
        div_period = PERIOD;
        repeat (10) @(posedge ref_clk);
        $display("loop filter");
        check("proportional scale", $itor(prop_scale) / 1048576.0, PROP_QUARTER, 2e-6);
        check("integral scale", $itor(int_scale) / 1048576.0, INT_QUARTER, 2e-6);
        #1 filter_preset = 1'b0;

        // Hold at zero error
        repeat (4) @(posedge ref_clk);
        #1;
        check("integrator at zero error", filter_integrator(), 500.0, 0.0);
        check("code at zero error", $itor(filter_code), 500.0, 0.0);

        // Apply one 10-step early error
        pulse(40);
        check("integrator after an early error", filter_integrator(), 500.0 - 40.0 * INT_QUARTER, 1e-4);
        check("code after an early error", $itor(filter_code), rounded(500.0 - 40.0 * (INT_QUARTER + PROP_QUARTER)), 0.0);
        @(negedge ref_clk) #1;
        check("code one cycle after an early error", $itor(filter_code), rounded(500.0 - 40.0 * INT_QUARTER), 0.0);

        // Apply one 6-step late error
        start = filter_integrator();
        pulse(-24);
        check("integrator after a late error", filter_integrator(), start + 24.0 * INT_QUARTER, 1e-4);
        check("code after a late error", $itor(filter_code), rounded(start + 24.0 * (INT_QUARTER + PROP_QUARTER)), 0.0);
        @(negedge ref_clk) #1;
        check("code one cycle after a late error", $itor(filter_code), rounded(start + 24.0 * INT_QUARTER), 0.0);

        // Register an error on the falling edge only
        start = filter_integrator();
        @(negedge ref_clk) #1 filter_error = 8'sd16;
        @(posedge ref_clk) #1;
        check("integrator holds over the rising edge", filter_integrator(), start, 0.0);
        @(negedge ref_clk) #1 filter_error = 8'sd0;
        check("integrator steps on the falling edge", filter_integrator(), start - 16.0 * INT_QUARTER, 1e-4);
        pulse(-16);
        check("integrator back after an opposite error", filter_integrator(), start, 1e-4);

        // Double the step ratio on a rising edge at zero error
        start = filter_integrator();
        scale_before = $itor(int_scale);
        @(posedge ref_clk) #1 step_ratio = 16'd5242;
        repeat (6) @(negedge ref_clk);
        #1 check("integral scale holds for six falling edges", $itor(int_scale), scale_before, 0.0);
        @(negedge ref_clk) #1;
        check("doubled integral scale on the seventh", $itor(int_scale) / 1048576.0, 2.0 * INT_QUARTER, 4e-6);
        check("doubled proportional scale", $itor(prop_scale) / 1048576.0, 2.0 * PROP_QUARTER, 4e-6);
        check("integrator across a normalisation swap", filter_integrator(), start, 0.0);
        check("code across a normalisation swap", $itor(filter_code), rounded(start), 0.0);
        pulse(16);
        check("integrator step with doubled ratio", filter_integrator(), start - 16.0 * 2.0 * INT_QUARTER, 2e-4);
        check("code step with doubled ratio", $itor(filter_code), rounded(start - 16.0 * 2.0 * (INT_QUARTER + PROP_QUARTER)), 0.0);
        step_ratio = 16'd2621;
        repeat (8) @(posedge ref_clk);

        // Shape the fraction and compare the mean code with the integrator
        #1 sigma_delta = 1'b1;
        @(negedge ref_clk) #1;
        start = filter_integrator();
        $display("     integrator %0.6f before shaping", start);
        sum = 0.0;
        lowest = 1023;
        highest = 0;
        repeat (200) begin
            @(negedge ref_clk) #1;
            sum += $itor(filter_code);
            if (filter_code < lowest) lowest = filter_code;
            if (filter_code > highest) highest = filter_code;
        end
        check("mean shaped code", sum / 200.0, start, 0.01);
        check("shaped code spans two codes", $itor(highest - lowest), 1.0, 0.0);
        sigma_delta = 1'b0;

        // Drive the code to the top and hold it there
        filter_error = -8'sd64;
        repeat (1400) @(posedge ref_clk);
        #1 check("code saturates at the top", $itor(filter_code), 1023.0, 0.0);
        check("integrator clamps at the top", filter_integrator(), CODE_TOP, 0.0);
        filter_error = 8'sd64;
        repeat (1400) @(posedge ref_clk);
        #1 check("code saturates at the bottom", $itor(filter_code), 0.0, 0.0);
        check("integrator clamps at the bottom", filter_integrator(), 0.0, 0.0);
        filter_error = 8'sd0;
        pulse(-64);
        check("integrator leaves the bottom at once", filter_integrator(), 64.0 * INT_QUARTER, 1e-4);

        // Hold the top at zero error with one divided edge a cycle
        $display("top");
        repeat (20) @(posedge ref_clk);
        #1;
        check("top integrator at zero error", top_integrator(), 512.0, 0.0);
        check("top code at zero error", $itor(fine_code), 512.0, 0.0);
        check("dither stays at zero while disabled", $itor(dither), 0.0, 0.0);

        // Register the code on the falling edge after the capture, 1.5 cycles after the sample
        start = top_integrator();
        @(posedge ref_clk) #1 tdc_word = thermometer(20);
        @(negedge ref_clk) #1;
        check("top integrator holds at the capturing edge", top_integrator(), start, 0.0);
        @(posedge ref_clk) #1 tdc_word = thermometer(16);
        #6 check("top integrator holds until the next falling edge", top_integrator(), start, 0.0);
        check("top code holds until the next falling edge", $itor(fine_code), 512.0, 0.0);
        @(negedge ref_clk) #1;
        check("top integrator steps on the next falling edge", top_integrator(), start - 16.0 * INT_QUARTER, 1e-4);
        check("top code steps on the next falling edge", $itor(fine_code), rounded(start - 16.0 * (INT_QUARTER + PROP_QUARTER)), 0.0);
        @(posedge ref_clk) #1 tdc_word = thermometer(12);
        @(posedge ref_clk) #1 tdc_word = thermometer(16);
        @(negedge ref_clk) #1;
        check("top integrator back after an opposite error", top_integrator(), start, 1e-4);

        // Keep saturated words with one edge a cycle
        tdc_word = thermometer(0);
        @(negedge ref_clk) #1;
        check("empty word stands in lock", $itor(top.error_quarter), -64.0, 0.0);
        tdc_word = thermometer(32);
        @(negedge ref_clk) #1;
        check("full word stands in lock", $itor(top.error_quarter), 64.0, 0.0);

        // Saturate full with divided edges missing: full scale, slow
        div_period = 0.0;
        repeat (4) @(posedge ref_clk);
        @(negedge ref_clk) #1;
        check("slow slip overrides a full word", $itor(top.error_quarter), -64.0, 0.0);
        tdc_word = thermometer(20);
        @(negedge ref_clk) #1;
        check("unsaturated word stands during a slow slip", $itor(top.error_quarter), 16.0, 0.0);

        // Saturate empty with two edges a cycle: full scale, fast
        tdc_word = thermometer(0);
        div_period = PERIOD / 2.0;
        repeat (5) @(posedge ref_clk);
        @(negedge ref_clk) #1;
        check("fast slip overrides an empty word", $itor(top.error_quarter), 64.0, 0.0);
        tdc_word = thermometer(12);
        @(negedge ref_clk) #1;
        check("unsaturated word stands during a fast slip", $itor(top.error_quarter), -16.0, 0.0);

        // Return to one edge a cycle
        tdc_word = thermometer(0);
        div_period = PERIOD;
        repeat (5) @(posedge ref_clk);
        @(negedge ref_clk) #1;
        check("empty word stands again in lock", $itor(top.error_quarter), -64.0, 0.0);
        tdc_word = thermometer(16);

        // Step the dither source alone on falling edges only
        $display("dither source");
        source_enable = 1'b0;
        changes = 0;
        repeat (16) begin
            @(posedge ref_clk) #1;
            if (source_dither !== 2'd0) changes++;
            @(negedge ref_clk) #1;
            if (source_dither !== 2'd0) changes++;
        end
        check("disabled source holds zero", $itor(changes), 0.0, 0.0);
        source_enable = 1'b1;
        first_state = source.lfsr;
        counts = '{0, 0, 0, 0};
        changes = 0;
        period = 0;
        do begin
            @(posedge ref_clk);
            held_dither = source_dither;
            #7 if (source_dither !== held_dither) changes++;
            counts[source_dither]++;
            @(negedge ref_clk) #1;
            period++;
        end while (source.lfsr !== first_state && period < 40000);
        check("source changes while the reference is high", $itor(changes), 0.0, 0.0);
        check("source period", $itor(period), 32767.0, 0.0);
        check("source value 0 in a period", $itor(counts[0]), 8191.0, 0.0);
        check("source value 1 in a period", $itor(counts[1]), 8192.0, 0.0);
        check("source value 2 in a period", $itor(counts[2]), 8192.0, 0.0);
        check("source value 3 in a period", $itor(counts[3]), 8192.0, 0.0);

        // Enable the dither of the top and subtract the value in force at the sample
        $display("top dither");
        apb_write(8'h00, 32'h0000_0015);
        tdc_word = thermometer(16);
        changes = 0;
        seen = '0;
        repeat (64) begin
            @(posedge ref_clk);
            held_dither = dither;
            seen[held_dither] = 1'b1;
            #7 if (dither !== held_dither) changes++;
            @(negedge ref_clk) #1;
            checks++;
            if (top.error_quarter !== -8'(held_dither)) begin
                failures++;
                $display("FAIL dither %0d gave %0d", held_dither, top.error_quarter);
            end
        end
        check("dither changes while the reference is high", $itor(changes), 0.0, 0.0);
        check("every dither value reaches the decode", $itor(seen), 15.0, 0.0);

        $display("checks %0d failures %0d", checks, failures);
        $finish;
    end

endmodule
