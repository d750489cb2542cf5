// One toggling flip-flop
//
// ff captures d on every rising edge of clk, with the active-low reset held
// inactive from outside. Both outputs drive ports, so that each carries the
// load that the power script sets.

module toggle (
  input  wire clk,
  input  wire d,
  input  wire reset_n,
  output wire q,
  output wire q_n
);

  sg13g2_dfrbp_2 ff (.CLK(clk), .D(d), .RESET_B(reset_n), .Q(q), .Q_N(q_n));

endmodule
