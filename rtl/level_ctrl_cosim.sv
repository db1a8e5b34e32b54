// ----------------------------------------------------------------------------
// level_ctrl_cosim.sv   Vector ports of level_ctrl for d_cosim
// ----------------------------------------------------------------------------

// The generated d_cosim wrapper orders scalar ports by its own rules, so the
// controller is reached through one input vector and one output vector. Bit
// index 0 of each XSPICE port list is the vector's most significant bit.
module level_ctrl_cosim (
    input  logic [3:0]  din,
    output logic [11:0] dout
);

    level_ctrl controller (
        .clk      (din[3]),
        .tm       (din[2]),
        .flip     (din[1]),
        .por_n    (din[0]),
        .code     (dout[11:5]),
        .rr_en    (dout[4]),
        .rr_write (dout[3]),
        .det_clr  (dout[2]),
        .tm_hold  (dout[1]),
        .rr_reset (dout[0])
    );

endmodule
