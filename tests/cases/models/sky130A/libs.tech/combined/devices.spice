* Made-up device models in the kit's form
.option scale=1.0u
.param
+ sw_vth_n = 0.01
* a comment between continuation lines
+ sw_vth_p = 0.02
.model dio d is=1e-15
.include "unused.spice"

.subckt sky130_fd_pr__nfet_01v8 d g s b mult=1
.param l=1 w=1
Msky130_fd_pr__nfet_01v8 d g s b nshort_model l={l} w={w}
+ delvto = {sw_vth_n}
.model nshort_model.1 nmos level=54
+ lmin=0.15 lmax=1 wmin=0.36 wmax=0.5
.model nshort_model.2 nmos level=54
+ lmin=0.15 lmax=1 wmin=0.5 wmax=1.0
.model nshort_model.3 nmos level=54
+ lmin=0.15 lmax=1 wmin=1.0 wmax=7.0
.ends sky130_fd_pr__nfet_01v8

.subckt sky130_fd_pr__pfet_01v8_hvt d g s b mult=1
Msky130_fd_pr__pfet_01v8_hvt d g s bi phighvt_model l=0.15 w=1
Xwell bi b sky130_fd_pr__pfet_well
.model phighvt_model.1 pmos level=54
+ delvto = {sw_vth_p}
.model phighvt_model.2 pmos level=54
.ends sky130_fd_pr__pfet_01v8_hvt

.subckt sky130_fd_pr__pfet_well a b
Rwell a b 10
.ends sky130_fd_pr__pfet_well
