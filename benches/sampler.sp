sampler resolution and offset

.param vcm='vddq/2'
.param span=60m
.param tramp=75n

vdd vdd 0 {vdd}
vddq vddq 0 {vddq}

* strobe through the lane's 100 ohm, 50 ps edges, 800 MHz
vck ckx 0 pulse(0 {vdd} 500p 50p 50p 575p 1250p)
rck ckx clk 100

* vref from the board divider, then the samplers' own branch of dq_rx_path
rvref_top vddq vref_board 1k
rvref_bottom vref_board 0 1k
cvref_board vref_board 0 100n
rvref vref_board vref_die 50
xrv vref_die vref sky130_fd_pr__res_generic_po w=1 l=10 mult=1
xcv vref 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mult=1
cw_vref vref 0 20f

* data as the dly output drives it, through 100 ohm and its route, so kickback does not cancel
vin inx 0 pwl(0 {vcm-25m} 2.7n {vcm-25m} 2.75n {vcm+25m} 3.95n {vcm+25m} 4n {vcm-25m}
+ 5.9n {vcm-25m} 6n {vcm-span} {6n+tramp} {vcm+span} {10n+tramp} {vcm+span} {10n+2*tramp} {vcm-span})
rin inx in 100
cw_in in 0 15f

xdut vdd 0 in vref clk q qb sampler

* next stage: des4's d pin is its input inverter alone, which drives the next inverter
xpd dn q vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1
xnd dn q 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
xpb db dn vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.2 nf=1
xnb db dn 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=0.6 nf=1
cw_q q 0 5f
cw_qb qb 0 5f

.control
set num_threads=1
let stop = 12n + 2*75n
tran 2p $&stop 0 50p
let hd = v(vdd)[0]/2
let vcm = v(vddq)[0]/2

* resolution after an opposite decision, both ways
meas tran res_up trig v(clk) val=$&hd rise=3 targ v(q) val=$&hd td=2.9n rise=1
meas tran res_down trig v(clk) val=$&hd rise=4 targ v(q) val=$&hd td=4.1n fall=1
let resolve_ps = 1e12*res_up
if res_down gt res_up
  let resolve_ps = 1e12*res_down
end

* offset: the input at the strobe edge that first gives the new decision and at the one before,
* on a rising and a falling ramp; q moves within the strobe's high phase
meas tran q_up when v(q)=$&hd rise=1 td=6n
meas tran q_down when v(q)=$&hd fall=1 td=85n
let edge_up = 525p + 1.25n*floor((q_up - 525p)/1.25n)
let edge_down = 525p + 1.25n*floor((q_down - 525p)/1.25n)
let before_up = edge_up - 1.25n
let before_down = edge_down - 1.25n
meas tran in_up find v(inx) at=$&edge_up
meas tran in_up_before find v(inx) at=$&before_up
meas tran in_down find v(inx) at=$&edge_down
meas tran in_down_before find v(inx) at=$&before_down
let offset_up_mv = 1e3*((in_up + in_up_before)/2 - vcm)
let offset_down_mv = 1e3*((in_down + in_down_before)/2 - vcm)
let offset_mv = offset_up_mv
if abs(offset_down_mv) gt abs(offset_up_mv)
  let offset_mv = offset_down_mv
end
let hysteresis_mv = offset_up_mv - offset_down_mv

* each flip must lie inside its ramp, after the step that sets the opposite decision
let inside = (q_up gt 6n) * (q_up lt 81n) * (q_down gt 85n) * (q_down lt 160n)
* a step that is not resolved within the strobe's high phase leaves q for the ramp to move
if resolve_ps lt 625
  echo "resolve_ps = $&resolve_ps"
else
  echo "sampler: the 25 mV steps are not resolved in the strobe's high phase, so no resolution is printed"
end
if inside = 1
  echo "offset_up_mv = $&offset_up_mv"
  echo "offset_down_mv = $&offset_down_mv"
  echo "hysteresis_mv = $&hysteresis_mv"
  echo "offset_mv = $&offset_mv"
else
  echo "sampler: a flip lies outside its ramp, so no offset is printed"
end
.endc

.end
