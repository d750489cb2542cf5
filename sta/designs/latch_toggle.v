// One toggling latch
//
// cell is the kit latch sg13g2_dlhrq_1, whose gate, reset and data pins each
// come from a port of their own so that the power script can set each one's
// activity.

module latch_toggle (
  input  wire d,
  input  wire gate,
  input  wire reset_n,
  output wire q
);

  sg13g2_dlhrq_1 cell (.D(d), .GATE(gate), .RESET_B(reset_n), .Q(q));

endmodule
