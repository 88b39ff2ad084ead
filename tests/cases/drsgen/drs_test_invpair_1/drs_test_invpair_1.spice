* drs_test_invpair_1: an inverter on each rail, one the mirror image of the other
.subckt drs_test_invpair_1 A0 A1 Y0 Y1 VDD VSS
MN0 Y0 A0 VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MP0 Y0 A0 VDD VDD sg13_lv_pmos w=0.78u l=0.13u ng=1 m=1
MN1 Y1 A1 VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MP1 Y1 A1 VDD VDD sg13_lv_pmos w=0.78u l=0.13u ng=1 m=1
.ends drs_test_invpair_1
