* drs_nclbit_1: NCL register bit, one TH22 per rail and a balanced NOR2 for KO
.subckt drs_nclbit_1 D0 D1 KI Q0 Q1 KO VDD VSS
* rail 0: Y0 = TH22(D0, KI), Q0 a buffered copy of it
MN1_0 Z0 D0 N1_0 VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MN2_0 N1_0 KI VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MN3_0 Z0 Y0 N2_0 VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MN4_0 N2_0 D0 VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MN5_0 N2_0 KI VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MP1_0 Z0 D0 P1_0 VDD sg13_lv_pmos w=0.96u l=0.13u ng=1 m=1
MP2_0 P1_0 KI VDD VDD sg13_lv_pmos w=0.96u l=0.13u ng=1 m=1
MP3_0 Z0 Y0 P2_0 VDD sg13_lv_pmos w=0.96u l=0.13u ng=1 m=1
MP4_0 P2_0 D0 VDD VDD sg13_lv_pmos w=0.96u l=0.13u ng=1 m=1
MP5_0 P2_0 KI VDD VDD sg13_lv_pmos w=0.96u l=0.13u ng=1 m=1
MN6_0 Q0 Z0 VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MP6_0 Q0 Z0 VDD VDD sg13_lv_pmos w=0.96u l=0.13u ng=1 m=1
MN9_0 Y0 Z0 VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MP9_0 Y0 Z0 VDD VDD sg13_lv_pmos w=0.96u l=0.13u ng=1 m=1
* rail 1: Y1 = TH22(D1, KI), Q1 a buffered copy of it
MN1_1 Z1 D1 N1_1 VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MN2_1 N1_1 KI VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MN3_1 Z1 Y1 N2_1 VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MN4_1 N2_1 D1 VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MN5_1 N2_1 KI VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MP1_1 Z1 D1 P1_1 VDD sg13_lv_pmos w=0.96u l=0.13u ng=1 m=1
MP2_1 P1_1 KI VDD VDD sg13_lv_pmos w=0.96u l=0.13u ng=1 m=1
MP3_1 Z1 Y1 P2_1 VDD sg13_lv_pmos w=0.96u l=0.13u ng=1 m=1
MP4_1 P2_1 D1 VDD VDD sg13_lv_pmos w=0.96u l=0.13u ng=1 m=1
MP5_1 P2_1 KI VDD VDD sg13_lv_pmos w=0.96u l=0.13u ng=1 m=1
MN6_1 Q1 Z1 VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MP6_1 Q1 Z1 VDD VDD sg13_lv_pmos w=0.96u l=0.13u ng=1 m=1
MN9_1 Y1 Z1 VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MP9_1 Y1 Z1 VDD VDD sg13_lv_pmos w=0.96u l=0.13u ng=1 m=1
* KO = NOR(Y0, Y1), gated from the inner rails so that the loads on Q0 and Q1 do
* not enter its delay. Pull-down: one device on each input, under the two inner
* poly columns with KO on the contact between them
MN7_0 KO Y0 VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MN7_1 KO Y1 VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
* pull-up: two series stacks in opposite order, so that Y0 and Y1 each gate one
* device at VDD and one at KO
MP7_0 X0 Y0 VDD VDD sg13_lv_pmos w=0.96u l=0.13u ng=1 m=1
MP8_0 KO Y1 X0 VDD sg13_lv_pmos w=0.96u l=0.13u ng=1 m=1
MP7_1 X1 Y1 VDD VDD sg13_lv_pmos w=0.96u l=0.13u ng=1 m=1
MP8_1 KO Y0 X1 VDD sg13_lv_pmos w=0.96u l=0.13u ng=1 m=1
.ends drs_nclbit_1
