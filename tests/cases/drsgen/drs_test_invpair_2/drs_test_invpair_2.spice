* drs_test_invpair_2: a two-finger inverter on each rail, one the mirror image of the other
.subckt drs_test_invpair_2 A0 A1 Y0 Y1 VDD VSS
MN0A Y0 A0 VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MN0B Y0 A0 VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MP0A Y0 A0 VDD VDD sg13_lv_pmos w=0.78u l=0.13u ng=1 m=1
MP0B Y0 A0 VDD VDD sg13_lv_pmos w=0.78u l=0.13u ng=1 m=1
MN1A Y1 A1 VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MN1B Y1 A1 VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MP1A Y1 A1 VDD VDD sg13_lv_pmos w=0.78u l=0.13u ng=1 m=1
MP1B Y1 A1 VDD VDD sg13_lv_pmos w=0.78u l=0.13u ng=1 m=1
.ends drs_test_invpair_2
