// ----------------------------------------------------------------------------
// level_ctrl.sv   Replica level search for the write wordline
// ----------------------------------------------------------------------------

module level_ctrl (
    input  logic       clk,
    input  logic       tm,
    input  logic       flip,
    output logic [6:0] code,
    output logic       rr_en,
    output logic       rr_write,
    output logic       det_clr
);

    logic       armed;
    logic       running;
    logic       rewrite;
    logic       disturb;
    logic [2:0] level;

    // Search sequence
    // A search needs a rising edge with tm low before its start edge. With tm
    // already high at power-up, the flops finish whatever search they woke in
    // and then wait for the tester to drop tm once. rewrite is cleared outside
    // a search because a power-up state with rewrite set and running clear
    // would otherwise hold the replica disturb on for as long as tm stays high.
    always_ff @(posedge clk) begin
        if (!tm) begin
            armed   <= 1'b1;
            running <= 1'b0;
            rewrite <= 1'b0;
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
            end else
                running <= 1'b0;
        end else
            rewrite <= 1'b0;
    end

    // Disturb window
    // The replica is disturbed from the falling edge after a rewrite edge to
    // the next falling edge, so FLIP settles for half a period before it is
    // sampled.
    always_ff @(negedge clk)
        disturb <= rewrite;

    // Thermometer code
    always_comb
        for (int i = 0; i < 7; i++)
            code[i] = level > 3'(i);

    // Replica controls
    // rr_write ends at the falling edge that starts the disturb, not at the
    // next rising edge, so control's CLK-gated rewrite phase and detector
    // clear cannot glitch on while the disturb runs. The flops wake up in any
    // state, so tm gates every replica control.
    assign rr_en    = disturb & tm;
    assign rr_write = rewrite & ~disturb & tm;
    assign det_clr  = rr_write;

endmodule
