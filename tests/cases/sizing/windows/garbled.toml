[[spec]
name = "zt_inv_1_ratio_min"
