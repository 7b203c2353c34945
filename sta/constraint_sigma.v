// ----------------------------------------------------------------------------
// constraint_sigma.v    two flip-flops for the constraint sigma check
// ----------------------------------------------------------------------------

// Launch flop driving the capture flop's D, both on clk
module constraint_sigma (clk, d, q);
  input  clk;
  input  d;
  output q;
  wire   stage;

  sky130_fd_sc_hd__dfrtp_1 launch  (.CLK(clk), .D(d),     .RESET_B(1'b1), .Q(stage));
  sky130_fd_sc_hd__dfrtp_1 capture (.CLK(clk), .D(stage), .RESET_B(1'b1), .Q(q));
endmodule
