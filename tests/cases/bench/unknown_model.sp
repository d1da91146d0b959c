* zt_nand2_1 whose pull-down devices name a model that the kit does not have
.SUBCKT zt_nand2_1 Y A B VDD VSS
XMN0 Y A n_MN0_MN1 VSS sg13_lv_nmos_missing w=0.73u l=0.13u ng=1
XMN1 n_MN0_MN1 B VSS VSS sg13_lv_nmos_missing w=0.96u l=0.13u ng=1
XMP0 Y A VDD VDD sg13_lv_pmos w=0.34u l=0.13u ng=1
XMP1 Y B VDD VDD sg13_lv_pmos w=0.34u l=0.13u ng=1
.ENDS
