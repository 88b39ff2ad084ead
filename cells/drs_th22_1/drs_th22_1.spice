* drs_th22_1: static TH22 (C-element) with hysteresis feedback from Y
.subckt drs_th22_1 A B Y VDD VSS
* pull-down of Z: A.B, and Y.(A+B)
MN1 Z A N1 VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MN2 N1 B VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MN3 Z Y N2 VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MN4 N2 A VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MN5 N2 B VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
* pull-up of Z: !A.!B, and !Y.(!A+!B)
MP1 Z A P1 VDD sg13_lv_pmos w=0.78u l=0.13u ng=1 m=1
MP2 P1 B VDD VDD sg13_lv_pmos w=0.78u l=0.13u ng=1 m=1
MP3 Z Y P2 VDD sg13_lv_pmos w=0.78u l=0.13u ng=1 m=1
MP4 P2 A VDD VDD sg13_lv_pmos w=0.78u l=0.13u ng=1 m=1
MP5 P2 B VDD VDD sg13_lv_pmos w=0.78u l=0.13u ng=1 m=1
* output inverter
MN6 Y Z VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MP6 Y Z VDD VDD sg13_lv_pmos w=0.78u l=0.13u ng=1 m=1
.ends drs_th22_1
