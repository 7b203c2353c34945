// ----------------------------------------------------------------------------
// flop.v    one flip-flop for the Yosys mapping check
// ----------------------------------------------------------------------------

module flop (clk, d, reset_b, q);
  input  clk;
  input  d;
  input  reset_b;
  output q;

  reg q;

  // Cleared while reset_b is low, as the dfrtp cells are
  always @(posedge clk or negedge reset_b)
    if (!reset_b)
      q <= 1'b0;
    else
      q <= d;
endmodule
