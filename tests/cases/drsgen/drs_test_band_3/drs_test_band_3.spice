* drs_test_band_3: two NAND2 rails of D and KI, whose band pair Q0/Q1 gates no transistor
.subckt drs_test_band_3 D0 D1 KI Q0 Q1 VDD VSS
MN1_0 Q0 D0 N1_0 VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MN2_0 N1_0 KI VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MP1_0 Q0 D0 VDD VDD sg13_lv_pmos w=0.90u l=0.13u ng=1 m=1
MP2_0 Q0 KI VDD VDD sg13_lv_pmos w=0.90u l=0.13u ng=1 m=1
MN1_1 Q1 D1 N1_1 VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MN2_1 N1_1 KI VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MP1_1 Q1 D1 VDD VDD sg13_lv_pmos w=0.90u l=0.13u ng=1 m=1
MP2_1 Q1 KI VDD VDD sg13_lv_pmos w=0.90u l=0.13u ng=1 m=1
.ends drs_test_band_3
