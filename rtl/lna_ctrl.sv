// Wake-up and mode sequencer of the LNA. While pd is high we stop the clock at
// a single AND gate and hold every register, so en is low and byp is high.
// After pd falls, en rises at once, the release passes a two-flop synchroniser
// and byp_q drops twelve gated-clock cycles later. A pd pulse or an hg edge sets
// byp_q again and restarts the count.

module lna_ctrl (
    input  logic clk,
    input  logic pd,
    input  logic hg,
    output logic en,
    output logic en_b,
    output logic byp,
    output logic mode,
    output logic mode_b
);

    logic pd_n;
    logic gclk;

    logic [1:0] release_sync;
    logic [2:0] hg_sync;
    logic [3:0] count;
    logic byp_q;

    logic restart;

    // Power-down fan-out
    // The pd inverter and the byp OR are placed by name at 4x and 2x, so that
    // a short pd pulse that moves en_b also sets byp_q and drives byp high.
    // With the 1x cells that synthesis picks, a 0.2 ns pulse lifted en_b to
    // 1.7 V at tt without setting byp_q, and the clamped bias would then
    // recover through the slow filter.
    (* keep *)
    sky130_fd_sc_hd__clkinv_4 pd_inverter (
        .A(pd),
        .Y(pd_n)
    );

    (* keep *)
    sky130_fd_sc_hd__or2_2 bypass_or (
        .A(pd),
        .B(byp_q),
        .X(byp)
    );

    // en_b driver
    // en_b carries about 1 pF of analog gates (the buffer's 300 um header,
    // the cascode feed switch and the clamps). A buf_8 placed by name drives
    // it, so the pd pin sees a few standard-cell inputs. Its two stages pass a
    // pd pulse later and narrower than pd_inverter and bypass_or do, so a pulse
    // that moves en_b enough to disturb the bias also sets byp.
    (* keep *)
    sky130_fd_sc_hd__buf_8 en_b_driver (
        .A(pd),
        .X(en_b)
    );

    // en driver
    // en carries the reference switch (40 x 0.5 um, about 0.2 pF), which the
    // buf_2 that synthesis would insert drives only at its limit at the slow
    // corner.
    (* keep *)
    sky130_fd_sc_hd__buf_4 en_driver (
        .A(pd_n),
        .X(en)
    );

    // Clock gate
    // A plain AND with clk on A is kept by name. A latch-based gate, a buffer
    // ahead of it or clk on an inverting pin would switch with pd high and
    // break the power-down current.
    (* keep *)
    sky130_fd_sc_hd__and2_1 clock_gate (
        .A(clk),
        .B(pd_n),
        .X(gclk)
    );

    // Release and mode synchronisers
    // release_sync[0] samples pd_n, which is high whenever the flop is out of
    // reset, so no tie cell is needed. The edge flop hg_sync[2] loads the
    // first stage until the release is through, so a high hg at wake-up is
    // not taken for an edge.
    always_ff @(posedge gclk or negedge pd_n) begin
        if (!pd_n) begin
            release_sync <= '0;
            hg_sync <= '0;
        end else begin
            release_sync <= {release_sync[0], pd_n};
            hg_sync[0] <= hg;
            hg_sync[1] <= hg_sync[0];
            hg_sync[2] <= release_sync[1] ? hg_sync[1] : hg_sync[0];
        end
    end

    assign restart = !release_sync[1] || (hg_sync[1] != hg_sync[2]);

    // Bypass count
    always_ff @(posedge gclk or negedge pd_n) begin
        if (!pd_n) begin
            count <= '0;
            byp_q <= 1'b1;
        end else if (restart) begin
            count <= '0;
            byp_q <= 1'b1;
        end else if (byp_q) begin
            count <= count + 4'd1;
            if (count == 4'd11)
                byp_q <= 1'b0;
        end
    end

    // Outputs
    assign mode = hg;
    assign mode_b = ~hg;

endmodule
