// ----------------------------------------------------------------------------
// level_ctrl_cosim.sv   Vector ports of level_ctrl for d_cosim
// ----------------------------------------------------------------------------

// The generated d_cosim wrapper orders scalar ports by its own rules, so the
// controller is reached through one input vector and one output vector. Bit
// index 0 of each XSPICE port list is the vector's most significant bit.
module level_ctrl_cosim (
    input  logic [2:0] din,
    output logic [9:0] dout
);

    level_ctrl controller (
        .clk      (din[2]),
        .tm       (din[1]),
        .flip     (din[0]),
        .code     (dout[9:3]),
        .rr_en    (dout[2]),
        .rr_write (dout[1]),
        .det_clr  (dout[0])
    );

endmodule
