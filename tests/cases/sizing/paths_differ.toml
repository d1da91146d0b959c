name = "case_paths_differ"
function = "Y = !(D & (A | (B & C)))"
neighbour = "sg13g2_a221oi_1"
ports = ["Y", "A", "B", "C", "D", "VDD", "VSS"]

[pins.Y]
direction = "output"
function = "!(D & (A | (B & C)))"

[pins.A]
direction = "input"

[pins.B]
direction = "input"

[pins.C]
direction = "input"

[pins.D]
direction = "input"

[pins.VDD]
direction = "inout"
use = "power"

[pins.VSS]
direction = "inout"
use = "ground"

# The P network's three paths differ after Algorithm 1: MP3 alone carries what the whole
# branch beside it carries with both MP1 and MP2 on.
[[stage]]
output = "Y"
pull_down = "(MN0:A | MN1:B & MN2:C) & MN3:D"
pull_up = "MP0:A & (MP1:B | MP2:C) | MP3:D"
drive = 2
