* drs_test_aoi21: Y = !(A1 & A2 | B) on one rail
* the device order steers the solver, and this order led it to put the pads of A2, A1 and B on one track
.subckt drs_test_aoi21 A1 A2 B Y VDD VSS
MP2 Y B P1 VDD sg13_lv_pmos w=0.78u l=0.13u ng=1 m=1
MN1 N1 A2 VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MN2 Y B VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MN0 Y A1 N1 VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MP1 P1 A2 VDD VDD sg13_lv_pmos w=0.78u l=0.13u ng=1 m=1
MP0 P1 A1 VDD VDD sg13_lv_pmos w=0.78u l=0.13u ng=1 m=1
.ends drs_test_aoi21
