`timescale 1ps/1ps
module tb;
  logic clk = 0, pd = 0, hg = 0, clk_on = 1;
  wire en, en_b, byp, mode, mode_b;
  lna_ctrl dut (.clk, .pd, .hg, .en, .en_b, .byp, .mode, .mode_b);

  always #15625 if (clk_on) clk = ~clk;

  integer edges = 0;
  always @(posedge dut.gclk) edges++;

  integer failures = 0;
  task automatic check(input bit cond, input string what);
    if (!cond) begin failures++; $display("FAIL %0t: %s", $time, what); end
    else $display("ok   %0t: %s", $time, what);
  endtask

  // wait for byp fall, return edges since start and time
  task automatic release_after(input time t0, input integer e0, input integer expect_edges, input string what);
    time limit; limit = $time + 1000000;
    while (byp !== 1'b0 && $time < limit) #10;
    check(byp === 1'b0, {what, ": byp released"});
    $display("     %s: byp fell %0.1f ns after start, %0d gclk edges", what, ($time - t0)/1000.0, edges - e0);
    check(edges - e0 == expect_edges, {what, ": edge count"});
  endtask

  time t0; integer e0;
  initial begin
    #10 pd = 1;
    #100000;
    check(en === 0 && en_b === 1 && byp === 1, "power-down outputs");
    check(mode === 0 && mode_b === 1, "mode low");
    check(edges == 0, "no gclk in power-down");

    // wake, hg low
    #7000 pd = 0; t0 = $time; e0 = edges;
    #1 check(en === 1 && en_b === 0 && byp === 1, "en at once on wake");
    release_after(t0, e0, 14, "wake hg=0");
    #200000;

    // short pd pulse while released
    #3000 pd = 1; #1 check(byp === 1 && en === 0, "byp and en follow pd pulse");
    #299 pd = 0; t0 = $time; e0 = edges;
    #1 check(byp === 1 && en === 1, "byp held after pulse");
    release_after(t0, e0, 14, "0.3 ns pulse");

    // hg edge after the count
    #100000 hg = 1; t0 = $time; e0 = edges;
    #1 check(mode === 1 && mode_b === 0, "mode follows hg");
    wait (byp === 1); $display("     hg edge released: byp set after %0d edges", edges - e0);
    check(edges - e0 == 3, "byp_q set by hg edge");
    release_after(t0, e0, 15, "hg edge after count");

    // hg edge inside the count
    #50000 pd = 1; #50000 pd = 0; t0 = $time; e0 = edges;
    wait (edges - e0 == 6); #3000 hg = 0; t0 = $time; e0 = edges;
    release_after(t0, e0, 15, "hg edge inside count");

    // hg edge in the last cycle before release
    #50000 pd = 1; #50000 pd = 0; e0 = edges;
    wait (edges - e0 == 13); #3000 hg = 1; t0 = $time; e0 = edges;
    wait (edges - e0 == 3); #1000 check(byp === 1, "byp set again 3 edges after hg edge in last cycle");
    release_after(t0, e0, 15, "hg edge in last cycle");

    // wake with hg high
    #50000 pd = 1; #50000 pd = 0; t0 = $time; e0 = edges;
    release_after(t0, e0, 14, "wake hg=1");

    // no clock, low then high
    #50000 pd = 1; clk_on = 0; wait (clk == 0); #50000 pd = 0;
    #1 check(en === 1, "en without clock");
    #2000000 check(byp === 1, "byp high without clock (clk low)");
    pd = 1; clk = 1; #50000 pd = 0;
    #2000000 check(byp === 1 && en === 1, "byp high without clock (clk high)");

    // clock back
    clk_on = 1; t0 = $time; e0 = edges;
    release_after(t0, e0, 13, "clock returns after one stuck-high edge");

    check(^{en, en_b, byp, mode, mode_b} !== 1'bx, "no unknown outputs");
    $display("failures=%0d", failures);
    $finish;
  end
endmodule
