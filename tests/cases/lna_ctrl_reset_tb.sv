// Reset test of lna_ctrl: no output may be X or Z after reset
//
// pd is assigned high at time zero, an event that the registers' asynchronous
// reset sees. A pd level given only by a declaration makes no event at time
// zero, and Icarus then never runs the reset branch, so byp_q and the count
// stay X until an hg edge or another pd pulse. This test does not cover that
// case.

`timescale 1ps/1ps

module lna_ctrl_reset_tb;

    localparam int HALF = 15625;        // 32 MHz clock, 31.25 ns period
    localparam int PERIOD = 2 * HALF;

    // pd, hg and the clocks get their levels here at time zero, so that the
    // reset is an event on pd that the registers see
    logic pd, hg_run, hg_low, hg_high;
    logic clk_run, clk_low, clk_high;
    bit low_on = 1'b0, high_on = 1'b0;
    initial begin
        pd = 1'b1;
        hg_run = 1'b0;
        hg_low = 1'b1;
        hg_high = 1'b0;
        clk_run = 1'b0;
        clk_low = 1'b0;
        clk_high = 1'b1;
    end

    always #HALF clk_run = ~clk_run;
    always #HALF if (low_on) clk_low = ~clk_low;
    always #HALF if (high_on) clk_high = ~clk_high;

    wire [4:0] out_run, out_low, out_high;     // {en, en_b, byp, mode, mode_b}

    lna_ctrl running (
        .clk(clk_run), .pd(pd), .hg(hg_run),
        .en(out_run[4]), .en_b(out_run[3]), .byp(out_run[2]), .mode(out_run[1]), .mode_b(out_run[0])
    );

    lna_ctrl stopped_low (
        .clk(clk_low), .pd(pd), .hg(hg_low),
        .en(out_low[4]), .en_b(out_low[3]), .byp(out_low[2]), .mode(out_low[1]), .mode_b(out_low[0])
    );

    lna_ctrl stopped_high (
        .clk(clk_high), .pd(pd), .hg(hg_high),
        .en(out_high[4]), .en_b(out_high[3]), .byp(out_high[2]), .mode(out_high[1]), .mode_b(out_high[0])
    );

    int unsigned unknown = 0;
    int unsigned samples = 0;

    task automatic count_unknown(input string copy, input logic [4:0] out, input string point);
        string names[0:4];
        int i;
        names = '{"en", "en_b", "byp", "mode", "mode_b"};
        for (i = 0; i < 5; i = i + 1) begin
            samples = samples + 1;
            if (out[4 - i] !== 1'b0 && out[4 - i] !== 1'b1) begin
                unknown = unknown + 1;
                $display("UNKNOWN %0t ps, %s, %s: %s = %b", $time, point, copy, names[i], out[4 - i]);
            end
        end
    endtask

    task automatic count_all(input string point);
        $display("-- %0t ps: %s: en en_b byp mode mode_b = %b (running), %b (stopped low), %b (stopped high)",
                 $time, point, out_run, out_low, out_high);
        count_unknown("clock running", out_run, point);
        count_unknown("clock stopped low", out_low, point);
        count_unknown("clock stopped high", out_high, point);
    endtask

    initial begin : steps
        #(400000);
        count_all("in reset");
        #(3100);
        pd = 1'b0;
        #(1000);
        count_all("1 ns after the pd fall");
        #(599600);
        low_on = 1'b1;
        high_on = 1'b1;
        #(20 * PERIOD);
        count_all("after the wake-up release");
        low_on = 1'b0;
        high_on = 1'b0;
        #(3100);
        hg_run = ~hg_run;
        hg_low = ~hg_low;
        hg_high = ~hg_high;
        #(1000);
        count_all("1 ns after an hg edge, two clocks stopped");
        #(599600);
        low_on = 1'b1;
        high_on = 1'b1;
        #(20 * PERIOD);
        count_all("after the release that follows the hg edge");
        $display("samples=%0d", samples);
        $display("unknown_outputs=%0d", unknown);
        $finish;
    end

endmodule
