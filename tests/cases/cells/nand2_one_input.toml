# The nand2 with both devices of each network gated by A, while B stays a pin.
name = "nand2_one_input"
function = "Y = !(A & B)"
neighbour = "sg13g2_nand2_1"
ports = ["Y", "A", "B", "VDD", "VSS"]

[pins.Y]
direction = "output"
function = "!(A & B)"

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
pull_down = "MN0:A & MN1:A"
pull_up = "MP0:A | MP1:A"
