// Registers and logic for the mapping check
//
// Two 2-bit register banks and one latch clear while reset_n is low. The
// first bank takes a XOR b on the rising edge of clk, the second takes the
// sum of the first bank and a, and the latch is transparent while clk is
// high and follows the AND of the first bank's bits. goagelib's library maps
// the registers and the latch, and the kit's library maps the logic.

module map (
  input  wire       clk,
  input  wire       reset_n,
  input  wire [1:0] a,
  input  wire [1:0] b,
  output reg  [1:0] q,
  output reg        latched
);

  reg [1:0] first;

  // first bank
  always @(posedge clk or negedge reset_n)
    if (!reset_n)
      first <= 2'b00;
    else
      first <= a ^ b;

  // second bank
  always @(posedge clk or negedge reset_n)
    if (!reset_n)
      q <= 2'b00;
    else
      q <= first + a;

  // transparent-high latch
  always @*
    if (!reset_n)
      latched = 1'b0;
    else if (clk)
      latched = first[0] & first[1];

endmodule
