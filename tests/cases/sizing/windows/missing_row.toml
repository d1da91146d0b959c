# Rows for another cell only
[[spec]]
name = "zt_inv_2_ratio_min"
figure = "ratio_zt_inv_2.ratio_min"
min = 0.8

[[spec]]
name = "zt_inv_2_ratio_max"
figure = "ratio_zt_inv_2.ratio_max"
max = 1.25
