* Corner library with a statistical section only

.LIB mos_tt_stat
  .param sg13g2_lv_nmos_vfbo_norm = 1.0
  .param sg13g2_lv_pmos_vfbo_norm = 1.0
  .include sg13g2_moslv_stat.lib
.ENDL mos_tt_stat
