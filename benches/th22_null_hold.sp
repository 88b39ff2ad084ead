* th22_null_hold: drs_th22_1 in each of its four hold cases, 1 us each
* A and B come through kit inverters from ideal sources on their own supply. v(phase) is k during hold k
* from 10 ns after its last edge to its end, and 5 once all are done; v(level) is the level that Y must hold.

vdrv vdrv 0 {vdd}
vdut rail 0 {vdd}
vgnd vss 0 0

* inverter inputs, so A and B are the complements: an high means A low
van an 0 pwl(0 {vdd} 5n {vdd} 5.02n 0 15n 0 15.02n {vdd} 1030n {vdd} 1030.02n 0 2055n 0 2055.02n {vdd}
+ 2065n {vdd} 2065.02n 0 3080n 0 3080.02n {vdd})
vbn bn 0 pwl(0 {vdd} 5n {vdd} 5.02n 0 1040n 0 1040.02n {vdd} 3090n {vdd} 3090.02n 0)
xinva a an vdrv vss sg13g2_inv_1
xinvb b bn vdrv vss sg13g2_inv_1

xdut a b y rail vss drs_th22_1

* Y drives one TH22 input, as in a completion tree
xload y y2 yload vdrv vss drs_th22_1
vy2 y2 0 0

* hold 1: Y at 1, A released; 2: Y at 1, B released; 3: Y at 0, A raised; 4: Y at 0, B raised.
* The markers are behavioural, so their edges add no breakpoints: a breakpoint inside a hold cuts the
* time step to femtoseconds, where vntol alone shows as microamps of capacitor current.
bphase phase 0 v = u(time-25n)*u(1025n-time) + 2*u(time-1050n)*u(2050n-time)
+ + 3*u(time-2075n)*u(3075n-time) + 4*u(time-3100n)*u(4100n-time) + 5*u(time-4101n)
blevel level 0 v = u(2060n-time)

* the trapezoidal rule rings by microamps from step to step in a 1 us hold; gear does not
.option method=gear

.control
tran 0.1n 4110n 0 1n
set filetype=binary
write th22_null_hold.raw v(y) i(vdut) v(phase) v(level) v(rail)
.endc
.end
