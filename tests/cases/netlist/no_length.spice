* ----------------------------------------------------------------------------
* no_length.spice    device line without l
* ----------------------------------------------------------------------------

.subckt no_length A Y VGND VNB
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42
.ends no_length
