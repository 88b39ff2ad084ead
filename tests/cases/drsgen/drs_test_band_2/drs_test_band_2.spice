* drs_test_band_2: a balanced NOR2 of the rails Q0 and Q1, whose gates fill every column out to column 0
.subckt drs_test_band_2 Q0 Q1 KO VDD VSS
MN7_0 KO Q0 VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MN7_1 KO Q1 VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MP7_0 X0 Q0 VDD VDD sg13_lv_pmos w=0.90u l=0.13u ng=1 m=1
MP8_0 KO Q1 X0 VDD sg13_lv_pmos w=0.90u l=0.13u ng=1 m=1
MP7_1 X1 Q1 VDD VDD sg13_lv_pmos w=0.90u l=0.13u ng=1 m=1
MP8_1 KO Q0 X1 VDD sg13_lv_pmos w=0.90u l=0.13u ng=1 m=1
.ends drs_test_band_2
