# Three stages in a ring, each an inverter while CLK and D are low. RESET_B gates only the output stage.
# The [flipflop] table and the inputs' devices only let the description load.
name = "case_ring"
function = "Y oscillates"
neighbour = "sg13g2_dfrbp_1"
ports = ["Y", "CLK", "D", "RESET_B", "VDD", "VSS"]

[pins.Y]
direction = "output"
function = "IQ"

[pins.CLK]
direction = "input"

[pins.D]
direction = "input"

[pins.RESET_B]
direction = "input"

[pins.VDD]
direction = "inout"
use = "power"

[pins.VSS]
direction = "inout"
use = "ground"

[flipflop]
clocked_on = "CLK"
next_state = "D"
clear = "!RESET_B"

[[stage]]
output = "r1"
pull_down = "MN0:r3 | MN4:CLK"
pull_up = "MP0:r3 & MP4:CLK"

[[stage]]
output = "r2"
pull_down = "MN1:r1 | MN5:D"
pull_up = "MP1:r1 & MP5:D"

[[stage]]
output = "r3"
pull_down = "MN2:r2"
pull_up = "MP2:r2"

[[stage]]
output = "Y"
pull_down = "MN3:r3 & MN6:RESET_B"
pull_up = "MP3:r3 | MP6:RESET_B"
