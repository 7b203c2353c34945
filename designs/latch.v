// ----------------------------------------------------------------------------
// latch.v    one latch for the Yosys mapping check
// ----------------------------------------------------------------------------

module latch (d, gate_n, q);
  input  d;
  input  gate_n;
  output q;

  reg q;

  // Transparent while gate_n is low, as the dlxtn cells are
  always @*
    if (!gate_n)
      q = d;
endmodule
