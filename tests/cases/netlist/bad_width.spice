* ----------------------------------------------------------------------------
* bad_width.spice    device line whose w is not a number
* ----------------------------------------------------------------------------

.subckt bad_width A Y VGND VNB
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=wide l=0.15
.ends bad_width
