kind = "cells"
kit = "ihp-sg13g2"

[[corner]]
name = "tt_0p30V_25C"
process = "tt"
temp = 25

[[corner]]
name = "fs_0p30V_25C"
process = "fs"
vdd = 0.30
temp = 25
