* ----------------------------------------------------------------------------
* gate_collision.spice    cell already holding a net named g_X0
* ----------------------------------------------------------------------------

.subckt gate_collision A Y VGND VNB
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X1 g_X0 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends gate_collision
