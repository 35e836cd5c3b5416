// Loop deck wrapper with one error pulse
`timescale 1ns / 1fs

module loop_cosim_tb;

    parameter int PULSE_EDGE = 5;
    parameter int PULSE_ONES = 26;
    parameter int EDGES = 16;

    localparam real PERIOD = 16.0;
    localparam real FIRST_EDGE = 10.0;

    logic ref_clk = 1'b0;
    logic div_clk = 1'b0;
    logic [31:0] tdc_word = 32'h0000_FFFF;
    logic [4:0] band, divide_ratio;
    logic [9:0] fine_code;
    logic [1:0] dither;
    logic tap, cal_omit, int_reset, locked;
    int edge_count = 0;

    loop_cosim #(
        .BAND         (9),
        .PRESET_CODE  (566),
        .STEP_RATIO   (3527),
        .GAIN_INVERSE (12114),
        .RATIO        (16)
    ) dut (
        .ref_clk      (ref_clk),
        .div_clk      (div_clk),
        .tdc_word     (tdc_word),
        .chr_bit      (1'b0),
        .band         (band),
        .fine_code    (fine_code),
        .divide_ratio (divide_ratio),
        .dither       (dither),
        .tap          (tap),
        .cal_omit     (cal_omit),
        .int_reset    (int_reset),
        .locked       (locked)
    );

    // Drive both clocks at 62.5 MHz, the divided edge 300 ps ahead
    initial begin
        #(FIRST_EDGE - 0.3);
        forever begin
            div_clk = 1'b1;
            #(PERIOD / 2) div_clk = 1'b0;
            #(PERIOD / 2);
        end
    end

    initial begin
        #FIRST_EDGE;
        repeat (EDGES) begin
            ref_clk = 1'b1;
            #(PERIOD / 2) ref_clk = 1'b0;
            #(PERIOD / 2);
        end
        $finish;
    end

    // Give the word of one edge PULSE_ONES ones, and 16 at every other edge
    always @(posedge ref_clk) begin
        #1.0;
        tdc_word = (edge_count == PULSE_EDGE) ? 32'((64'd1 << PULSE_ONES) - 1) : 32'h0000_FFFF;
        edge_count = edge_count + 1;
    end

    // Report the outputs just after the reset pulse and a quarter period after each edge
    initial begin
        #1.0 $display("edge -1 band %0d ratio %0d fine %0d", band, divide_ratio, fine_code);
        $display("start dither %0d tap %0d cal_omit %0d int_reset %0d", dither, tap, cal_omit, int_reset);
    end

    always @(posedge ref_clk) begin
        #(PERIOD / 4);
        $display("edge %0d band %0d ratio %0d fine %0d", edge_count - 1, band, divide_ratio, fine_code);
    end

endmodule
