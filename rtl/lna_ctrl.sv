// Wake-up and mode sequencer of the LNA. While pd is high we stop the clock at
// a single AND gate and hold every register, so en is low and byp is high.
// After pd falls, en rises at once and byp_q drops fourteen gated-clock edges
// later, two for the restart synchroniser and twelve counted. Any mismatch
// between hg and the mode that the sequencer has acknowledged sets byp and
// clears the count at once, with no clock, until the synchronised hg catches up.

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
    logic armed;
    logic [1:0] hg_sync;
    logic mode_held;
    logic mode_moved;
    logic clear_n;

    logic [1:0] restart_sync;
    logic [3:0] count;
    logic byp_q;

    // Power-down fan-out
    // The pd inverter, the clear gate and the byp OR are placed by name at 4x,
    // 2x and 2x, so that a short pd pulse that moves en_b also sets byp_q and
    // drives byp high. With the 1x cells that synthesis picks, a 0.2 ns pulse
    // lifted en_b to 1.7 V at tt without setting byp_q, and the clamped bias
    // would then recover through the slow filter.
    (* keep *)
    sky130_fd_sc_hd__clkinv_4 pd_inverter (
        .A(pd),
        .Y(pd_n)
    );

    (* keep *)
    sky130_fd_sc_hd__or3_2 bypass_or (
        .A(pd),
        .B(mode_moved),
        .C(byp_q),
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

    // Wake and mode synchronisers
    // release_sync[0] samples pd_n, which is high whenever the flop is out of
    // reset, so no tie cell is needed. Until armed is set, mode_held takes the
    // first stage, so the hg level at wake-up is acknowledged and is no edge.
    // armed rises one edge after mode_held has loaded that level and while it
    // keeps it, so the two never switch together and mode_moved cannot glitch
    // at wake-up.
    always_ff @(posedge gclk or negedge pd_n) begin
        if (!pd_n) begin
            release_sync <= '0;
            armed <= 1'b0;
            hg_sync <= '0;
            mode_held <= 1'b0;
        end else begin
            release_sync <= {release_sync[0], pd_n};
            armed <= release_sync[1];
            hg_sync <= {hg_sync[0], hg};
            mode_held <= release_sync[1] ? hg_sync[1] : hg_sync[0];
        end
    end

    // Mode change
    // mode_moved rises with the hg edge itself and falls once mode_held has
    // taken the synchronised hg at the third gated edge. It sets byp_q, holds
    // the count cleared and drives byp directly, so byp rises before byp_q
    // does. When it falls after that edge, byp_q is already set and
    // restart_sync holds it for two more edges, so byp cannot dip at the
    // hand-over. An hg pulse that hg_sync misses releases it between edges,
    // and restart_sync then takes the metastability, as at a pd fall.
    assign mode_moved = armed && (hg != mode_held);

    (* keep *)
    sky130_fd_sc_hd__nor2_2 clear_gate (
        .A(pd),
        .B(mode_moved),
        .Y(clear_n)
    );

    // Bypass count
    // restart_sync[0] samples clear_n, high whenever the flop is out of reset.
    // While restart_sync[1] is low, count and byp_q load their reset values,
    // so a reset released near a gated edge leaves neither metastable.
    always_ff @(posedge gclk or negedge clear_n) begin
        if (!clear_n) begin
            restart_sync <= '0;
            count <= '0;
            byp_q <= 1'b1;
        end else begin
            restart_sync <= {restart_sync[0], clear_n};
            if (!restart_sync[1]) begin
                count <= '0;
                byp_q <= 1'b1;
            end else if (byp_q) begin
                count <= count + 4'd1;
                if (count == 4'd11)
                    byp_q <= 1'b0;
            end
        end
    end

    // Outputs
    assign mode = hg;
    assign mode_b = ~hg;

endmodule
