// ----------------------------------------------------------------------------
// lvf_path.v    one-cell paths for the LVF load check
// ----------------------------------------------------------------------------

// Inverter, timed from A to Y
module lvf_inv (a, y);
  input  a;
  output y;

  sky130_fd_sc_hd__inv_1 cell (.A(a), .Y(y));
endmodule

// Latch, timed from GATE_N to Q
module lvf_latch (d, gate_n, q);
  input  d;
  input  gate_n;
  output q;

  sky130_fd_sc_hd__dlxtn_1 cell (.D(d), .GATE_N(gate_n), .Q(q));
endmodule
