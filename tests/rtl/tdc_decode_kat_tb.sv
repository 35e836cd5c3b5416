// TDC decode known-answer testbench
`timescale 1ns / 1ps

module tdc_decode_kat_tb;

    logic [31:0] tdc_word;
    logic [1:0]  dither;
    logic signed [7:0] error_quarter;
    logic        saturated;

    tdc_decode decode (
        .tdc_word      (tdc_word),
        .dither        (dither),
        .error_quarter (error_quarter),
        .saturated     (saturated)
    );

    int inputs, outputs, fields, words;
    int v_dither;
    logic [31:0] v_word;
    string input_name, output_name;

    // Decode each word of the file with its dither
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
        words = 0;
        while (!$feof(inputs)) begin
            fields = $fscanf(inputs, "%h %d\n", v_word, v_dither);
            if (fields != 2) begin
                $display("ERROR word %0d holds %0d fields", words, fields);
                $finish;
            end
            tdc_word = v_word;
            dither = v_dither[1:0];
            #1 $fdisplay(outputs, "%0d %0d", error_quarter, saturated);
            words++;
        end
        $fclose(outputs);
        $display("words %0d", words);
        $finish;
    end

endmodule
