* ----------------------------------------------------------------------------
* unknown_kind.spice    device of a model that is not a MOSFET
* ----------------------------------------------------------------------------

.subckt unknown_kind A Y VGND VNB
X0 Y A VGND VNB sky130_fd_pr__qfet_01v8 w=0.42 l=0.15
.ends unknown_kind
