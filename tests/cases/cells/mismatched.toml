# The pull-up is gated by B, not A, so the stage fights at A=1 B=0 and floats at A=0 B=1.
name = "case_mismatched"
function = "Y = !A"
neighbour = "sg13g2_nand2_1"
ports = ["Y", "A", "B", "VDD", "VSS"]

[pins.Y]
direction = "output"
function = "!A"

[pins.A]
direction = "input"

[pins.B]
direction = "input"

[pins.VDD]
direction = "inout"
use = "power"

[pins.VSS]
direction = "inout"
use = "ground"

[[stage]]
output = "Y"
pull_down = "MN0:A"
pull_up = "MP0:B"
