.include drs_th22_1_sim.spice
.include sg13g2_stdcell.spice

vdd vdd 0 {supply}
vin in 0 pulse({supply} 0 0.5n 100p 100p 1.5n 4n)

* A and B switch together from one kit inverter
xdriver ab in vdd 0 sg13g2_inv_1
xdut ab ab y vdd 0 drs_th22_1

* load: input A of a second drs_th22_1 and 3 fF of wire. Its input B follows ab,
* so Y is always the last input to arrive and the load switches on every edge.
xload y ab load_out vdd 0 drs_th22_1
cwire y 0 3f
