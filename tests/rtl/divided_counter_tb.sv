// Divided counter against a plain count of divided edges
// Runs div_clk at 2.6 GHz / 8 beside a 62.5 MHz reference for more than four wraps of the 10-bit count, and checks on
// every divided edge that the Gray register is the Gray code of the plain count, and on every falling reference edge
// that the synchronised count is the plain count of the falling edge before and its step that of the reference period.
`timescale 1ns / 1ps
module divided_counter_tb;
    localparam int WIDTH = 10;
    logic ref_clk = 1'b0, div_clk = 1'b0, rst_n = 1'b0;
    logic [WIDTH-1:0] count, moved;
    logic [WIDTH-1:0] plain, sampled [0:2];
    int checks = 0, failures = 0;

    divided_counter #(.WIDTH(WIDTH)) dut (.ref_clk(ref_clk), .div_clk(div_clk), .rst_n(rst_n), .count(count), .moved(moved));

    always #8 ref_clk = ~ref_clk;
    // Offset the divided clock so that no divided edge meets a reference edge
    initial begin
        #0.37;
        forever #1.54 div_clk = ~div_clk;
    end

    // Count divided edges as the counter's own domain does, from its released reset
    always @(posedge div_clk or negedge dut.div_reset_n)
        if (!dut.div_reset_n)
            plain <= '0;
        else
            plain <= plain + 1'b1;

    always @(posedge div_clk) begin
        #0.1;
        checks++;
        if (dut.gray !== (plain ^ (plain >> 1))) begin
            failures++;
            $display("gray %b after %0d edges, expected %b", dut.gray, plain, plain ^ (plain >> 1));
        end
    end

    // Keep the plain count seen at each falling reference edge; the synchronised count is the one of the edge before
    always @(negedge ref_clk) begin
        sampled[1] <= sampled[0];
        sampled[0] <= plain;
        #0.1;
        if (rst_n && $time > 100) begin
            checks += 2;
            if (count !== sampled[1]) begin
                failures++;
                $display("count %0d at %0t, expected %0d", count, $time, sampled[1]);
            end
            if (moved !== WIDTH'(sampled[1] - sampled[2])) begin
                failures++;
                $display("moved %0d at %0t, expected %0d", moved, $time, WIDTH'(sampled[1] - sampled[2]));
            end
        end
        sampled[2] = sampled[1];
    end

    initial begin
        sampled[0] = '0;
        sampled[1] = '0;
        sampled[2] = '0;
        #20 rst_n = 1'b1;
        #(16 * 1000);
        $display("checks %0d failures %0d", checks, failures);
        $finish;
    end
endmodule
