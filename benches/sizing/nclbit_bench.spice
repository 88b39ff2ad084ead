.include drs_nclbit_1_sim.spice
.include drs_th22_1_sim.spice
.include sg13g2_stdcell.spice

vdd vdd 0 {supply}

* driver inputs, inverted by the drivers
* 0 to 1 ns is the preamble: D at NULL and KI at 0 clear every TH22, because the
* cell has no reset. Then KI rises, DATA0, KI falls, NULL, KI rises, DATA1, KI
* falls, NULL, with 1 ns per phase.
vki ki_in 0 pwl(0 {supply} 1n {supply} 1.1n 0 3n 0 3.1n {supply} 5n {supply} 5.1n 0 7n 0 7.1n {supply})
vd0 d0_in 0 pwl(0 {supply} 2n {supply} 2.1n 0 4n 0 4.1n {supply})
vd1 d1_in 0 pwl(0 {supply} 6n {supply} 6.1n 0 8n 0 8.1n {supply})

xdriver_ki ki ki_in vdd 0 sg13g2_inv_1
xdriver_d0 d0 d0_in vdd 0 sg13g2_inv_1
xdriver_d1 d1 d1_in vdd 0 sg13g2_inv_1

xdut d0 d1 ki q0 q1 ko vdd 0 drs_nclbit_1

* Q loads: input A of the next stage's TH22 and 3 fF of wire. Input B follows KI,
* which is high before Q rises and low before Q falls, so Q is always the load's
* last input to arrive and the load switches on every Q edge.
xload_q0 q0 ki load_q0 vdd 0 drs_th22_1
xload_q1 q1 ki load_q1 vdd 0 drs_th22_1
cwire_q0 q0 0 3f
cwire_q1 q1 0 3f

* KO load: input A of a completion tree TH22 and 3 fF. Input B follows the KI
* driver's input, which is the inverse of KI and so leads KO in both directions.
xload_ko ko ki_in load_ko vdd 0 drs_th22_1
cwire_ko ko 0 3f
