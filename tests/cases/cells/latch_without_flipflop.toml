name = "case_latch"
function = "Q = 1 while S_B is low, Q = 0 while R_B is low"
neighbour = "sg13g2_dfrbp_1"
ports = ["Q", "S_B", "R_B", "VDD", "VSS"]

[pins.Q]
direction = "output"
function = "IQ"

[pins.S_B]
direction = "input"

[pins.R_B]
direction = "input"

[pins.VDD]
direction = "inout"
use = "power"

[pins.VSS]
direction = "inout"
use = "ground"

[[stage]]
output = "m"
pull_down = "MN0:S_B & MN1:mn"
pull_up = "MP0:S_B | MP1:mn"

[[stage]]
output = "mn"
pull_down = "MN2:R_B & MN3:m"
pull_up = "MP2:R_B | MP3:m"

[[stage]]
output = "Q"
pull_down = "MN4:mn"
pull_up = "MP4:mn"
