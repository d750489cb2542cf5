// Kit logic between two goagelib flip-flops
//
// ff1 captures a and drives a NAND with b, whose output an inverter takes
// to the data pin of ff2. The flip-flops come from goagelib's library and
// the two gates from the kit's.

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
  sg13g2_dfrbp_2 ff2 (.CLK(clk), .D(data), .RESET_B(reset_n), .Q(q), .Q_N());

endmodule
