// Timed path between two flip-flops
//
// ff1 captures d and drives the data pin of ff2, and both share the clock
// and the active-low reset. The path from ff1 CLK to ff2 D is the one timed.

module path (
  input  wire clk,
  input  wire reset_n,
  input  wire d,
  output wire q
);

  wire ff2_d;

  sg13g2_dfrbp_2 ff1 (.CLK(clk), .D(d), .RESET_B(reset_n), .Q(ff2_d), .Q_N());
  sg13g2_dfrbp_2 ff2 (.CLK(clk), .D(ff2_d), .RESET_B(reset_n), .Q(q), .Q_N());

endmodule
