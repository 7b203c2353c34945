* ----------------------------------------------------------------------------
* kit_copies.spice    small kit-style subcircuits for the delvto copies
* ----------------------------------------------------------------------------

.subckt  sky130_fd_pr__nfet_nokit_plain  d g s b  mult=1
+
.param  l = 1 w = 1
+ swx_vth = {0.01*mult}

Msky130_fd_pr__nfet_nokit_plain  d g s b plain_model l = {l} w = {w}
* + delvto = {0.5}
+ delvto = {swx_vth*(0.008*8/l+0.992)}
.model plain_model.1 nmos level = 54 dvt0 = 0
.ends sky130_fd_pr__nfet_nokit_plain

.subckt  sky130_fd_pr__pfet_nokit_number  d g s b
Msky130_fd_pr__pfet_nokit_number d g s b number_model l = {l} w = {w} delvto = 0.02 nf = 1
.model number_model.1 pmos level = 54
.ends

.subckt  sky130_fd_pr__special_nfet_nokit_bare  d g s b
.param  l = 1 w = 1
msky130_fd_pr__special_nfet_nokit_bare d g s b bare_model l = {l}
* Geometry
+ w = {w}
.model bare_model.0 nmos level = 54
.ends sky130_fd_pr__special_nfet_nokit_bare

.subckt  sky130_fd_pr__nfet_nokit_twice  d g s b
Msky130_fd_pr__nfet_nokit_twice d g s b twice_model l = {l} w = {w}
+ delvto = {0.01}
+ delvto = {0.02}
.ends sky130_fd_pr__nfet_nokit_twice

.subckt  sky130_fd_pr__nfet_nokit_outside  d g s b
.param  delvto = {0.01}
Msky130_fd_pr__nfet_nokit_outside d g s b outside_model l = {l} w = {w}
.ends sky130_fd_pr__nfet_nokit_outside

.subckt  sky130_fd_pr__nfet_nokit_nodevice  d g s b
Mother d g s b nodevice_model l = {l} w = {w}
.ends sky130_fd_pr__nfet_nokit_nodevice

.subckt  sky130_fd_pr__nfet_nokit_taken  d g s b dv=1
Msky130_fd_pr__nfet_nokit_taken d g s b taken_model l = {l} w = {w} delvto = {0.01}
.ends sky130_fd_pr__nfet_nokit_taken
