kind = "cells"
kit = "nokit"

[[corner]]
name = "tt_0p30V_25C"
process = "tt"
vdd = 0.30
temp = 25

[[corner]]
name = "fs_0p30V_25C"
process = "fs"
vdd = 0.30
temp = 25
