// dco_ctrl with one input vector for ngspice d_cosim, which maps instance nodes MSB first.
// T leaves in two 32-bit halves because the d_cosim shim tests output bits with an int shift,
// so bits 32 to 63 of a wider port read back as bits 0 to 31. rtl/logic.mk checks that the
// halves keep this order in the built model.

module dco_ctrl_cosim (
  input  wire [20:0] din,        // clk, rst_n, dwa, word[17:0]
  output wire [31:0] dout_high,  // T[63:32]
  output wire [31:0] dout_low    // T[31:0]
);

  dco_ctrl control (
    .clk   (din[20]),
    .rst_n (din[19]),
    .dwa   (din[18]),
    .word  (din[17:0]),
    .t     ({dout_high, dout_low})
  );

endmodule
