dqs_idle: strobe receiver on an undriven pair with the gate closed

* supplies and bias
vddq vddq 0 {vddq}
vdd vdd 0 {vdd}
ven en_src 0 {vddq}
ren en_src en 100
rzq zq 0 15k
cpin zq 0 0.25p
cboard zq 0 5p
xzq vddq 0 zq en 0 pbias pcas nbias ncas dbias zq_ref
.nodeset v(zq)={vddq/2} v(xzq.r1_s)={0.764*vddq} v(xzq.nci)={0.602*vddq}

* odt on both pads at the register's reset code, 24, as in a read
vodt odt_src 0 {vddq}
rodt odt_src odt 100
vsel_high sel_high_src 0 {vddq}
rsel_high sel_high_src sel_high 100
vsel_low sel_low 0 0

* gate word 0 and code 0; the clocks load the word into ser8 and stop low at 5.4 ns
vlow low 0 0
vck800 ck800_src 0 pulse(0 {vdd} 958.3p 83.3p 83.3p 541.7p 1250p 4)
rck800 ck800_src ck800 100
vck400 ck400_src 0 pulse(0 {vdd} 1583.3p 83.3p 83.3p 1166.7p 2500p 2)
rck400 ck400_src ck400 100
vck200 ck200_src 0 pulse(0 {vdd} 2833.3p 83.3p 83.3p 2416.7p 5000p 1)
rck200 ck200_src ck200 100

* rst from the logic until 3 ns
vrst rst 0 pwl(0 {vdd} 3n {vdd} 3.05n 0)

* The dram has let go of both pins, so each pad sees only its own odt. A differential current
* ramps from 11.5 ns to find the receiver's flip point, down, up and down, so that its delay cancels.
iflip padn padp pwl(0 0 11.5n 0 14n -0.6m 30n 0.6m 46n -0.6m 46.5n 0)

* The dram then drives the pair high from 47 ns and low from 51 ns. Its 34 ohm shunts the pull,
* and what is left of the pull's offset moves both crossings, by the offset over the pair's slope.
vdram_en dram_en 0 pwl(0 0 47n 0 47.1n {vddq})
vdrive drive 0 pwl(0 0 47n 0 47.1n {vddq} 51n {vddq} 51.1n 0)
vdriveb driveb 0 pwl(0 0 47n 0 47.1n 0 51n 0 51.1n {vddq})
xdram padp padn drive driveb dram_en 0 0 vddq dram_dqs

xdqs vdd vddq 0 odt sel_low sel_low sel_low sel_high sel_high sel_low sel_low sel_low
+ sel_low sel_low sel_low sel_high sel_high sel_low sel_low sel_low en dbias low low low low low
+ low low low low low low low low ck200 ck400 ck800 st stb padp padn rst dqs_path

.include spice/ser8.spice
.include spice/term_pad.spice
.include spice/dqs_path.spice
.include spice/dram.spice

.control
set num_threads=1
let hq = @vddq[dc]/2
let hd = @vdd[dc]/2
set hq = $&hq
set hd = $&hd
tran 20p 55n 0 100p
let diff = v(xdqs.core) - v(xdqs.coreb)

* idle level once the word is loaded
meas tran idle_v find diff at=11n
meas tran rxo_v find v(xdqs.rxo) at=11n
meas tran gate_v find v(xdqs.gate) at=11n
meas tran gate_max max v(xdqs.gate) from=6n to=11n

* flip points on the ramps
meas tran t_up when v(xdqs.rxo)=$hq rise=last from=14n to=30n
meas tran t_down when v(xdqs.rxo)=$hq fall=last from=30n to=46n
meas tran flip_up find diff at=t_up
meas tran flip_down find diff at=t_down

* residual offset of the driven pair and the crossing shift it gives
let pair = v(padp) - v(padn)
let slope = deriv(pair)
meas tran driven_high find pair at=50.5n
meas tran driven_low find pair at=54.5n
meas tran t_cross when pair=0 fall=1 from=50.9n to=52n
meas tran cross_slope find slope at=t_cross

let idle_mv = 1e3*idle_v
let offset_mv = 1e3*(flip_up + flip_down)/2
let hysteresis_mv = 1e3*(flip_up - flip_down)
let margin_mv = offset_mv - idle_mv
let idle_high = rxo_v gt $hq
let driven_offset_mv = 1e3*(driven_high + driven_low)/2
let pull_shift_ps = 1e12*abs((driven_high + driven_low)/2/cross_slope)
if gate_max gt $hd
  echo "dqs_idle: the gate word's gate was not low before the idle read, so no figure is printed"
else
  echo "idle_mv = $&idle_mv"
  echo "idle_rxo_v = $&rxo_v"
  echo "idle_high = $&idle_high"
  echo "offset_mv = $&offset_mv"
  echo "flip_hysteresis_mv = $&hysteresis_mv"
  echo "margin_mv = $&margin_mv"
  echo "driven_offset_mv = $&driven_offset_mv"
  echo "pull_shift_ps = $&pull_shift_ps"
end
.endc
.end
