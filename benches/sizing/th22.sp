drs_th22_1 PMOS width for equal Y rise and fall delay
.param supply=1.2 wn=0.50u wp=0.96u
.temp 25
.option noinit
.lib cornerMOSlv.lib mos_tt
.include th22_bench.spice

.control
set num_threads=1
save ab y

* ngspice's own progress lines cannot be silenced, so the results go to a file of their own
set results = th22_sizing.txt
echo "drs_th22_1 PMOS sizing, NMOS 0.50 um, tt 25 C 1.20 V" > $results
echo "delays from A and B at 50% to Y at 50%" >> $results
echo >> $results
echo "PMOS/um	rise/ps	fall/ps	rise-fall/ps" >> $results

* sweep in um, past the 0.96 um limit so that a clamp shows
let first = 0.30
let step = 0.02
let count = 46
let limit = 0.96
let pmos_um = first + step*vector(count)
* a step that fails to store its figure keeps this value and fails the run
let skew_ps = 1e6 + vector(count)

let index = 0
while index < count
  let width_um = pmos_um[index]
  let width = width_um*1e-6
  alterparam wp = $&width
  reset
  tran 5p 3.5n >> th22_tran.log
  let rise_delay = -1
  let fall_delay = -1
  meas tran rise_delay trig v(ab) val=0.6 rise=1 targ v(y) val=0.6 rise=1 >> th22_tran.log
  meas tran fall_delay trig v(ab) val=0.6 fall=1 targ v(y) val=0.6 fall=1 >> th22_tran.log
  if rise_delay <= 0 or fall_delay <= 0
    echo "error: no Y delay at PMOS $&width_um um" >> $results
    quit 1
  end
  let rise_ps = floor(rise_delay*1e13+0.5)/10
  let fall_ps = floor(fall_delay*1e13+0.5)/10
  let difference_ps = rise_ps - fall_ps
  echo "$&width_um	$&rise_ps	$&fall_ps	$&difference_ps" >> $results
  set difference = "$&difference_ps"
  destroy
  let skew_ps[index] = $difference
  let index = index + 1
end

if vecmax(abs(skew_ps)) >= 1e6
  echo "error: a sweep step has no result" >> $results
  quit 1
end

* closest to equal, then clamp
let best = 0
let index = 1
while index < count
  if abs(skew_ps[index]) < abs(skew_ps[best])
    let best = index
  end
  let index = index + 1
end
let balanced = pmos_um[best]
let chosen = balanced
echo >> $results
echo "closest to equal at PMOS $&balanced um" >> $results
if balanced > limit
  let chosen = limit
  echo "clamped to the $&limit um PMOS limit" >> $results
end
echo "chosen: NMOS 0.50 um, PMOS $&chosen um" >> $results
echo >> $results
echo "corner	supply/V	temp/C	rise/ps	fall/ps	A,B slew/ps" >> $results

* tt at the chosen width
let width = chosen*1e-6
alterparam wp = $&width
reset
tran 5p 3.5n >> th22_tran.log
let rise_delay = -1
let fall_delay = -1
let input_slew = -1
meas tran rise_delay trig v(ab) val=0.6 rise=1 targ v(y) val=0.6 rise=1 >> th22_tran.log
meas tran fall_delay trig v(ab) val=0.6 fall=1 targ v(y) val=0.6 fall=1 >> th22_tran.log
meas tran input_slew trig v(ab) val=0.12 rise=1 targ v(ab) val=1.08 rise=1 >> th22_tran.log
if rise_delay <= 0 or fall_delay <= 0 or input_slew <= 0
  echo "error: no Y delay at tt" >> $results
  quit 1
end
let rise_ps = floor(rise_delay*1e13+0.5)/10
let fall_ps = floor(fall_delay*1e13+0.5)/10
let slew_ps = floor(input_slew*1e13+0.5)/10
echo "tt	1.20	25	$&rise_ps	$&fall_ps	$&slew_ps" >> $results

* ss at the chosen width
* A corner is a library section, so the ss circuit is loaded afresh from a deck
* written here. circbyline would lower the case of the library's file name.
remcirc
echo "drs_th22_1 at the chosen PMOS width, ss corner" > th22_ss.cir
echo ".param supply=1.08 wn=0.50u wp=$&width" >> th22_ss.cir
echo ".temp 125" >> th22_ss.cir
echo ".option noinit" >> th22_ss.cir
echo ".lib cornerMOSlv.lib mos_ss" >> th22_ss.cir
echo ".include $inputdir/th22_bench.spice" >> th22_ss.cir
echo ".end" >> th22_ss.cir
source th22_ss.cir
save ab y
tran 5p 3.5n >> th22_tran.log
let rise_delay = -1
let fall_delay = -1
let input_slew = -1
meas tran rise_delay trig v(ab) val=0.54 rise=1 targ v(y) val=0.54 rise=1 >> th22_tran.log
meas tran fall_delay trig v(ab) val=0.54 fall=1 targ v(y) val=0.54 fall=1 >> th22_tran.log
meas tran input_slew trig v(ab) val=0.108 rise=1 targ v(ab) val=0.972 rise=1 >> th22_tran.log
if rise_delay <= 0 or fall_delay <= 0 or input_slew <= 0
  echo "error: no Y delay at ss" >> $results
  quit 1
end
let rise_ps = floor(rise_delay*1e13+0.5)/10
let fall_ps = floor(fall_delay*1e13+0.5)/10
let slew_ps = floor(input_slew*1e13+0.5)/10
echo "ss	1.08	125	$&rise_ps	$&fall_ps	$&slew_ps" >> $results
.endc
.end
