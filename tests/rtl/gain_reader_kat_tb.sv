// Gain reader known-answer testbench
`timescale 1ns / 1ps

module gain_reader_kat_tb;

    localparam real PERIOD = 16.0;
    localparam int LENGTH = 2048;
    localparam int START_CYCLE = 10;

    logic ref_clk = 1'b0;
    logic rst_n = 1'b0;
    logic start = 1'b0, cancel = 1'b0;
    logic [4:0]  ratio;
    logic [5:0]  compare_units, gain_units;
    logic [9:0]  band_count;
    logic [15:0] nominal_gain;
    logic [9:0]  count = '0;
    logic [9:0]  code, preset_code, last_code;
    logic [15:0] gain_inverse;
    logic        done, failed;
    logic [9:0]  counts [LENGTH];

    int cycle = 0;
    int value;
    string counts_name;

    gain_reader #(.WIDTH(10)) reader (
        .ref_clk       (ref_clk),
        .rst_n         (rst_n),
        .start         (start),
        .cancel        (cancel),
        .ratio         (ratio),
        .compare_units (compare_units),
        .gain_units    (gain_units),
        .band_count    (band_count),
        .nominal_gain  (nominal_gain),
        .count         (count),
        .code          (code),
        .gain_inverse  (gain_inverse),
        .preset_code   (preset_code),
        .done          (done),
        .failed        (failed)
    );

    always #(PERIOD / 2) ref_clk = ~ref_clk;

    // Number the rising edges after the reset's release
    always @(posedge ref_clk)
        if (rst_n)
            cycle = cycle + 1;

    // Drive entry k of the counts after the falling edge that follows rising edge k, as the synchroniser does
    always @(negedge ref_clk) begin
        count <= counts[cycle];
        start <= (cycle == START_CYCLE - 1);
    end

    initial begin
        if (!$value$plusargs("counts=%s", counts_name)) begin
            $display("ERROR give +counts=FILE +ratio= +compare_units= +gain_units= +band_count= +nominal_gain=");
            $finish;
        end
        if (!$value$plusargs("ratio=%d", value)) begin $display("ERROR no ratio"); $finish; end
        ratio = value[4:0];
        if (!$value$plusargs("compare_units=%d", value)) begin $display("ERROR no compare_units"); $finish; end
        compare_units = value[5:0];
        if (!$value$plusargs("gain_units=%d", value)) begin $display("ERROR no gain_units"); $finish; end
        gain_units = value[5:0];
        if (!$value$plusargs("band_count=%d", value)) begin $display("ERROR no band_count"); $finish; end
        band_count = value[9:0];
        if (!$value$plusargs("nominal_gain=%d", value)) begin $display("ERROR no nominal_gain"); $finish; end
        nominal_gain = value[15:0];
        $readmemh(counts_name, counts);

        // Release the reset after a rising edge
        @(posedge ref_clk);
        #1 rst_n = 1'b1;
        $display("start %0d", START_CYCLE);
        last_code = code;

        // Report every code and the result after the edges that set them
        while (cycle < LENGTH - 1) begin
            @(posedge ref_clk) #1;
            if (code !== last_code)
                $display("code %0d %0d", cycle, code);
            last_code = code;
            if (done) begin
                $display("done %0d %0d %0d %0d", cycle, gain_inverse, preset_code, failed);
                $finish;
            end
        end
        $display("ERROR no done within %0d cycles", LENGTH);
        $finish;
    end

endmodule
