* drs_test_bufpair_1: a buffer of two inverters on each rail, one rail the mirror image of the other
.subckt drs_test_bufpair_1 D0 D1 Q0 Q1 VDD VSS
MN1_0 Q0B D0 VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MP1_0 Q0B D0 VDD VDD sg13_lv_pmos w=0.78u l=0.13u ng=1 m=1
MN2_0 Q0 Q0B VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MP2_0 Q0 Q0B VDD VDD sg13_lv_pmos w=0.78u l=0.13u ng=1 m=1
MN1_1 Q1B D1 VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MP1_1 Q1B D1 VDD VDD sg13_lv_pmos w=0.78u l=0.13u ng=1 m=1
MN2_1 Q1 Q1B VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MP2_1 Q1 Q1B VDD VDD sg13_lv_pmos w=0.78u l=0.13u ng=1 m=1
.ends drs_test_bufpair_1
