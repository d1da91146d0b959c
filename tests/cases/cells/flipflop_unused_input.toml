# The flip-flop with a SET_B input that no device of its stages reads.
name = "flipflop_unused_input"
function = "Q = D at the rising edge of CLK, Q = 0 while RESET_B is low, Q_N = !Q"
neighbour = "sg13g2_dfrbp_1"
ports = ["Q", "Q_N", "CLK", "D", "RESET_B", "SET_B", "VDD", "VSS"]

[pins.Q]
direction = "output"
function = "IQ"

[pins.Q_N]
direction = "output"
function = "IQN"

[pins.CLK]
direction = "input"

[pins.D]
direction = "input"

[pins.RESET_B]
direction = "input"

[pins.SET_B]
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
output = "a"
pull_down = "MN0:b & MN1:dn"
pull_up = "MP0:b | MP1:dn"

[[stage]]
output = "b"
pull_down = "MN2:CLK & MN3:a & MN4:RESET_B"
pull_up = "MP2:CLK | MP3:a | MP4:RESET_B"

[[stage]]
output = "c"
pull_down = "MN5:CLK & MN6:b & MN7:dn"
pull_up = "MP5:CLK | MP6:b | MP7:dn"

[[stage]]
output = "dn"
pull_down = "MN8:D & MN9:c & MN10:RESET_B"
pull_up = "MP8:D | MP9:c | MP10:RESET_B"

[[stage]]
output = "iq"
pull_down = "MN11:b & MN12:iqn"
pull_up = "MP11:b | MP12:iqn"

[[stage]]
output = "iqn"
pull_down = "MN13:c & MN14:iq & MN15:RESET_B"
pull_up = "MP13:c | MP14:iq | MP15:RESET_B"

[[stage]]
output = "Q"
pull_down = "MN16:iqn"
pull_up = "MP16:iqn"

[[stage]]
output = "Q_N"
pull_down = "MN17:iq"
pull_up = "MP17:iq"
