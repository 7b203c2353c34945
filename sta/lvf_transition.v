// ----------------------------------------------------------------------------
// lvf_transition.v    two-stage paths for the transition sigma check
// ----------------------------------------------------------------------------

// Inverter driving an inverter
module lvf_inv_stage (a, y);
  input  a;
  output y;
  wire   stage;

  sky130_fd_sc_hd__inv_1 first  (.A(a),     .Y(stage));
  sky130_fd_sc_hd__inv_1 second (.A(stage), .Y(y));
endmodule

// Latch driving an inverter, timed from GATE_N
module lvf_latch_stage (d, gate_n, y);
  input  d;
  input  gate_n;
  output y;
  wire   stage;

  sky130_fd_sc_hd__dlxtn_1 first  (.D(d), .GATE_N(gate_n), .Q(stage));
  sky130_fd_sc_hd__inv_1   second (.A(stage), .Y(y));
endmodule
