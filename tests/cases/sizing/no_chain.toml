# A ring that no input reaches. The inputs gate only a stage whose output drives nothing,
# so no chain of stages leads from an input to the output.
# The [flipflop] table only lets the description load.
name = "no_chain"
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
pull_down = "MN0:r3"
pull_up = "MP0:r3"

[[stage]]
output = "r2"
pull_down = "MN1:r1"
pull_up = "MP1:r1"

[[stage]]
output = "r3"
pull_down = "MN2:r2"
pull_up = "MP2:r2"

[[stage]]
output = "Y"
pull_down = "MN3:r3"
pull_up = "MP3:r3"

[[stage]]
output = "spare"
pull_down = "MN4:CLK & MN5:D & MN6:RESET_B"
pull_up = "MP4:CLK | MP5:D | MP6:RESET_B"
