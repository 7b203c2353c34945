* ----------------------------------------------------------------------------
* no_ends.spice    cell without its .ends line
* ----------------------------------------------------------------------------

.subckt no_ends A Y VGND VNB
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
