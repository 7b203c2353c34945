# ----------------------------------------------------------------------------
# own_pairs.toml    short rings judged against the cell's own pair
# ----------------------------------------------------------------------------

[[case]]
cell   = "sky130_fd_sc_hd__dlclkp_2"
corner = "hot125"
stages = 5

[[case]]
cell   = "sky130_fd_sc_hd__dlclkp_2"
corner = "cold40"
stages = 5

[[case]]
cell   = "sky130_fd_sc_hd__sdlclkp_4"
corner = "hot125"
stages = 5

[[case]]
cell   = "sky130_fd_sc_hd__sdlclkp_4"
corner = "cold40"
stages = 5
