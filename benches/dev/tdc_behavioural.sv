// Behavioural TDC for the development loop
`timescale 1ns / 1fs

module tdc_behavioural #(
    parameter real STEP_NS = 0.040
) (
    input  logic        ref_clk,
    input  logic        div_clk,
    input  logic [1:0]  dither,
    output logic [31:0] tdc_word
);

    realtime last_div = -1.0e9;
    real passed;
    int ones;

    initial tdc_word = 32'h0000_FFFF;

    always @(posedge div_clk)
        last_div = $realtime;

    // Sample after the centring delay plus the dither shift
    always @(posedge ref_clk) begin
        #((16.0 + dither / 4.0) * STEP_NS);
        passed = ($realtime - last_div) / STEP_NS;
        if (passed >= 32.0)
            ones = div_clk ? 32 : 0;
        else
            ones = $rtoi($floor(passed));
        tdc_word <= (ones >= 32) ? 32'hFFFF_FFFF : ((32'd1 << ones) - 32'd1);
    end

endmodule
