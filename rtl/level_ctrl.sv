// ----------------------------------------------------------------------------
// level_ctrl.sv   Replica level search for the write wordline
// ----------------------------------------------------------------------------

module level_ctrl (
    input  logic       clk,
    input  logic       tm,
    input  logic       flip,
    input  logic       por_n,
    output logic [6:0] code,
    output logic       rr_en,
    output logic       rr_write,
    output logic       det_clr,
    output logic       tm_hold,
    output logic       rr_reset
);

    localparam int GUARD_STEPS = 1;

    logic [1:0] release_sync;
    logic       reset_n;
    logic       released;
    logic       armed;
    logic       running;
    logic       rewrite;
    logic       disturb;
    logic [2:0] level;
    logic [2:0] guarded;
    logic       tm_seen;
    logic       tm_held;

    // Reset synchroniser
    // POR_N clears both flops at once, and its release reaches the search two
    // rising edges later, just after an edge, so every flop leaves reset in
    // the same cycle.
    always_ff @(posedge clk or negedge por_n)
        if (!por_n)
            release_sync <= 2'b00;
        else
            release_sync <= {release_sync[0], 1'b1};

    assign reset_n = release_sync[1];

    // The outputs are gated by POR_N as well as by the synchroniser, because
    // a simulator starts the flops in any state and may see no edge on POR_N
    // at time 0.
    assign released = por_n & reset_n;

    // Guard band
    assign guarded = level > 3'(GUARD_STEPS) ? level - 3'(GUARD_STEPS) : 3'd0;

    // Search sequence
    // A search starts only on a rising edge with tm high after one with tm
    // low, both out of reset, so tm held high through the reset never starts
    // one. A tm fall before the search ends returns the level to 0, and a
    // search that ends on a held replica steps down by the guard band.
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            armed   <= 1'b0;
            running <= 1'b0;
            rewrite <= 1'b0;
            level   <= 3'd0;
        end else if (!tm) begin
            armed   <= 1'b1;
            running <= 1'b0;
            rewrite <= 1'b0;
            if (running)
                level <= 3'd0;
        end else if (armed) begin
            armed   <= 1'b0;
            running <= 1'b1;
            rewrite <= 1'b1;
            level   <= 3'd7;
        end else if (running) begin
            if (rewrite)
                rewrite <= 1'b0;
            else if (flip && level != 3'd0) begin
                rewrite <= 1'b1;
                level   <= level - 3'd1;
            end else begin
                running <= 1'b0;
                level   <= guarded;
            end
        end
    end

    // Disturb window and access hold
    // The replica is disturbed from the falling edge after a rewrite edge to
    // the next falling edge, so FLIP settles for half a period before it is
    // sampled. tm_hold is the tm of the previous rising edge, retimed to the
    // falling edge, so it stays high across the first edge that sees tm low
    // and through the high phase after it.
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n)
            tm_seen <= 1'b0;
        else
            tm_seen <= tm;

    always_ff @(negedge clk or negedge reset_n)
        if (!reset_n) begin
            disturb <= 1'b0;
            tm_held <= 1'b0;
        end else begin
            disturb <= rewrite;
            tm_held <= tm_seen;
        end

    // Thermometer code
    always_comb
        for (int i = 0; i < 7; i++)
            code[i] = released & (level > 3'(i));

    // Replica controls
    // rr_write ends at the falling edge that starts the disturb, not at the
    // next rising edge, so control's CLK-gated rewrite phase and detector
    // clear cannot glitch on while the disturb runs. tm gates every replica
    // control, so a tm fall stops a disturb at once.
    assign rr_en    = released & disturb & tm;
    assign rr_write = released & rewrite & ~disturb & tm;
    assign det_clr  = rr_write;
    assign tm_hold  = released & tm_held;

    // rr_reset holds the replica at Q = 0 outside a search
    assign rr_reset = ~(released & running & tm);

endmodule
