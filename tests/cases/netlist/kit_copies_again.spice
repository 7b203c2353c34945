* ----------------------------------------------------------------------------
* kit_copies_again.spice    second definition and an unended subcircuit
* ----------------------------------------------------------------------------

.subckt  sky130_fd_pr__nfet_nokit_plain  d g s b
Msky130_fd_pr__nfet_nokit_plain d g s b plain_model l = {l} w = {w} delvto = {0.03}
.ends sky130_fd_pr__nfet_nokit_plain

.subckt  sky130_fd_pr__pfet_nokit_open  d g s b
Msky130_fd_pr__pfet_nokit_open d g s b open_model l = {l} w = {w} delvto = {0.03}
