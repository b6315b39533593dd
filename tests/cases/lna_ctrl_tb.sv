// Self-checking testbench of lna_ctrl against a reference model of the sequencer

`timescale 1ps/1ps

module lna_ctrl_tb;

    localparam int HALF = 15625;        // 32 MHz clock, 31.25 ns period
    localparam int PERIOD = 2 * HALF;
    localparam int WAIT_STEPS = 30000;  // byp waits: 30000 steps of 50 ps, 48 periods

    // phases after a rising clk edge at which pd and hg move, in ps; none lies
    // within 10 ps of a clk edge
    int phase[0:7] = '{700, 4900, 11100, 15000, 16300, 22600, 29800, 31200};
    int next_phase = 0;

    logic clk = 1'b0;
    logic pd;       // set high at time zero by the sequences
    logic hg;
    bit clk_run = 1'b1;
    wire en, en_b, byp, mode, mode_b;

    lna_ctrl dut (
        .clk(clk), .pd(pd), .hg(hg),
        .en(en), .en_b(en_b), .byp(byp), .mode(mode), .mode_b(mode_b)
    );

    // Clock on a fixed grid: it toggles every half period while clk_run is set
    // and holds its level while it is clear.
    always begin
        #HALF;
        if (clk_run) clk = ~clk;
    end

    // Reference model
    // pd high: en low, en_b high, byp high. pd low: en high and en_b low at
    // once. byp falls at the 14th gated edge after the pd fall: two edges of
    // the release synchroniser and twelve counted cycles.
    // An hg edge while pd is low and after the first gated edge since the pd
    // fall sets byp at the 3rd gated edge after it (two synchroniser edges and
    // the edge detector) and holds it until the 15th, twelve cycles later,
    // inside the wake-up count as well. So an hg edge in the last two cycles
    // of a count lets byp fall and sets it again one or two cycles later.
    // An hg edge before the first gated edge after the pd fall is the level
    // that the sequencer wakes with and restarts nothing; the wake-up count
    // already holds byp for 14 edges after it. Two hg edges with no gated edge
    // between them are not seen. A pd rise forgets every hg edge before it.
    // mode follows hg and mode_b is its inverse.
    int unsigned m_edges = 0;       // gated-clock rising edges so far
    int unsigned m_wake = 0;        // m_edges at the last pd fall
    bit [31:0] m_hg_moved = '0;     // bit n % 32: hg moved an odd number of times after gated edge n
    logic m_pd = 1'b1;
    logic m_hg = 1'b0;
    logic m_gclk = 1'b0;
    logic x_en = 1'b0, x_en_b = 1'b1, x_byp = 1'b1, x_mode = 1'b0, x_mode_b = 1'b1;

    always @(clk or pd or hg) begin : model
        logic gclk_now;
        logic hg_hold;
        int unsigned k;
        if (pd !== m_pd) begin
            if (pd) m_hg_moved = '0;
            else m_wake = m_edges;
            m_pd = pd;
        end
        if (hg !== m_hg) begin
            if (!pd && m_edges > m_wake) m_hg_moved[m_edges % 32] = ~m_hg_moved[m_edges % 32];
            m_hg = hg;
        end
        gclk_now = clk && !pd;
        if (gclk_now && !m_gclk) begin
            m_edges = m_edges + 1;
            m_hg_moved[m_edges % 32] = 1'b0;
        end
        m_gclk = gclk_now;
        hg_hold = 1'b0;
        for (k = 3; k <= 14; k = k + 1)
            if (m_edges >= k && m_hg_moved[(m_edges - k) % 32]) hg_hold = 1'b1;
        x_en = !pd;
        x_en_b = pd;
        x_byp = pd || (m_edges < m_wake + 14) || hg_hold;
        x_mode = hg;
        x_mode_b = !hg;
    end

    // Comparison
    wire [4:0] got = {en, en_b, byp, mode, mode_b};
    wire [4:0] want = {x_en, x_en_b, x_byp, x_mode, x_mode_b};
    int unsigned checks = 0;
    int unsigned failures = 0;
    int unsigned compare_seq = 0;
    string scenario = "start";

    always @(got or want or clk or pd or hg) compare_seq <= #1 compare_seq + 1;

    always @(compare_seq) begin
        checks = checks + 1;
        if (got !== want) begin
            failures = failures + 1;
            $display("FAIL %0t ps, %s: en en_b byp mode mode_b = %b, model %b", $time, scenario, got, want);
        end
    end

    // Gated edges as the bench counts them, for the scenario checks
    wire tb_gclk = clk & ~pd;
    int unsigned gedges = 0;
    always @(posedge tb_gclk) gedges = gedges + 1;

    int unsigned mark_edges;

    // The sequences keep pd, hg and the clock's restart at least 10 ps off
    // the clock's grid, so that no input moves in the time step of a clk edge
    // and each comparison 1 ps after an event sees one event only. A slip in
    // the sequences counts as a failure.
    always @(pd or hg or posedge clk_run)
        if ($time > 0 && ($time % HALF < 10 || $time % HALF > HALF - 10)) begin
            failures = failures + 1;
            $display("FAIL %0t ps, %s: an input moved within 10 ps of the clock grid", $time, scenario);
        end

    // marks the event just applied; call it in the same time step, before any wait
    task automatic mark();
        mark_edges = gedges;
    endtask

    task automatic check(input bit ok, input string what);
        checks = checks + 1;
        if (!ok) begin
            failures = failures + 1;
            $display("FAIL %0t ps, %s: %s", $time, scenario, what);
        end
    endtask

    // byp reaches level at the n-th gated edge after the mark
    task automatic expect_byp(input logic level, input int n);
        int steps;
        steps = 0;
        while (byp !== level && steps < WAIT_STEPS) begin
            #50;
            steps = steps + 1;
        end
        check(byp === level, $sformatf("byp never went to %b", level));
        check(gedges - mark_edges == n,
              $sformatf("byp went to %b at gated edge %0d after the event, expected %0d",
                        level, gedges - mark_edges, n));
    endtask

    task automatic begin_scenario(input string name);
        scenario = name;
        $display("-- %0t ps: %s", $time, name);
    endtask

    // next rising clk edge, then the next phase of the list
    task automatic at_next_phase();
        @(posedge clk);
        #(phase[next_phase]);
        next_phase = (next_phase + 1) % 8;
    endtask

    task automatic cycles(input int n);
        repeat (n) @(posedge clk);
    endtask

    // the clock stops at the next edge that leaves it at level
    task automatic stop_clock(input logic level);
        if (level) @(posedge clk);
        else @(negedge clk);
        clk_run = 1'b0;
    endtask

    // wake from power-down at the next phase and wait for the release
    task automatic wake();
        at_next_phase();
        pd = 1'b0;
        mark();
        expect_byp(1'b0, 14);
    endtask

    // a pd pulse of width ps, starting at the next phase, then the release
    task automatic pd_pulse(input int width);
        at_next_phase();
        pd = 1'b1;
        #(width);
        pd = 1'b0;
        mark();
        expect_byp(1'b0, 14);
    endtask

    // an hg edge while awake at the next phase: byp set at the 3rd gated edge, released at the 15th
    task automatic hg_edge_awake();
        at_next_phase();
        hg = ~hg;
        mark();
        expect_byp(1'b1, 3);
        expect_byp(1'b0, 15);
    endtask

    // an hg edge after the k-th gated edge of a wake-up; the pd fall is with clk low
    task automatic hg_edge_in_count(input int k);
        int wait_ps;
        at_next_phase();
        pd = 1'b1;
        #(PERIOD * 2);
        @(negedge clk);
        #(3100);
        pd = 1'b0;
        if (k == 0) begin
            #(5000);
        end else begin
            repeat (k) @(posedge tb_gclk);
            wait_ps = phase[next_phase];
            next_phase = (next_phase + 1) % 8;
            #(wait_ps);
        end
        hg = ~hg;
        mark();
        if (k == 0) begin
            expect_byp(1'b0, 14);
        end else if (k <= 11) begin
            expect_byp(1'b0, 15);
        end else begin
            expect_byp(1'b0, 14 - k);
            expect_byp(1'b1, 3);
            expect_byp(1'b0, 15);
        end
    endtask

    // pd pulse widths in ps: several cycles, one cycle, then down to 10 ps
    int widths[0:6] = '{3 * PERIOD + 4300, PERIOD, 10000, 1000, 300, 100, 10};

    initial begin : sequences
        int i;

        // pd and hg are assigned here at time zero, so that the reset is an
        // event that the registers see
        pd = 1'b1;
        hg = 1'b0;
        begin_scenario("power-down from time zero, clock running");
        cycles(8);
        check(en === 1'b0 && en_b === 1'b1 && byp === 1'b1, "power-down outputs");
        check(gedges == 0, "no gated edge in power-down");

        begin_scenario("wake-up with hg low");
        wake();
        cycles(6);

        begin_scenario("hg edges while awake, both ways, at eight phases");
        for (i = 0; i < 8; i = i + 1) begin
            hg_edge_awake();
            cycles(3);
        end

        begin_scenario("wake-up with hg high, hg set in power-down");
        at_next_phase();
        pd = 1'b1;
        hg = 1'b1;
        cycles(4);
        at_next_phase();
        hg = 1'b0;
        cycles(2);
        at_next_phase();
        hg = 1'b1;
        wake();

        begin_scenario("hg edges inside the wake-up count");
        for (i = 0; i <= 13; i = i + 1) begin
            hg_edge_in_count(i);
            cycles(2);
        end

        begin_scenario("two hg edges two cycles apart while awake");
        at_next_phase();
        hg = ~hg;
        mark();
        cycles(2);
        #(6400);
        hg = ~hg;
        expect_byp(1'b1, 3);
        expect_byp(1'b0, 17);
        cycles(3);

        begin_scenario("hg pulse shorter than a cycle between two gated edges");
        @(posedge clk);
        #(9000);
        hg = ~hg;
        #(200);
        hg = ~hg;
        cycles(20);
        check(byp === 1'b0, "byp stays low after an hg pulse that no edge saw");

        begin_scenario("pd pulses from several cycles down to 10 ps while awake");
        for (i = 0; i < 7; i = i + 1) begin
            pd_pulse(widths[i]);
            cycles(2);
            pd_pulse(widths[i]);
            cycles(2);
        end

        begin_scenario("pd pulses inside the wake-up count");
        for (i = 0; i < 7; i = i + 1) begin
            at_next_phase();
            pd = 1'b1;
            #(widths[i]);
            pd = 1'b0;
            cycles(5 + i);
            pd_pulse(widths[6 - i]);
        end

        begin_scenario("pd pulse inside the count that an hg edge restarted");
        hg_edge_awake();
        cycles(2);
        at_next_phase();
        hg = ~hg;
        cycles(6);
        pd_pulse(300);

        begin_scenario("clock stopped low while awake, then restarted");
        cycles(3);
        stop_clock(1'b0);
        #(2001900);
        check(byp === 1'b0 && en === 1'b1, "awake outputs hold with the clock stopped low");
        clk_run = 1'b1;
        cycles(4);

        begin_scenario("clock stopped high while awake, hg edge while stopped");
        stop_clock(1'b1);
        #(503100);
        hg = ~hg;
        mark();
        #(1497700);
        check(byp === 1'b0, "byp not set before the clock returns");
        clk_run = 1'b1;
        expect_byp(1'b1, 3);
        expect_byp(1'b0, 15);

        begin_scenario("clock stopped low, pd pulse of 300 ps while stopped");
        cycles(3);
        stop_clock(1'b0);
        #(400000);
        pd = 1'b1;
        #(300);
        pd = 1'b0;
        mark();
        #(2001900);
        check(byp === 1'b1 && en === 1'b1, "byp held with no clock after the pulse");
        clk_run = 1'b1;
        expect_byp(1'b0, 14);

        begin_scenario("clock stopped low, pd high then low while stopped, hg edge while stopped");
        cycles(3);
        stop_clock(1'b0);
        #(300000);
        pd = 1'b1;
        #(703300);
        check(en === 1'b0 && byp === 1'b1, "power-down with the clock stopped");
        pd = 1'b0;
        mark();
        #(900000);
        hg = ~hg;
        #(1003700);
        check(byp === 1'b1 && en === 1'b1, "byp held with no clock after the wake");
        clk_run = 1'b1;
        expect_byp(1'b0, 14);

        begin_scenario("clock stopped high, pd pulse of 100 ps while stopped");
        cycles(3);
        stop_clock(1'b1);
        #(400000);
        pd = 1'b1;
        #(100);
        pd = 1'b0;
        mark();
        #(2001900);
        check(gedges - mark_edges == 1, "the pd fall with clk high is one gated edge");
        check(byp === 1'b1, "byp held with no clock after the pulse");
        clk_run = 1'b1;
        expect_byp(1'b0, 14);

        begin_scenario("clock stopped high, pd high then low while stopped");
        cycles(3);
        stop_clock(1'b1);
        #(300000);
        pd = 1'b1;
        #(600000);
        pd = 1'b0;
        mark();
        #(1200000);
        clk_run = 1'b1;
        expect_byp(1'b0, 14);

        begin_scenario("clock stopped low inside the wake-up count, then restarted");
        at_next_phase();
        pd = 1'b1;
        cycles(3);
        at_next_phase();
        pd = 1'b0;
        mark();
        cycles(5);
        stop_clock(1'b0);
        #(1003700);
        clk_run = 1'b1;
        expect_byp(1'b0, 14);

        begin_scenario("clock stopped high inside an hg count, then restarted");
        at_next_phase();
        hg = ~hg;
        mark();
        cycles(7);
        stop_clock(1'b1);
        #(1003700);
        clk_run = 1'b1;
        expect_byp(1'b0, 15);

        begin_scenario("power-down at the end");
        cycles(3);
        at_next_phase();
        pd = 1'b1;
        cycles(5);
        check(en === 1'b0 && en_b === 1'b1 && byp === 1'b1, "power-down outputs");

        #(10);
        $display("checks=%0d", checks);
        $display("failures=%0d", failures);
        $finish;
    end

endmodule
