# ----------------------------------------------------------------------------
# one_source.toml    corner table reading one header file
# ----------------------------------------------------------------------------

kit_liberty = "$CORNER_KIT/sky130_fd_sc_hd__{name}.lib"
header_from = ["ss_100C_1v60"]

[[corner]]
name      = "cold40"
process   = "ss"
vdd       = 1.60
temp      = -40
kit       = "ss_n40C_1v60"
label     = ""

[[corner]]
name      = "hot100"
process   = "ss"
vdd       = 1.60
temp      = 100
kit       = "ss_100C_1v60"
label     = ""

[[corner]]
name      = "hot125"
process   = "ss"
vdd       = 1.60
temp      = 125
kit       = ""
label     = "automotive grade 1"

[[corner]]
name      = "hot150"
process   = "ss"
vdd       = 1.60
temp      = 150
kit       = ""
label     = "model extrapolation"
