// Characterizer controller testbench
`timescale 1ns / 1ps

module characterizer_control_tb;

    localparam int FRAMES_LOG2 = 10;
    localparam int FRAMES = 1 << FRAMES_LOG2;

    logic        ref_clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        start = 1'b0;
    logic        chr_bit = 1'b0;
    logic        tap, cal_omit, int_reset;
    logic [15:0] reading_step;
    logic        good_reading, out_of_range, calibration_failed;

    // Delta-sigma model: delays as shares of the reference period, pump excess c a frame
    real delay_tap0 = 0.07;
    real stage = 40.0e-12 / 16.0e-9;
    real offset = -0.0124;
    real charge = 0.0;
    real delay;
    int  falling = 0;
    logic running = 1'b0;
    logic omit_next = 1'b0;
    logic omit_frame = 1'b0;
    int  ones_model = 0;
    int  omitted_model = 0;
    int  requests = 0;
    int  misplaced = 0;
    int  readings = 0;
    int  verdicts = 0;
    int  reading_ones [4];
    int  reading_omitted [4];
    int  reading_requests [4];

    characterizer_control #(.FRAMES_LOG2(FRAMES_LOG2)) dut (.*);

    always #8 ref_clk = ~ref_clk;

    // Follow the characterizer's frame timing, counting falling edges from the one that takes int_reset low
    always @(negedge ref_clk) begin
        if (int_reset) begin
            running   <= 1'b0;
            falling   <= 0;
            chr_bit   <= 1'b0;
            charge    <= 0.0;
            omit_next <= 1'b0;
        end else begin
            if (!running) begin
                running <= 1'b1;
                falling <= 1;
                ones_model    = 0;
                omitted_model = 0;
                requests      = 0;
            end else begin
                falling <= falling + 1;
                if (falling % 4 == 0) begin
                    // Charge of frame falling/4 - 1, then the comparator decision
                    delay = tap ? delay_tap0 + 32.0 * stage : delay_tap0;
                    omit_frame = omit_next && !chr_bit;
                    if (omit_frame)
                        omitted_model++;
                    if (chr_bit)
                        charge = charge - (1.0 - delay) + offset;
                    else if (omit_frame)
                        charge = charge + 1.0 + offset;
                    else
                        charge = charge + delay + offset;
                    chr_bit <= charge > 0.0;
                    if (falling / 4 <= FRAMES)
                        ones_model += (charge > 0.0);
                    omit_next <= cal_omit;
                    if (cal_omit)
                        requests++;
                end else if (cal_omit !== omit_next && falling % 4 != 1) begin
                    misplaced++;
                end
            end
        end
    end

    // Record each reading when int_reset rises again
    always @(posedge int_reset) if (running) begin
        reading_ones[readings % 4]     = ones_model;
        reading_omitted[readings % 4]  = omitted_model;
        reading_requests[readings % 4] = requests;
        $display("reading %0d tap %0d ones %0d omitted %0d model_ones %0d model_omitted %0d requests %0d",
                 readings % 4, tap, dut.ones, dut.omitted, ones_model, omitted_model, requests);
        readings++;
    end

    always @(posedge ref_clk)
        if (good_reading || out_of_range || calibration_failed) begin
            $display("verdict good %0d out_of_range %0d calibration_failed %0d step %0d",
                     good_reading, out_of_range, calibration_failed, reading_step);
            $display("counts %0d %0d %0d %0d %0d %0d frames %0d", dut.ones_low, dut.omitted_low, dut.ones_high,
                     dut.omitted_high, dut.ones_tap0, dut.ones_tap32, FRAMES);
            verdicts++;
        end

    initial begin
        void'($value$plusargs("offset=%f", offset));
        void'($value$plusargs("stage=%f", stage));
        void'($value$plusargs("tap0=%f", delay_tap0));
        $display("model tap0 %0.4f stage %0.6f offset %0.4f", delay_tap0, stage, offset);
        repeat (2) @(posedge ref_clk);
        #1 rst_n = 1'b1;
        repeat (5) @(posedge ref_clk);
        checks_before_start();
        #1 start = 1'b1;
        wait (verdicts == 2);
        @(posedge ref_clk);
        $display("misplaced requests %0d", misplaced);
        $finish;
    end

    task automatic checks_before_start();
        if (int_reset !== 1'b1 || cal_omit !== 1'b0 || tap !== 1'b0)
            $display("FAIL outputs before the start");
    endtask

endmodule
