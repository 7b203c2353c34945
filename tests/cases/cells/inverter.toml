# ----------------------------------------------------------------------------
# inverter.toml    inverter that parses cleanly
# ----------------------------------------------------------------------------

name       = "inverter"
footprint  = "inverter"
inputs     = ["A"]
outputs    = ["Y"]
load_index = [0.0005, 0.001, 0.002, 0.005, 0.01, 0.02, 0.05]

[pin.A]
direction = "input"

[pin.Y]
direction = "output"
function  = "!A"

[[arc]]
name    = "A_Y"
related = "A"
pin     = "Y"
sense   = "negative_unate"
type    = "combinational"

[stimulus]
start = {A = 0}
steps = [
  {pin = "A", to = 1, arc = "A_Y", edge = "fall"},
  {pin = "A", to = 0, arc = "A_Y", edge = "rise"},
]

[estimate]
delay_ns   = 0.3
drive_kohm = 10.0
edge_ps    = 40.0
edge_kohm  = 8.5
