// ----------------------------------------------------------------------------
// reset_tb.sv   Unknown and wrong outputs from power-up through a search
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

// ============================================================================
// One controller from power-up
// ============================================================================
// Icarus starts every flop unknown. POR_N is low from time 0 over at least
// one rising edge and rises at RELEASE_NS, anywhere in a period. TM moves
// 10 ns after a falling edge, in one of three start sequences:
//   search     TM low until edge 6, then high for the 16 search cycles
//   tm_high    TM high from power-up through edge 9, low for edge 10, then
//              high for a search from edge 11
//   brown_out  the search of `search`, POR_N low again from BROWN_NS for
//              80 ns with TM still high, then TM low and a second search
//              from edge 27
// The replica stand-in flips at every level above HOLDS_FROM (-1: at code 0
// too), so the final code is HOLDS_FROM less the guard band, never below 0.
module reset_lane #(
    parameter int  KIND        = 0,
    parameter int  HOLDS_FROM  = 7,
    parameter real RELEASE_NS  = 30.0,
    parameter real BROWN_NS    = 600.0,
    parameter int  GUARD_STEPS = 1
) (
    input logic clk
);

    localparam int    START_EDGE  = KIND == 0 ? 7 : KIND == 1 ? 11 : 27;
    // the search's edge 15, by which the code is final
    localparam int    FINAL_EDGE  = START_EDGE + 14;
    localparam int    HOLD_LEVEL  = HOLDS_FROM < 0 ? 0 : HOLDS_FROM;
    localparam int    FINAL_LEVEL = HOLD_LEVEL > GUARD_STEPS ? HOLD_LEVEL - GUARD_STEPS : 0;
    localparam real   BROWN_END   = BROWN_NS + 80.0;
    localparam int    REPORTED    = 5;

    logic       tm    = KIND == 1;
    logic       flip  = 1'bx;
    logic       por_n = 1'b0;
    logic [6:0] code;
    logic       rr_en;
    logic       rr_write;
    logic       det_clr;
    logic       tm_hold;
    logic       rr_reset;

    level_ctrl dut (
        .clk      (clk),
        .tm       (tm),
        .flip     (flip),
        .por_n    (por_n),
        .code     (code),
        .rr_en    (rr_en),
        .rr_write (rr_write),
        .det_clr  (det_clr),
        .tm_hold  (tm_hold),
        .rr_reset (rr_reset)
    );

    int edges         = 0;
    int release_edges = 0;
    int samples       = 0;
    int unknowns      = 0;
    int wrong         = 0;

    function automatic string name();
        case (KIND)
            0:       return "search";
            1:       return "tm_high";
            default: return "brown_out";
        endcase
    endfunction

    // Icarus 13 gives $isunknown of a concatenation as 1 even when every bit
    // is known, so unknowns are found by reduction instead.
    function automatic bit unknown(logic [11:0] value);
        return (^value) === 1'bx;
    endfunction

    // Start sequence
    always @(posedge clk) begin
        edges <= edges + 1;
        if (por_n === 1'b1 && release_edges < 2)
            release_edges <= release_edges + 1;
    end

    always @(negedge clk) begin
        #10;
        case (KIND)
            0:       tm = edges >= 6 && edges < 22;
            1:       tm = edges < 9 || (edges >= 10 && edges < 26);
            default: tm = (edges >= 6 && edges < 22) || (edges >= 26 && edges < 42);
        endcase
    end

    initial begin
        #(RELEASE_NS) por_n = 1'b1;
        if (KIND == 2) begin
            #(BROWN_NS - RELEASE_NS) por_n = 1'b0;
            release_edges = 0;
            #(BROWN_END - BROWN_NS) por_n = 1'b1;
        end
    end

    // Detector stand-in
    // The detector latch wakes up unknown and is cleared while CLK and
    // det_clr are high. An unknown control or code makes it unknown, so an X
    // reaches the controller's FLIP input the way it would in silicon.
    always @(posedge clk) begin
        #5;
        if (det_clr === 1'b1)
            flip = 1'b0;
        else if (det_clr !== 1'b0)
            flip = 1'bx;
    end

    always @(negedge clk) begin
        #5;
        if (rr_en === 1'b1) begin
            if (unknown({5'b0, code}))
                flip = 1'bx;
            else if ($countones(code) > HOLDS_FROM)
                flip = 1'b1;
        end else if (rr_en !== 1'b0)
            flip = 1'bx;
    end

    // Sampling
    // Every output must be known at every sample. In reset every output is
    // low but rr_reset, which is high; out of reset and before the search's
    // start edge the code is 0 and the replica is held at 0; from the
    // search's edge 15 on the code is the final one, and rr_reset is high
    // once TM is low.
    task automatic sample();
        logic in_reset, quiet, final_code;
        in_reset   = por_n !== 1'b1 || release_edges < 2;
        quiet      = edges < START_EDGE && (KIND != 2 || $realtime > BROWN_NS);
        final_code = edges >= FINAL_EDGE;
        samples++;
        if (unknown({code, rr_en, rr_write, det_clr, tm_hold, rr_reset})) begin
            if (unknowns < REPORTED)
                $display("unknown lane=%s_%0d time=%0t edges=%0d code=%b rr_en=%b rr_write=%b det_clr=%b tm_hold=%b rr_reset=%b",
                         name(), HOLDS_FROM, $time, edges, code, rr_en, rr_write, det_clr, tm_hold, rr_reset);
            unknowns++;
        end else if ((in_reset && {code, rr_en, rr_write, det_clr, tm_hold, rr_reset} !== 12'b1)
                     || (quiet && {code, rr_en, rr_write, det_clr, rr_reset} !== 11'b1)
                     || (final_code && code !== 7'((1 << FINAL_LEVEL) - 1))
                     || (final_code && tm === 1'b0 && rr_reset !== 1'b1)) begin
            if (wrong < REPORTED)
                $display("wrong lane=%s_%0d time=%0t edges=%0d code=%b rr_en=%b rr_write=%b det_clr=%b tm_hold=%b rr_reset=%b",
                         name(), HOLDS_FROM, $time, edges, code, rr_en, rr_write, det_clr, tm_hold, rr_reset);
            wrong++;
        end
    endtask

    initial begin
        #0.5;
        sample();
    end

    always @(clk) begin
        #1;
        sample();
    end

    always @(por_n) begin
        #0.5;
        sample();
    end

    function automatic void report();
        $display("lane %s holds_from=%0d release_ns=%0.1f samples=%0d unknowns=%0d wrong=%0d code=%b",
                 name(), HOLDS_FROM, RELEASE_NS, samples, unknowns, wrong, code);
    endfunction

endmodule

// ============================================================================
// Every final code in each start sequence, released at spread phases
// ============================================================================
module reset_tb;

    parameter int GUARD_STEPS = -1;

    localparam real PERIOD_NS = 50.0;
    localparam int  LEVELS    = 9;
    localparam int  KINDS     = 3;
    localparam int  LANES     = KINDS * LEVELS;
    localparam int  CYCLES    = 48;

    logic clk = 1'b0;
    always #(PERIOD_NS / 2) clk = ~clk;

    // The release lands after rising edge 1 (25 ns) and in time for the
    // start sequence: before edge 4 for a search from edge 7, before edge 8
    // for one from edge 11. The brown-out falls in the first search.
    for (genvar lane = 0; lane < LANES; lane++) begin : lanes
        localparam int KIND  = lane / LEVELS;
        localparam int INDEX = lane % LEVELS;

        reset_lane #(
            .KIND        (KIND),
            .HOLDS_FROM  (7 - INDEX),
            .RELEASE_NS  (KIND == 1 ? 30.0 + 37.1 * INDEX : 30.0 + 13.7 * INDEX),
            .BROWN_NS    (560.0 + 23.3 * INDEX),
            .GUARD_STEPS (GUARD_STEPS)
        ) run (.clk(clk));

        initial begin
            #(CYCLES * PERIOD_NS - 2);
            run.report();
        end
    end

    initial begin
        if (GUARD_STEPS < 0)
            $fatal(1, "GUARD_STEPS must be given");
        #(CYCLES * PERIOD_NS);
        $display("lanes = %0d", LANES);
        $finish;
    end

endmodule
