* nclbit_ko_loads: the KO arcs of drs_nclbit_1 with Q0, Q1 and KO loaded unlike
* Five copies of the bit share ideal inputs with 80 ps ramps (20% to 80%). Each copy has one
* load on both rails and another on KO, and drsmeasure compares every KO edge with the Liberty
* at KO's own load. D0 and D1 each run a DATA and NULL cycle in which D switches KO and one in
* which KI does, with 4 ns for every edge.

vdd vdd 0 {vdd}
vss vss 0 0

.param ramp = {80p/0.6}
vd0 d0 0 pwl(0 0 5n 0 {5n+ramp} {vdd} 13n {vdd} {13n+ramp} 0 17n 0 {17n+ramp} {vdd}
+ 25n {vdd} {25n+ramp} 0)
vd1 d1 0 pwl(0 0 37n 0 {37n+ramp} {vdd} 45n {vdd} {45n+ramp} 0 49n 0 {49n+ramp} {vdd}
+ 57n {vdd} {57n+ramp} 0)
vki ki 0 pwl(0 0 1n 0 {1n+ramp} {vdd} 9n {vdd} {9n+ramp} 0 21n 0 {21n+ramp} {vdd}
+ 29n {vdd} {29n+ramp} 0 33n 0 {33n+ramp} {vdd} 41n {vdd} {41n+ramp} 0 53n 0 {53n+ramp} {vdd}
+ 61n {vdd} {61n+ramp} 0)

* rails light, KO heavy
xlight d0 d1 ki q0_light q1_light ko_light vdd vss drs_nclbit_1
cq0_light q0_light 0 0.5f
cq1_light q1_light 0 0.5f
cko_light ko_light 0 40f

* rails heavy, KO light
xheavy d0 d1 ki q0_heavy q1_heavy ko_heavy vdd vss drs_nclbit_1
cq0_heavy q0_heavy 0 40f
cq1_heavy q1_heavy 0 40f
cko_heavy ko_heavy 0 0.5f

* rails into the next stage's gates, KO into one completion input
xfanout d0 d1 ki q0_fanout q1_fanout ko_fanout vdd vss drs_nclbit_1
cq0_fanout q0_fanout 0 20f
cq1_fanout q1_fanout 0 20f
cko_fanout ko_fanout 0 5f

* rails on short wires, KO on a long one
xwire d0 d1 ki q0_wire q1_wire ko_wire vdd vss drs_nclbit_1
cq0_wire q0_wire 0 2f
cq1_wire q1_wire 0 2f
cko_wire ko_wire 0 20f

* every output alike, as the tables were made
xeven d0 d1 ki q0_even q1_even ko_even vdd vss drs_nclbit_1
cq0_even q0_even 0 5f
cq1_even q1_even 0 5f
cko_even ko_even 0 5f

* the options and step of the characterisation (lib/drs_char.toml)
.option noinit klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15 abstol=1e-12

.control
set num_threads=1
tran 1p 65n 0 10p
set filetype=binary
write nclbit_ko_loads.raw v(d0) v(d1) v(ki) v(ko_light) v(ko_heavy) v(ko_fanout) v(ko_wire) v(ko_even)
+ v(q0_light) v(q1_light) v(q0_heavy) v(q1_heavy)
.endc
.end
