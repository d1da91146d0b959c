name = "case_xor2"
function = "X = A ^ B"
neighbour = "sg13g2_xor2_1"
ports = ["X", "A", "B", "VDD", "VSS"]

[pins.X]
direction = "output"
function = "A ^ B"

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
output = "A_N"
pull_down = "MN0:A"
pull_up = "MP0:A"

[[stage]]
output = "B_N"
pull_down = "MN1:B"
pull_up = "MP1:B"

[[stage]]
output = "X"
pull_down = "MN2:A & MN3:B | MN4:A_N & MN5:B_N"
pull_up = "(MP2:A | MP3:B) & (MP4:A_N | MP5:B_N)"
