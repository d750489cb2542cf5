// The recipe's design with a second flip-flop that goagelib doesn't hold
//
// ff2 is the kit's sg13g2_dfrbpq_1, which the recipe must refuse, since
// at the aged corner it would be timed on the kit's fresh tables.

module beside_kit (
  input  wire clk,
  input  wire reset_n,
  input  wire a,
  input  wire b,
  output wire q
);

  wire launch_q, nand_y, data;

  sg13g2_dfrbp_2 ff1 (.CLK(clk), .D(a), .RESET_B(reset_n), .Q(launch_q), .Q_N());
  sg13g2_nand2_1 g1 (.A(launch_q), .B(b), .Y(nand_y));
  sg13g2_inv_1 g2 (.A(nand_y), .Y(data));
  sg13g2_dfrbpq_1 ff2 (.CLK(clk), .D(data), .RESET_B(reset_n), .Q(q));

endmodule
