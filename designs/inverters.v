// ----------------------------------------------------------------------------
// inverters.v    two inverters for the Yosys mapping check
// ----------------------------------------------------------------------------

module inverters (a, b, y, z);
  input  a;
  input  b;
  output y;
  output z;

  assign y = ~a;
  assign z = ~b;
endmodule
