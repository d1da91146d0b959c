[[spec]]
name = "zt_inv_1_ratio_min"
figure = "ratio_zt_inv_1.ratio_min"
min = 0.8

[[spec]]
name = "zt_inv_1_ratio_max"
figure = "ratio_zt_inv_1.ratio_max"
max = 1.25

[[spec]]
name = "zt_inv_1_ratio_min_again"
figure = "ratio_zt_inv_1.ratio_min"
min = 1.1
