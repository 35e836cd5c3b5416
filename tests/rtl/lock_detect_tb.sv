// Lock detector testbench
`timescale 1ns / 1ps

module lock_detect_tb;

    logic              ref_clk = 1'b0;
    logic              rst_n = 1'b1;
    logic              active = 1'b0;
    logic [5:0]        lock_units = 6'd4;
    logic signed [7:0] error_quarter = '0;
    logic              one_edge = 1'b1;
    logic              word_saturated = 1'b0;
    logic [9:0]        fine_code = 10'd500;
    logic              locked, lost, saturated;

    int checks = 0;
    int failures = 0;
    int lost_pulses = 0;
    int saturated_pulses = 0;

    lock_detect dut (.*);

    always #8 ref_clk = ~ref_clk;

    always @(negedge ref_clk) begin
        #0.1;
        lost_pulses += lost;
        saturated_pulses += saturated;
    end

    task automatic check(input string name, input bit pass, input string detail);
        checks++;
        if (!pass) begin
            failures++;
            $display("FAIL %s: %s", name, detail);
        end else begin
            $display("ok   %s: %s", name, detail);
        end
    endtask

    // Present one sample after a rising edge, so that the next falling edge judges it
    task automatic sample(input int error, input bit edge_count_one, input int code, input bit full_scale = 1'b0);
        @(posedge ref_clk) #1;
        error_quarter = 8'(error);
        one_edge = edge_count_one;
        fine_code = 10'(code);
        word_saturated = full_scale;
    endtask

    // Hold the detector inactive over exactly one falling edge
    task automatic deactivate();
        active = 1'b0;
        @(negedge ref_clk) #1 active = 1'b1;
    endtask

    task automatic settle_lock();
        deactivate();
        repeat (32) sample(0, 1, 500);
        @(negedge ref_clk) #1;
    endtask

    int cycles;

    initial begin
        #0.5 rst_n = 1'b0;
        #20 rst_n = 1'b1;

        // Lock after exactly 32 samples within two steps with one edge each
        active = 1'b1;
        cycles = 0;
        while (!locked && cycles < 100) begin
            sample((cycles % 2) ? 8 : -8, 1, 500);
            @(negedge ref_clk) #1;
            cycles++;
        end
        check("lock after 32 samples at the window's edge", locked && cycles == 32, $sformatf("%0d samples", cycles));

        // A sample of 9 quarter steps or without one edge restarts the count
        deactivate();
        repeat (31) sample(0, 1, 500);
        sample(9, 1, 500);
        repeat (31) sample(0, 1, 500);
        @(negedge ref_clk) #1;
        check("a sample out of the window restarts the count", !locked, $sformatf("locked %b", locked));
        sample(0, 1, 500);
        @(negedge ref_clk) #1;
        check("lock after 32 more samples", locked, $sformatf("locked %b", locked));

        // Keep lock through errors beyond the window of two steps in every cycle
        settle_lock();
        lost_pulses = 0;
        repeat (32) begin
            sample(40, 1, 500);
            sample(-40, 1, 500);
        end
        @(negedge ref_clk) #1;
        check("lock holds with every sample outside two steps", locked && lost_pulses == 0, $sformatf("locked %b lost %0d", locked, lost_pulses));

        // Keep lock through 3 saturated words in 16 cycles and lose it on the fourth
        settle_lock();
        lost_pulses = 0;
        saturated_pulses = 0;
        repeat (3) begin
            sample(61, 1, 500, 1'b1);
            repeat (3) sample(0, 1, 500);
        end
        @(negedge ref_clk) #1;
        check("lock holds with 3 saturated words in 16", locked && lost_pulses == 0, $sformatf("locked %b lost %0d", locked, lost_pulses));
        sample(-64, 1, 500, 1'b1);
        @(negedge ref_clk) #1;
        check("lock lost on the fourth saturated word", !locked && lost_pulses == 1, $sformatf("locked %b lost %0d", locked, lost_pulses));
        check("a loss inside the fine range asks for no new search", saturated_pulses == 0, $sformatf("%0d pulses", saturated_pulses));

        // Keep lock with saturated words spread wider than 16 cycles
        settle_lock();
        lost_pulses = 0;
        repeat (8) begin
            sample(64, 1, 500, 1'b1);
            repeat (5) sample(0, 1, 500);
        end
        @(negedge ref_clk) #1;
        check("lock holds with one saturated word in 6", locked && lost_pulses == 0, $sformatf("locked %b lost %0d", locked, lost_pulses));

        // Lose lock on one slip
        settle_lock();
        lost_pulses = 0;
        sample(0, 0, 500);
        @(negedge ref_clk) #1;
        check("lock lost on a slip", !locked && lost_pulses == 1, $sformatf("locked %b lost %0d", locked, lost_pulses));

        // Lose lock on a fine code at either end, and ask for a new search
        settle_lock();
        lost_pulses = 0;
        saturated_pulses = 0;
        sample(0, 1, 1023);
        @(negedge ref_clk) #1;
        check("lock lost at code 1023", !locked && lost_pulses == 1, $sformatf("locked %b lost %0d", locked, lost_pulses));
        check("a code at the end asks for a new search", saturated_pulses == 1, $sformatf("%0d pulses", saturated_pulses));
        settle_lock();
        lost_pulses = 0;
        sample(0, 1, 0);
        @(negedge ref_clk) #1;
        check("lock lost at code 0", !locked && lost_pulses == 1, $sformatf("locked %b lost %0d", locked, lost_pulses));

        // Flag a code held at an end for 4 cycles while tracking, not for 3
        deactivate();
        saturated_pulses = 0;
        repeat (3) sample(40, 1, 1023);
        sample(40, 1, 600);
        @(negedge ref_clk) #1;
        check("3 cycles at the end are not saturation", saturated_pulses == 0, $sformatf("%0d pulses", saturated_pulses));
        repeat (4) sample(-40, 1, 0);
        @(negedge ref_clk) #1;
        check("4 cycles at the end are saturation", saturated_pulses == 1, $sformatf("%0d pulses", saturated_pulses));

        // Clear everything while inactive
        active = 1'b0;
        sample(0, 1, 500);
        @(negedge ref_clk) #1;
        check("inactive clears lock", !locked, $sformatf("locked %b", locked));

        $display("checks %0d failures %0d", checks, failures);
        $finish;
    end

endmodule
