* drs_test_aoi22: Y = !(A1 & A2 | B1 & B2) on one rail
.subckt drs_test_aoi22 A1 A2 B1 B2 Y VDD VSS
MN0 Y A1 N1 VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MN1 N1 A2 VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MN2 Y B1 N2 VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MN3 N2 B2 VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MP0 P1 A1 VDD VDD sg13_lv_pmos w=0.78u l=0.13u ng=1 m=1
MP1 P1 A2 VDD VDD sg13_lv_pmos w=0.78u l=0.13u ng=1 m=1
MP2 Y B1 P1 VDD sg13_lv_pmos w=0.78u l=0.13u ng=1 m=1
MP3 Y B2 P1 VDD sg13_lv_pmos w=0.78u l=0.13u ng=1 m=1
.ends drs_test_aoi22
