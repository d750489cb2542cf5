// Register with asynchronous active-low reset
//
// Each bit clears while reset_n is low and takes d on the rising edge of clk.
// The design holds no other logic, so a library of flip-flops alone maps it.

module map (
  input  wire       clk,
  input  wire       reset_n,
  input  wire [1:0] d,
  output reg  [1:0] q
);

  always @(posedge clk or negedge reset_n)
    if (!reset_n)
      q <= 2'b00;
    else
      q <= d;

endmodule
