// Top-level logic testbench
`timescale 1ns / 1ps

module logic_top_tb;

    localparam real PERIOD = 16.0;
    localparam real TOP_FREQUENCY = 2.1;
    localparam real BAND_SLOPE = 0.047;
    localparam real FINE_SPAN = 0.25;

    logic        ref_clk = 1'b0;
    logic        rst_n = 1'b1;
    logic        presetn = 1'b1;
    logic        div_clk = 1'b0;
    logic [31:0] tdc_word = 32'h0000_FFFF;
    logic        chr_bit = 1'b0;
    logic        psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
    logic [7:0]  paddr = '0;
    logic [31:0] pwdata = '0;
    logic [31:0] prdata;
    logic        pready, pslverr;
    logic [4:0]  band;
    logic [9:0]  fine_code;
    logic [4:0]  divide_ratio;
    logic [1:0]  dither;
    logic        tap, cal_omit, int_reset, locked, fallback;

    // Manual instance as a transistor deck would start it: enable, tracking and manual, no dither or shaping
    logic [31:0] tdc_manual = 32'h000F_FFFF;
    logic [4:0]  band_manual;
    logic [9:0]  code_manual;
    logic [4:0]  ratio_manual;
    logic [1:0]  dither_manual;

    int checks = 0;
    int failures = 0;
    logic [31:0] read_value;
    logic        read_error;
    logic        saw_search_ratio;
    real half_period = 4.0;
    real frequency;
    int  code_at [0:7];

    hunker_tick_logic dut (.*);

    hunker_tick_logic #(
        .CTRL_RESET          (32'h0000_0013),
        .MANUAL_BAND_RESET   (7),
        .MANUAL_PRESET_RESET (600),
        .MANUAL_STEP_RESET   (2621),
        .MANUAL_GAIN_RESET   (13653)
    ) manual (
        .ref_clk      (ref_clk),
        .rst_n        (rst_n),
        .presetn      (presetn),
        .div_clk      (div_clk),
        .tdc_word     (tdc_manual),
        .chr_bit      (1'b0),
        .psel         (1'b0),
        .penable      (1'b0),
        .pwrite       (1'b0),
        .paddr        (8'h00),
        .pwdata       (32'h0),
        .prdata       (),
        .pready       (),
        .pslverr      (),
        .band         (band_manual),
        .fine_code    (code_manual),
        .divide_ratio (ratio_manual),
        .dither       (dither_manual),
        .tap          (),
        .cal_omit     (),
        .int_reset    (),
        .locked       (),
        .fallback     ()
    );

    always #(PERIOD / 2) ref_clk = ~ref_clk;

    // DCO model in GHz: a higher band is slower, a higher code faster
    function automatic real dco(input int band_in, input int code_in);
        return TOP_FREQUENCY / (1.0 + BAND_SLOPE * band_in) * (1.0 + FINE_SPAN * (code_in - 512) / 1024.0);
    endfunction

    // Wait one reference period while the codes are still unknown at time zero
    always begin
        if ((^{band, fine_code, divide_ratio}) === 1'bx) begin
            #(PERIOD);
        end else begin
            frequency = dco(band, fine_code);
            half_period = divide_ratio / frequency / 2.0;
            #(half_period) div_clk = ~div_clk;
        end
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

    // APB3 transfers: setup phase, then access phases until pready
    task automatic apb_write(input logic [7:0] address, input logic [31:0] data, output logic error);
        @(posedge ref_clk) #1;
        psel = 1'b1; pwrite = 1'b1; paddr = address; pwdata = data; penable = 1'b0;
        @(posedge ref_clk) #1 penable = 1'b1;
        while (pready !== 1'b1) @(posedge ref_clk) #1;
        #1 error = pslverr;
        @(posedge ref_clk) #1;
        psel = 1'b0; penable = 1'b0; pwrite = 1'b0;
    endtask

    task automatic apb_read(input logic [7:0] address, output logic [31:0] data, output logic error);
        @(posedge ref_clk) #1;
        psel = 1'b1; pwrite = 1'b0; paddr = address; penable = 1'b0;
        @(posedge ref_clk) #1 penable = 1'b1;
        while (pready !== 1'b1) @(posedge ref_clk) #1;
        #1 begin data = prdata; error = pslverr; end
        @(posedge ref_clk) #1;
        psel = 1'b0; penable = 1'b0;
    endtask

    task automatic expect_refused(input string name, input logic [7:0] address, input logic [31:0] data);
        logic [31:0] old_value, new_value;
        logic error;
        apb_read(address, old_value, error);
        apb_write(address, data, error);
        apb_read(address, new_value, read_error);
        check({name, " refused with pslverr"}, error === 1'b1, $sformatf("pslverr %b", error));
        check({name, " leaves the register"}, new_value === old_value, $sformatf("%h then %h", old_value, new_value));
        apb_read(8'h1C, read_value, read_error);
        check({name, " sets write_refused"}, read_value[5] === 1'b1, $sformatf("STATUS %h", read_value));
        apb_write(8'h1C, 32'h20, error);
        apb_read(8'h1C, read_value, read_error);
        check({name, " clears write_refused on a 1"}, read_value[5] === 1'b0, $sformatf("STATUS %h", read_value));
    endtask

    task automatic expect_accepted(input string name, input logic [7:0] address, input logic [31:0] data, input logic [31:0] mask);
        logic error;
        apb_write(address, data, error);
        apb_read(address, read_value, read_error);
        check({name, " accepted"}, error === 1'b0 && (read_value & mask) === (data & mask),
              $sformatf("pslverr %b, read %h", error, read_value));
    endtask

    // Watch the manual instance's code on every falling edge after the release
    initial begin
        @(posedge rst_n);
        for (int k = 0; k < 8; k++) begin
            @(negedge ref_clk) #1 code_at[k] = code_manual;
        end
    end

    initial begin
        logic error;
        int state;

        // Pulse both resets before the first rising edge as the transistor deck does
        #0.001 {rst_n, presetn} = 2'b00;
        #0.5 {rst_n, presetn} = 2'b11;

        // Manual start: preset code and band from the first edge, first filtered sample from the TDC sample of rising edge 2
        check("manual code in reset", code_manual === 10'd600, $sformatf("%0d", code_manual));
        check("manual band in reset", band_manual === 5'd7, $sformatf("%0d", band_manual));
        check("manual ratio in reset", ratio_manual === 5'd16, $sformatf("%0d", ratio_manual));
        check("automatic code in reset", fine_code === 10'd512 && divide_ratio === 5'd16, $sformatf("%0d", fine_code));
        repeat (6) @(posedge ref_clk);
        #1;
        check("manual code held to falling edge 2.5", code_at[0] === 10'd600 && code_at[1] === 10'd600,
              $sformatf("%0d %0d", code_at[0], code_at[1]));
        check("manual code moves on falling edge 3.5", code_at[2] === 10'd595,
              $sformatf("%0d (expected 595 for +16 quarter steps)", code_at[2]));
        check("manual state is TRACK", manual.state === 3'd5, $sformatf("%0d", manual.state));

        // Refuse writes outside the legal ranges
        expect_refused("RATIO 13", 8'h04, 32'd13);
        expect_refused("RATIO 19", 8'h04, 32'd19);
        expect_refused("NORM_TYP 982", 8'h08, 32'd982);
        expect_refused("NORM_TYP 5899", 8'h08, 32'd5899);
        expect_refused("GAINS with zero proportional gain", 8'h0C, 32'h0100_0000);
        expect_refused("WINDOWS with a band window of 25 units", 8'h10, 32'h0461_0644);
        expect_refused("MANUAL_NORM with zero gain", 8'h18, 32'h0000_0A3D);
        expect_refused("READOUT", 8'h20, 32'h0);
        expect_refused("unknown address", 8'h40, 32'h0);
        apb_read(8'h40, read_value, error);
        check("unknown address read gives pslverr", error === 1'b1 && read_value === 32'h0, $sformatf("%b %h", error, read_value));
        expect_accepted("NORM_TYP 983", 8'h08, 32'd983, 32'hFFFF);
        expect_accepted("NORM_TYP 5898", 8'h08, 32'd5898, 32'hFFFF);
        expect_accepted("NORM_TYP 2621", 8'h08, 32'd2621, 32'hFFFF);
        expect_accepted("GAINS", 8'h0C, 32'h020C_228F, 32'hFFFF_FFFF);
        apb_read(8'h1C, read_value, error);
        check("STATUS after the refusals", read_value[5] === 1'b0 && read_value[1] === 1'b1,
              $sformatf("%h (provisional set, write_refused clear)", read_value));

        // Search the band at ratio 8 with the code at mid-scale
        saw_search_ratio = 1'b0;
        fork
            begin
                wait (dut.state == 3'd2);
                @(negedge ref_clk);
                saw_search_ratio = (divide_ratio == 5'd8) && (fine_code == 10'd512);
            end
        join_none
        wait (dut.state == 3'd4);
        @(negedge ref_clk) #1;
        check("ratio 8 and mid code during the search", saw_search_ratio, "");
        check("band nearest 1.0 GHz", band === 5'd23, $sformatf("%0d (%0.4f GHz at mid code)", band, dco(band, 512)));
        check("gain inverse within 1% of the model",
              dut.gain_inverse > 0.99 * 64.0 * 0.0625 / (dco(23, 512) * FINE_SPAN / 1024.0)
              && dut.gain_inverse < 1.01 * 64.0 * 0.0625 / (dco(23, 512) * FINE_SPAN / 1024.0),
              $sformatf("%0d, model %0.1f", dut.gain_inverse, 64.0 * 0.0625 / (dco(23, 512) * FINE_SPAN / 1024.0)));
        check("preset code within 0.1% of 1.0 GHz",
              dco(23, fine_code) > 0.999 && dco(23, fine_code) < 1.001,
              $sformatf("%0d gives %0.5f GHz", fine_code, dco(23, fine_code)));
        check("ratio N after the gain reading", divide_ratio === 5'd16, $sformatf("%0d", divide_ratio));
        wait (dut.state == 3'd5);
        check("loop closed after the preset", 1'b1, $sformatf("state %0d", dut.state));

        // A refused ratio leaves the loop alone, an accepted one restarts the band search
        repeat (10) @(posedge ref_clk);
        apb_write(8'h04, 32'd19, error);
        repeat (2) @(posedge ref_clk);
        check("refused ratio keeps tracking", dut.state === 3'd5, $sformatf("state %0d", dut.state));
        apb_write(8'h04, 32'd15, error);
        @(posedge ref_clk) #1 state = dut.state;
        check("accepted ratio restarts the search", error === 1'b0 && state === 2 && divide_ratio === 5'd8,
              $sformatf("pslverr %b state %0d ratio %0d", error, state, divide_ratio));
        wait (dut.state == 3'd4);
        @(negedge ref_clk) #1;
        check("new ratio after the restart", divide_ratio === 5'd15, $sformatf("%0d, band %0d", divide_ratio, band));
        apb_write(8'h04, 32'd16, error);
        wait (dut.state == 3'd3);
        apb_write(8'h04, 32'd16, error);
        @(posedge ref_clk) #1 check("ratio write during the gain reading restarts", dut.state === 3'd2, $sformatf("state %0d", dut.state));

        // Force the fallback
        apb_write(8'h00, 32'h2F, error);
        repeat (3) @(posedge ref_clk);
        apb_read(8'h1C, read_value, error);
        check("forced fallback", fallback === 1'b1 && read_value[2] === 1'b1, $sformatf("STATUS %h", read_value));
        apb_read(8'h24, read_value, error);
        check("fallback uses NORM_TYP", read_value[15:0] === 16'd2621, $sformatf("READOUT_NORM %h", read_value));

        // Hold the sequencer in RESET with enable clear
        apb_write(8'h00, 32'h0E, error);
        repeat (2) @(posedge ref_clk);
        check("enable clear holds RESET", dut.state === 3'd0 && divide_ratio === 5'd16, $sformatf("state %0d", dut.state));

        $display("checks %0d failures %0d", checks, failures);
        $finish;
    end

    initial begin
        #2ms;
        $display("FAIL time-out");
        $display("checks %0d failures %0d", checks, failures + 1);
        $finish;
    end

endmodule
