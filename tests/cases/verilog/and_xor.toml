name = "and_xor"
function = "Y = A & (B ^ C)"
neighbour = "none"
ports = ["Y", "A", "B", "C", "VDD", "VSS"]

# Liberty binds ^ tighter than &, so this is A & (B ^ C)
[pins.Y]
direction = "output"
function = "A & B ^ C"

[pins.A]
direction = "input"

[pins.B]
direction = "input"

[pins.C]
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
output = "C_N"
pull_down = "MN2:C"
pull_up = "MP2:C"

# Low when B and C differ
[[stage]]
output = "SAME"
pull_down = "MN3:B & MN4:C_N | MN5:B_N & MN6:C"
pull_up = "(MP3:B | MP4:C_N) & (MP5:B_N | MP6:C)"

[[stage]]
output = "Y"
pull_down = "MN7:A_N | MN8:SAME"
pull_up = "MP7:A_N & MP8:SAME"
