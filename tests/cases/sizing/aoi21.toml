name = "case_aoi21"
function = "Y = !((A1 & A2) | B1)"
neighbour = "sg13g2_a21oi_1"
ports = ["Y", "A1", "A2", "B1", "VDD", "VSS"]

[pins.Y]
direction = "output"
function = "!((A1 & A2) | B1)"

[pins.A1]
direction = "input"

[pins.A2]
direction = "input"

[pins.B1]
direction = "input"

[pins.VDD]
direction = "inout"
use = "power"

[pins.VSS]
direction = "inout"
use = "ground"

[[stage]]
output = "Y"
pull_down = "MN0:A1 & MN1:A2 | MN2:B1"
pull_up = "(MP0:A1 | MP1:A2) & MP2:B1"
