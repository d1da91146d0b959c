name = "case_buffer2"
function = "X = A"
neighbour = "sg13g2_buf_2"
ports = ["A", "X", "VSS", "VDD"]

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
output = "n1"
pull_down = "MN0:A"
pull_up = "MP0:A"

[[stage]]
output = "X"
pull_down = "MN1:n1"
pull_up = "MP1:n1"
