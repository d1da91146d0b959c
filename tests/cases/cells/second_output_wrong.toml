# Y is right. The function of X is that of Y, while its stage buffers A.
name = "second_output_wrong"
function = "Y = !A, X = A"
neighbour = "sg13g2_inv_1"
ports = ["Y", "X", "A", "VDD", "VSS"]

[pins.Y]
direction = "output"
function = "!A"

[pins.X]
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
pull_down = "MN0:A"
pull_up = "MP0:A"

[[stage]]
output = "X"
pull_down = "MN1:Y"
pull_up = "MP1:Y"
