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
    // once. From the third gated edge after the pd fall, the sequencer's mode
    // is hg as it was at the gated edge two before, and an hg level that
    // differs from it is a mode change. pd or a mode change sets byp at once,
    // and byp falls at the 14th gated edge after both have gone. So an hg edge
    // while awake holds byp until the 17th gated edge after it, with no gap,
    // and an hg pulse that no gated edge sees holds it until the 14th after
    // its end. mode follows hg and mode_b is its inverse.
    int unsigned m_edges = 0;       // gated-clock rising edges so far
    int unsigned m_wake = 0;        // m_edges at the last pd fall
    int unsigned m_clear = 0;       // m_edges when pd or the last mode change went
    logic m_sample[0:31];           // hg at gated edge n, at n % 32
    logic m_pd = 1'b1;
    logic m_gclk = 1'b0;
    logic m_clearing = 1'b1;
    logic x_en = 1'b0, x_en_b = 1'b1, x_byp = 1'b1, x_mode = 1'b0, x_mode_b = 1'b1;

    // pd or a mode change, and the edge count at which the last one went
    function automatic logic clearing_now();
        logic moved;
        moved = !pd && m_edges >= m_wake + 3 && hg !== m_sample[(m_edges - 2) % 32];
        if (m_clearing && !(pd || moved)) m_clear = m_edges;
        m_clearing = pd || moved;
        return m_clearing;
    endfunction

    // A pd fall with clk high is followed at once by a gated edge, which
    // counts after the pd fall.
    always @(clk or pd or hg) begin : model
        logic gclk_now;
        logic clearing;
        if (pd !== m_pd) begin
            if (!pd) m_wake = m_edges;
            m_pd = pd;
        end
        clearing = clearing_now();
        gclk_now = clk && !pd;
        if (gclk_now && !m_gclk) begin
            m_edges = m_edges + 1;
            m_sample[m_edges % 32] = hg;
        end
        m_gclk = gclk_now;
        clearing = clearing_now();
        x_en = !pd;
        x_en_b = pd;
        x_byp = clearing || m_edges < m_clear + 14;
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

    // A dip of byp that the comparisons miss
    always @(negedge byp)
        if (x_byp) begin
            failures = failures + 1;
            $display("FAIL %0t ps, %s: byp fell while the model holds it high", $time, scenario);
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

    // an hg edge while awake at the next phase: byp set at once, released at the 17th gated edge
    task automatic hg_edge_awake();
        at_next_phase();
        hg = ~hg;
        mark();
        expect_byp(1'b1, 0);
        expect_byp(1'b0, 17);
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
        if (k == 0)
            expect_byp(1'b0, 14);
        else
            expect_byp(1'b0, 17);
    endtask

    // a second hg edge after the k-th gated edge that follows a first one
    // k = 0 makes a pulse that no gated edge sees, which restarts the count
    // from its end
    task automatic hg_edge_in_restart(input int k);
        int wait_ps;
        at_next_phase();
        hg = ~hg;
        mark();
        expect_byp(1'b1, 0);
        if (k == 0) begin
            #(2300);
        end else begin
            repeat (k) @(posedge tb_gclk);
            wait_ps = phase[next_phase];
            next_phase = (next_phase + 1) % 8;
            #(wait_ps);
        end
        hg = ~hg;
        mark();
        expect_byp(1'b1, 0);
        if (k == 0)
            expect_byp(1'b0, 14);
        else
            expect_byp(1'b0, 17);
    endtask

    // an hg edge in the c-th cycle after a release, delay_ps after its rising clk edge
    task automatic hg_edge_after_release(input int c, input int delay_ps);
        int since;
        hg_edge_awake();
        cycles(c);
        since = ($time - HALF) % PERIOD;
        #(delay_ps - since);
        hg = ~hg;
        mark();
        expect_byp(1'b1, 0);
        expect_byp(1'b0, 17);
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

        begin_scenario("hg edges inside the wake-up count, both ways, at every count");
        for (i = 0; i <= 13; i = i + 1) begin
            hg_edge_in_count(i);
            cycles(2);
        end
        hg_edge_awake();
        for (i = 0; i <= 13; i = i + 1) begin
            hg_edge_in_count(i);
            cycles(2);
        end

        begin_scenario("hg edges inside the count of an hg edge, both ways, at every count");
        for (i = 0; i <= 17; i = i + 1) begin
            hg_edge_in_restart(i);
            cycles(2);
        end
        hg_edge_awake();
        for (i = 0; i <= 17; i = i + 1) begin
            hg_edge_in_restart(i);
            cycles(2);
        end

        begin_scenario("hg edges in the four cycles after a release, both ways, at eight phases");
        for (i = 0; i < 32; i = i + 1)
            hg_edge_after_release(i / 8, phase[i % 8]);
        hg_edge_awake();
        for (i = 0; i < 32; i = i + 1)
            hg_edge_after_release(i / 8, phase[i % 8]);

        begin_scenario("two hg edges two cycles apart while awake");
        at_next_phase();
        hg = ~hg;
        mark();
        expect_byp(1'b1, 0);
        cycles(2);
        #(6400);
        hg = ~hg;
        expect_byp(1'b0, 19);
        cycles(3);

        begin_scenario("hg pulse shorter than a cycle between two gated edges");
        @(posedge clk);
        #(9000);
        hg = ~hg;
        mark();
        expect_byp(1'b1, 0);
        #(150);
        hg = ~hg;
        mark();
        expect_byp(1'b0, 14);
        cycles(3);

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
        expect_byp(1'b1, 0);
        #(1497700);
        check(byp === 1'b1 && mode === hg && mode_b === !hg, "byp held and mode moved with the clock stopped");
        clk_run = 1'b1;
        expect_byp(1'b0, 17);

        begin_scenario("clock stopped low while awake, hg pulse of 500 ps while stopped");
        cycles(3);
        stop_clock(1'b0);
        #(300000);
        hg = ~hg;
        mark();
        expect_byp(1'b1, 0);
        #(500);
        hg = ~hg;
        mark();
        #(1201900);
        check(byp === 1'b1, "byp held with no clock after the hg pulse");
        clk_run = 1'b1;
        expect_byp(1'b0, 14);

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
        expect_byp(1'b0, 17);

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
