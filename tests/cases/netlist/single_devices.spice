* ----------------------------------------------------------------------------
* single_devices.spice    one transistor per cell for the polarity runs
* ----------------------------------------------------------------------------

.subckt nfet_01v8_w0p42 d g s b
X1 d g s b sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends nfet_01v8_w0p42

.subckt nfet_01v8_w1p00 d g s b
X1 d g s b sky130_fd_pr__nfet_01v8 w=1.0 l=0.15
.ends nfet_01v8_w1p00

.subckt pfet_01v8_hvt_w0p42 d g s b
X1 d g s b sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
.ends pfet_01v8_hvt_w0p42

.subckt pfet_01v8_hvt_w1p00 d g s b
X1 d g s b sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
.ends pfet_01v8_hvt_w1p00
