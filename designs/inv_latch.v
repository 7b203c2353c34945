// ----------------------------------------------------------------------------
// inv_latch.v    latch and inverters for the Yosys mapping check
// ----------------------------------------------------------------------------

module inv_latch (d, gate_n, a, q, q_n, y);
  input  d;
  input  gate_n;
  input  a;
  output q;
  output q_n;
  output y;

  reg q;

  // Transparent while gate_n is low, as the dlxtn cells are
  always @*
    if (!gate_n)
      q = d;

  assign q_n = ~q;
  assign y   = ~a;
endmodule
