# Widths and lengths in units of 10 nm, delays in ns

# A is nearer the centre, though B is better at tt
[[centred]]
name = "A"
n_width = 40
n_length = 13
p_width = 134
p_length = 13
tt = [110.0, 100.0]
ss = [970.0, 1000.0]

[[centred]]
name = "B"
n_width = 60
n_length = 20
p_width = 134
p_length = 13
tt = [102.0, 100.0]
ss = [880.0, 1000.0]

# A is off centre by 0.0099 in ln against a perfect B, but faster at ss
[[tie]]
name = "A"
n_width = 30
n_length = 20
p_width = 134
p_length = 13
tt = [100.99493, 100.0]
ss = [500.0, 500.0]

[[tie]]
name = "B"
n_width = 100
n_length = 13
p_width = 120
p_length = 13
tt = [100.0, 100.0]
ss = [1000.0, 1000.0]

# A is off centre by 0.0101 in ln, just past the tie
[[past_tie]]
name = "A"
n_width = 30
n_length = 20
p_width = 134
p_length = 13
tt = [101.01512, 100.0]
ss = [500.0, 500.0]

[[past_tie]]
name = "B"
n_width = 100
n_length = 13
p_width = 120
p_length = 13
tt = [100.0, 100.0]
ss = [1000.0, 1000.0]

# The perfect candidate A is moved past one limit at a time by the tests
[[limits]]
name = "A"
n_width = 106
n_length = 55
p_width = 134
p_length = 13
tt = [100.0, 100.0]
ss = [1000.0, 1000.0]

[[limits]]
name = "B"
n_width = 50
n_length = 13
p_width = 100
p_length = 13
tt = [120.0, 100.0]
ss = [1000.0, 1000.0]
