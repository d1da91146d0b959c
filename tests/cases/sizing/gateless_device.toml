name = "gateless_device"
function = "Y = !A"
neighbour = "sg13g2_inv_1"
ports = ["Y", "A", "VDD", "VSS"]

[pins.Y]
direction = "output"
function = "!A"

[pins.A]
direction = "input"

[pins.VDD]
direction = "inout"
use = "power"

[pins.VSS]
direction = "inout"
use = "ground"

[[stage]]
output = "Y"
pull_down = "MN0:A & MN1"
pull_up = "MP0:A"
