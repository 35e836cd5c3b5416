// Logic bench top
`timescale 1ns / 1ps

module logic_bench_top #(
    parameter int FRAMES_LOG2 = 13
);

    logic        ref_clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        presetn = 1'b0;
    logic        div_clk = 1'b0;
    logic [31:0] tdc_word = 32'h0000_FFFF;
    logic        chr_bit = 1'b0;
    logic        psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
    logic [7:0]  paddr = '0;
    logic [31:0] pwdata = '0;
    logic [31:0] prdata;
    logic        pready, pslverr;
    logic [4:0]  band, divide_ratio;
    logic [9:0]  fine_code;
    logic [1:0]  dither;
    logic        tap, cal_omit, int_reset, locked, fallback;

    // The plant's answer each cycle: the next word, chr_bit, a jump request and the plan of divided edges
    logic [31:0] word_next = 32'h0000_FFFF;
    logic [47:0] edge_plan = '0;
    logic [16:0] jump = '0;
    logic        wake = 1'b0;
    logic        jump_seen = 1'b0;
    wire  [26:0] observed = {locked, fallback, int_reset, cal_omit, tap, dither, divide_ratio, fine_code, band};

    hunker_tick_logic #(.FRAMES_LOG2(FRAMES_LOG2)) dut (
        .ref_clk      (ref_clk),
        .rst_n        (rst_n),
        .presetn      (presetn),
        .div_clk      (div_clk),
        .tdc_word     (tdc_word),
        .chr_bit      (chr_bit),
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

    // Run the reference, stretching one low phase when the plant asks for a jump
    initial begin
        #8;
        forever begin
            ref_clk = 1'b1;
            #8 ref_clk = 1'b0;
            #8;
            if (jump[16] != jump_seen) begin
                jump_seen = jump[16];
                #(jump[15:0] * 0.001);
            end
        end
    end

    // Wake the plant just after each falling edge, once the logic's outputs have settled
    always @(negedge ref_clk)
        wake <= #0.001 ~wake;

    // Present the word sampled at a rising edge 1 ns after that edge, as the sense flops settle
    always @(posedge ref_clk)
        tdc_word <= #1 word_next;

    // Schedule the divided edges of the coming cycle: {toggle, count, first level, first delay in ps, half period in fs}
    always @(edge_plan)
        for (int k = 0; k < int'(edge_plan[46:43]); k++)
            div_clk <= #((edge_plan[41:26] + k * edge_plan[25:0] * 0.001) * 0.001) edge_plan[42] ^ k[0];

endmodule
