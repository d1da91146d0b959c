# A buffer whose output stage is listed before the stage that drives its gate.
name = "stages_out_of_order"
function = "X = A"
neighbour = "sg13g2_buf_1"
ports = ["X", "A", "VDD", "VSS"]

[pins.X]
direction = "output"
function = "A"

[pins.A]
direction = "input"

[pins.VDD]
direction = "inout"
use = "power"

[pins.VSS]
direction = "inout"
use = "ground"

[[stage]]
output = "X"
pull_down = "MN1:an"
pull_up = "MP1:an"

[[stage]]
output = "an"
pull_down = "MN0:A"
pull_up = "MP0:A"
