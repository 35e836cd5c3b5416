// Reset test of the top-level logic
`timescale 1ns / 1ps

`ifndef DUT
`define DUT hunker_tick_logic
`endif

module logic_reset_tb;

    localparam int OUTPUTS = 61;

    logic        ref_clk = 1'b0;
    logic        rst_n = 1'b1;
    logic        presetn = 1'b1;
    logic        div_clk = 1'b0;
    logic [31:0] tdc_word = '0;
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

    logic [OUTPUTS-1:0] outputs;
    int cycles = 400;
    int seed = 1;
    int samples = 0;
    int unknown = 0;
    int first_unknown = -1;
    int cycle = 0;
    real div_half = 0.0;

    `DUT dut (.*);

    assign outputs = {prdata, pready, pslverr, band, fine_code, divide_ratio, dither, tap, cal_omit, int_reset, locked, fallback};

    always #8 ref_clk = ~ref_clk;

    // Run the divided clock at a random rate near ratio 8 to 18
    always begin
        #(div_half) div_clk = ~div_clk;
    end

    // Count unknown output bits on both edges
    task automatic sample();
        samples++;
        for (int k = 0; k < OUTPUTS; k++)
            if (outputs[k] === 1'bx || outputs[k] === 1'bz) begin
                unknown++;
                if (first_unknown < 0) begin
                    first_unknown = cycle;
                    $display("unknown output bit %0d at cycle %0d", k, cycle);
                end
            end
    endtask

    // Drive random inputs after each rising edge
    always @(posedge ref_clk) begin
        #2;
        tdc_word = $urandom;
        chr_bit  = $urandom;
        psel     = $urandom;
        penable  = psel && ($urandom % 2);
        pwrite   = $urandom;
        paddr    = 8'(($urandom % 12) * 4);
        pwdata   = $urandom;
    end

    initial begin
        if ($value$plusargs("cycles=%d", cycles))
            $display("cycles %0d", cycles);
        if ($value$plusargs("seed=%d", seed))
            $display("seed %0d", seed);
        void'($urandom(seed));
        div_half = 16.0 / (8.0 + ($urandom % 110) / 10.0) / 2.0;
        $display("divided clock half period %0.3f ns", div_half);

        // Assert both resets, then sample from the first rising edge on
        #3 {rst_n, presetn} = 2'b00;
        @(posedge ref_clk);
        #1 sample();
        repeat (3) begin
            @(negedge ref_clk) #1 sample();
            @(posedge ref_clk) #1 sample();
        end
        {rst_n, presetn} = 2'b11;
        $display("both resets released");

        // Pulse the bus reset alone a third of the way in, and the PLL's reset alone two thirds in
        for (cycle = 0; cycle < cycles; cycle++) begin
            @(negedge ref_clk) #1 sample();
            if (cycle == cycles / 3) begin
                presetn = 1'b0;
                $display("bus reset asserted alone at cycle %0d", cycle);
            end
            if (cycle == cycles / 3 + 4)
                presetn = 1'b1;
            if (cycle == 2 * cycles / 3) begin
                rst_n = 1'b0;
                $display("PLL reset asserted alone at cycle %0d", cycle);
            end
            if (cycle == 2 * cycles / 3 + 4)
                rst_n = 1'b1;
            @(posedge ref_clk) #1 sample();
            #6 sample();
        end
        $display("samples %0d unknown bits %0d", samples, unknown);
        $finish;
    end

endmodule
