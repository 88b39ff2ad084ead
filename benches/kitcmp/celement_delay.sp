drs_th22_1 and a C-element of kit cells, A to Y rise delay at tt
* input_slew (20% to 80%) and output_load come from kitcmp_conditions.spice in the run folder
.include kitcmp_conditions.spice
.param supply=1.2
.param ramp={input_slew/0.6}
.param b_start=0.1n
.param a_start={b_start+ramp+1n}
.temp 25
.option noinit
.lib cornerMOSlv.lib mos_tt
.include drs_th22_1.spice
.include sg13g2_stdcell.spice

vdd vdd 0 {supply}

* both circuits start at A = B = 0, so Y starts at 0, and B rises well ahead of A
vb b 0 pwl(0 0 {b_start} 0 {b_start+ramp} {supply})
va a 0 pwl(0 0 {a_start} 0 {a_start+ramp} {supply})

xdrs a b drs_y vdd 0 drs_th22_1
cdrs drs_y 0 {output_load}

* Y = NAND(m, n), n = NAND(A, B), m = O21AI(A, B, Y)
xinner inner_n a b vdd 0 sg13g2_nand2_1
xfeedback inner_m a b kit_y vdd 0 sg13g2_o21ai_1
xoutput kit_y inner_m inner_n vdd 0 sg13g2_nand2_1
ckit kit_y 0 {output_load}

.measure tran drs_rise trig v(a) val={supply/2} rise=1 targ v(drs_y) val={supply/2} rise=1
.measure tran kit_rise trig v(a) val={supply/2} rise=1 targ v(kit_y) val={supply/2} rise=1
.tran 1p {a_start+ramp+3n}

.control
set num_threads=1
run
* without quit, batch mode runs the transient a second time
quit 0
.endc
.end
