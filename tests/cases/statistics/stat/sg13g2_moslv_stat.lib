* Statistical parameters, one sigma each
.param num_sigmas=1

* The kit leaves out the comma after the sigma of pmos muew
.param mc_sg13g2_lv_nmos_vfbo     ='gauss(sg13g2_lv_nmos_vfbo_norm ,    0.0050, num_sigmas)'
.param mc_sg13g2_lv_nmos_ctl      ='gauss(sg13g2_lv_nmos_ctl_norm,      0.1562, num_sigmas)'
.param mc_sg13g2_lv_pmos_muew     ='gauss(sg13g2_lv_pmos_muew_norm,     0.0235  num_sigmas)'
.param mc_sg13g2_lv_pmos_dphiblw  ='gauss(sg13g2_lv_pmos_dphiblw_norm,  1.0e-9, num_sigmas)'
