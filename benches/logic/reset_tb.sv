// ----------------------------------------------------------------------------
// reset_tb.sv   Unknown outputs after the datasheet's start sequence
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

// ============================================================================
// One controller from power-up
// ============================================================================
// Icarus starts every flop unknown, as the controller has no reset. TM is low
// for LOW_EDGES rising edges, high for the 16 search cycles and then low
// again, and moves 10 ns after a falling edge. The replica stand-in flips at
// every level above HOLDS_FROM (-1: at code 0 too).
module reset_lane #(
    parameter int HOLDS_FROM = 7,
    parameter int LOW_EDGES  = 1
) (
    input logic clk
);

    localparam int SEARCH_CYCLES = 16;
    localparam int FINAL_LEVEL   = HOLDS_FROM < 0 ? 0 : HOLDS_FROM;
    localparam int FIRST_EDGE    = LOW_EDGES + 1;
    // the sample edge that sees no flip, or the edge that sees TM low
    localparam int END_STEPS     = 2 * (7 - FINAL_LEVEL) + 2;
    localparam int END_EDGE      = FIRST_EDGE + (END_STEPS < SEARCH_CYCLES ? END_STEPS : SEARCH_CYCLES);
    localparam int REPORTED      = 5;

    logic       tm   = 1'b0;
    logic       flip = 1'bx;
    logic [6:0] code;
    logic       rr_en;
    logic       rr_write;
    logic       det_clr;

    level_ctrl dut (
        .clk      (clk),
        .tm       (tm),
        .flip     (flip),
        .code     (code),
        .rr_en    (rr_en),
        .rr_write (rr_write),
        .det_clr  (det_clr)
    );

    int edges     = 0;
    int samples   = 0;
    int unknowns  = 0;
    int wrong     = 0;

    // Icarus 13 gives $isunknown of a concatenation as 1 even when every bit
    // is known, so unknowns are found by reduction instead.
    function automatic bit unknown(logic [9:0] value);
        return (^value) === 1'bx;
    endfunction

    // Start sequence
    always @(posedge clk) edges <= edges + 1;

    always @(negedge clk) begin
        #10;
        tm = edges >= LOW_EDGES && edges < LOW_EDGES + SEARCH_CYCLES;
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
            if (unknown(code))
                flip = 1'bx;
            else if ($countones(code) > HOLDS_FROM)
                flip = 1'b1;
        end else if (rr_en !== 1'b0)
            flip = 1'bx;
    end

    // Sampling
    // The replica controls count from power-up, the code from the edge at
    // which the search ends.
    task automatic sample();
        logic search_over;
        search_over = edges >= END_EDGE;
        samples++;
        if (unknown({rr_en, rr_write, det_clr}) || (search_over && unknown(code))) begin
            if (unknowns < REPORTED)
                $display("unknown lane=%0d_%0d time=%0t edges=%0d code=%b rr_en=%b rr_write=%b det_clr=%b",
                         HOLDS_FROM, LOW_EDGES, $time, edges, code, rr_en, rr_write, det_clr);
            unknowns++;
        end else if (search_over && code !== 7'((1 << FINAL_LEVEL) - 1)) begin
            if (wrong < REPORTED)
                $display("wrong_code lane=%0d_%0d time=%0t edges=%0d code=%b",
                         HOLDS_FROM, LOW_EDGES, $time, edges, code);
            wrong++;
        end
    endtask

    initial begin
        #1;
        sample();
    end

    always @(clk) begin
        #1;
        sample();
    end

    function automatic void report();
        $display("lane holds_from=%0d low_edges=%0d samples=%0d unknowns=%0d wrong_codes=%0d code=%b",
                 HOLDS_FROM, LOW_EDGES, samples, unknowns, wrong, code);
    endfunction

endmodule

// ============================================================================
// Every final code and a flip at code 0, after one and after three low edges
// ============================================================================
module reset_tb;

    localparam real PERIOD_NS = 50.0;
    localparam int  LEVELS    = 9;
    localparam int  LANES     = 2 * LEVELS;
    localparam int  CYCLES    = 3 + 16 + 8;

    logic clk = 1'b0;
    always #(PERIOD_NS / 2) clk = ~clk;

    for (genvar lane = 0; lane < LANES; lane++) begin : lanes
        reset_lane #(
            .HOLDS_FROM (7 - lane % LEVELS),
            .LOW_EDGES  (lane < LEVELS ? 1 : 3)
        ) run (.clk(clk));

        initial begin
            #(CYCLES * PERIOD_NS - 2);
            run.report();
        end
    end

    initial begin
        #(CYCLES * PERIOD_NS);
        $display("lanes = %0d", LANES);
        $finish;
    end

endmodule
