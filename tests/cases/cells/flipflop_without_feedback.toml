name = "case_inverter_flipflop"
function = "Y = !A"
neighbour = "sg13g2_inv_1"
ports = ["Y", "A", "VDD", "VSS"]

[pins.Y]
direction = "output"
function = "IQ"

[pins.A]
direction = "input"

[pins.VDD]
direction = "inout"
use = "power"

[pins.VSS]
direction = "inout"
use = "ground"

[flipflop]
clocked_on = "A"
next_state = "A"
clear = "A"

[[stage]]
output = "Y"
pull_down = "MN0:A"
pull_up = "MP0:A"
