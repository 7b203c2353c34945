* Made-up device that no cell reaches
.subckt sky130_fd_pr__nfet_g5v0d10v5 d g s b
Mthick d g s b thick_model l=0.5 w=1
.model thick_model.1 nmos level=54
.ends sky130_fd_pr__nfet_g5v0d10v5
