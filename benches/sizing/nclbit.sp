drs_nclbit_1 PMOS width for equal Q0 rise and fall delay
.param supply=1.2 wn=0.50u wp=0.78u
.temp 25
.option noinit
.lib cornerMOSlv.lib mos_tt
.include nclbit_bench.spice

.control
set num_threads=1
save d0 d1 ki q0 q1 ko xdut.y0 xdut.y1

* ngspice's own progress lines cannot be silenced, so the results go to a file of their own
set results = nclbit_sizing.txt
echo "drs_nclbit_1 PMOS sizing, NMOS 0.50 um, tt 25 C 1.20 V" > $results
echo "delays from D0 at 50% to Q0 at 50%, KI already at its level" >> $results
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

* the sweep stops after DATA0 and NULL, which is all that Q0 needs
let index = 0
while index < count
  let width_um = pmos_um[index]
  let width = width_um*1e-6
  alterparam wp = $&width
  reset
  tran 5p 5n >> nclbit_tran.log
  let rise_delay = -1
  let fall_delay = -1
  meas tran rise_delay trig v(d0) val=0.6 rise=1 targ v(q0) val=0.6 rise=1 >> nclbit_tran.log
  meas tran fall_delay trig v(d0) val=0.6 fall=1 targ v(q0) val=0.6 fall=1 >> nclbit_tran.log
  if rise_delay <= 0 or fall_delay <= 0
    echo "error: no Q0 delay at PMOS $&width_um um" >> $results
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

* both corners at the chosen width
* Every delay is taken from the D edge at half the supply. Before the delays, the
* levels at the end of each 1 ns phase are checked, so that a bench that starts
* wrong or a cell that fails to hold cannot give a delay.
compose sample_ns values 0.9 1.9 2.9 3.9 4.9 5.9 6.9 7.9 8.9
compose q0_expected values 0 0 1 1 0 0 0 0 0
compose q1_expected values 0 0 0 0 0 0 1 1 0
compose ko_expected values 1 1 0 0 1 1 0 0 1
let samples = length(sample_ns)
let width = chosen*1e-6
echo >> $results
echo "Q and KO delays from D, Y to KO delays from the inner rail that switches KO" >> $results
echo "corner	supply/V	temp/C	rail	Q rise/ps	Q fall/ps	KO fall/ps	KO rise/ps	D slew/ps	Y to KO fall/ps	Y to KO rise/ps" >> $results

let corner = 0
while corner < 2
  if corner = 0
    set name = tt
    set supply = "1.20"
    set temperature = 25
    set half = 0.6
    set low = 0.12
    set high = 1.08
    alterparam wp = $&width
    reset
  else
    * A corner is a library section, so the ss circuit is loaded afresh from a deck
    * written here. circbyline would lower the case of the library's file name.
    set name = ss
    set supply = "1.08"
    set temperature = 125
    set half = 0.54
    set low = 0.108
    set high = 0.972
    remcirc
    echo "drs_nclbit_1 at the chosen PMOS width, ss corner" > nclbit_ss.cir
    echo ".param supply=1.08 wn=0.50u wp=$&width" >> nclbit_ss.cir
    echo ".temp 125" >> nclbit_ss.cir
    echo ".option noinit" >> nclbit_ss.cir
    echo ".lib cornerMOSlv.lib mos_ss" >> nclbit_ss.cir
    echo ".include $inputdir/nclbit_bench.spice" >> nclbit_ss.cir
    echo ".end" >> nclbit_ss.cir
    source nclbit_ss.cir
    save d0 d1 ki q0 q1 ko xdut.y0 xdut.y1
  end
  tran 5p 9n >> nclbit_tran.log

  * phase levels
  let sample = 0
  while sample < samples
    let at_time = sample_ns[sample]*1e-9
    let q0_level = 1e6
    let q1_level = 1e6
    let ko_level = 1e6
    meas tran q0_level find v(q0) at=$&at_time >> nclbit_tran.log
    meas tran q1_level find v(q1) at=$&at_time >> nclbit_tran.log
    meas tran ko_level find v(ko) at=$&at_time >> nclbit_tran.log
    let q0_wrong = (q0_expected[sample] eq 1 and q0_level lt $high) or (q0_expected[sample] eq 0 and q0_level gt $low)
    let q1_wrong = (q1_expected[sample] eq 1 and q1_level lt $high) or (q1_expected[sample] eq 0 and q1_level gt $low)
    let ko_wrong = (ko_expected[sample] eq 1 and ko_level lt $high) or (ko_expected[sample] eq 0 and ko_level gt $low)
    if q0_level >= 1e6 or q1_level >= 1e6 or ko_level >= 1e6 or q0_wrong or q1_wrong or ko_wrong
      let at_ns = sample_ns[sample]
      echo "error: wrong level at $name $&at_ns ns: Q0 $&q0_level, Q1 $&q1_level, KO $&ko_level" >> $results
      quit 1
    end
    let sample = sample + 1
  end

  * rail 0 from DATA0 and NULL, rail 1 from DATA1 and NULL
  let q0_rise = -1
  let q0_fall = -1
  let ko_fall_0 = -1
  let ko_rise_0 = -1
  let d0_slew = -1
  let q1_rise = -1
  let q1_fall = -1
  let ko_fall_1 = -1
  let ko_rise_1 = -1
  let d1_slew = -1
  let y0_ko_fall = -1
  let y0_ko_rise = -1
  let y1_ko_fall = -1
  let y1_ko_rise = -1
  meas tran q0_rise trig v(d0) val=$half rise=1 targ v(q0) val=$half rise=1 >> nclbit_tran.log
  meas tran q0_fall trig v(d0) val=$half fall=1 targ v(q0) val=$half fall=1 >> nclbit_tran.log
  meas tran ko_fall_0 trig v(d0) val=$half rise=1 targ v(ko) val=$half fall=1 >> nclbit_tran.log
  meas tran ko_rise_0 trig v(d0) val=$half fall=1 targ v(ko) val=$half rise=1 >> nclbit_tran.log
  meas tran d0_slew trig v(d0) val=$low rise=1 targ v(d0) val=$high rise=1 >> nclbit_tran.log
  meas tran q1_rise trig v(d1) val=$half rise=1 targ v(q1) val=$half rise=1 >> nclbit_tran.log
  meas tran q1_fall trig v(d1) val=$half fall=1 targ v(q1) val=$half fall=1 >> nclbit_tran.log
  meas tran ko_fall_1 trig v(d1) val=$half rise=1 targ v(ko) val=$half fall=2 >> nclbit_tran.log
  meas tran ko_rise_1 trig v(d1) val=$half fall=1 targ v(ko) val=$half rise=2 >> nclbit_tran.log
  meas tran d1_slew trig v(d1) val=$low rise=1 targ v(d1) val=$high rise=1 >> nclbit_tran.log

  * KO from the inner rail that switches it
  meas tran y0_ko_fall trig v(xdut.y0) val=$half rise=1 targ v(ko) val=$half fall=1 >> nclbit_tran.log
  meas tran y0_ko_rise trig v(xdut.y0) val=$half fall=1 targ v(ko) val=$half rise=1 >> nclbit_tran.log
  meas tran y1_ko_fall trig v(xdut.y1) val=$half rise=1 targ v(ko) val=$half fall=2 >> nclbit_tran.log
  meas tran y1_ko_rise trig v(xdut.y1) val=$half fall=1 targ v(ko) val=$half rise=2 >> nclbit_tran.log
  if q0_rise <= 0 or q0_fall <= 0 or ko_fall_0 <= 0 or ko_rise_0 <= 0 or d0_slew <= 0 or y0_ko_fall <= 0 or y0_ko_rise <= 0
    echo "error: no rail 0 delay at $name" >> $results
    quit 1
  end
  if q1_rise <= 0 or q1_fall <= 0 or ko_fall_1 <= 0 or ko_rise_1 <= 0 or d1_slew <= 0 or y1_ko_fall <= 0 or y1_ko_rise <= 0
    echo "error: no rail 1 delay at $name" >> $results
    quit 1
  end
  let q0_rise_ps = floor(q0_rise*1e13+0.5)/10
  let q0_fall_ps = floor(q0_fall*1e13+0.5)/10
  let ko_fall_0_ps = floor(ko_fall_0*1e13+0.5)/10
  let ko_rise_0_ps = floor(ko_rise_0*1e13+0.5)/10
  let d0_slew_ps = floor(d0_slew*1e13+0.5)/10
  let q1_rise_ps = floor(q1_rise*1e13+0.5)/10
  let q1_fall_ps = floor(q1_fall*1e13+0.5)/10
  let ko_fall_1_ps = floor(ko_fall_1*1e13+0.5)/10
  let ko_rise_1_ps = floor(ko_rise_1*1e13+0.5)/10
  let d1_slew_ps = floor(d1_slew*1e13+0.5)/10
  let y0_ko_fall_ps = floor(y0_ko_fall*1e13+0.5)/10
  let y0_ko_rise_ps = floor(y0_ko_rise*1e13+0.5)/10
  let y1_ko_fall_ps = floor(y1_ko_fall*1e13+0.5)/10
  let y1_ko_rise_ps = floor(y1_ko_rise*1e13+0.5)/10
  echo "$name	$supply	$temperature	0	$&q0_rise_ps	$&q0_fall_ps	$&ko_fall_0_ps	$&ko_rise_0_ps	$&d0_slew_ps	$&y0_ko_fall_ps	$&y0_ko_rise_ps" >> $results
  echo "$name	$supply	$temperature	1	$&q1_rise_ps	$&q1_fall_ps	$&ko_fall_1_ps	$&ko_rise_1_ps	$&d1_slew_ps	$&y1_ko_fall_ps	$&y1_ko_rise_ps" >> $results
  destroy
  let corner = corner + 1
end
.endc
.end
