* ----------------------------------------------------------------------------
* no_width.spice    device line without w
* ----------------------------------------------------------------------------

.subckt no_width A Y VGND VNB
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 l=0.15
.ends no_width
