dqs_delay: strobe path delay over the 32 codes of dly

.param cdq=9
.param swing=0.15 tedge=333p tstart=1.5n

* supplies and reference
vddq vddq 0 {vddq}
vdd vdd 0 {vdd}
ven en 0 {vddq}
vref vref 0 {vddq/2}
rzq zq 0 15k
* zq pin and board
cpin zq 0 0.25p
cboard zq 0 5p
xzq vddq 0 zq en 0 pbias pcas nbias ncas dbias zq_ref

* strobe pair, 800 MHz from tstart, driven low before it
* The pads are their 250 fF and 200 ohm here, because two pad_esd instances on the pair
* stop this transient within 30 ps (time step too small).
vsp sp 0 pulse({vddq/2-swing} {vddq/2+swing} {tstart-tedge/2} {tedge} {tedge} {625p-tedge} 1.25n)
vsn sn 0 pulse({vddq/2+swing} {vddq/2-swing} {tstart-tedge/2} {tedge} {tedge} {625p-tedge} 1.25n)
rsp sp padp 50
rsn sn padn 50
cpp padp 0 250f
cpn padn 0 250f
rep padp corep 200
ren padn coren 200

* strobe path
xrx vddq 0 corep coren en rxo dqs_rx
vk4 k4 0 0
vk3 k3 0 0
vk2 k2 0 0
vk1 k1 0 0
vk0 k0 0 0
xdly vdd 0 rxo dbias k4 k3 k2 k1 k0 dlo dly
* gate opened in the preamble, so that the strobe latch starts from a defined state
vgate gate 0 pwl(0 0 1n 0 1.1n {vdd})
xst vdd 0 dlo gate st stb stbuf
cw_st st 0 10f
cw_stb stb 0 10f

* data bit, 1010 from tstart, twice the strobe swing against vref
vdq sq 0 pulse({vddq/2-2*swing} {vddq/2+2*swing} {tstart-tedge/2} {tedge} {tedge} {625p-tedge} 1.25n)
rdq sq dqpad 50
cpq dqpad 0 250f
req dqpad coreq 200
xrq vddq 0 coreq vref en rqo dq_rx
vq4 q4 0 {floor(cdq/16)*vdd}
vq3 q3 0 {(floor(cdq/8)-2*floor(cdq/16))*vdd}
vq2 q2 0 {(floor(cdq/4)-2*floor(cdq/8))*vdd}
vq1 q1 0 {(floor(cdq/2)-2*floor(cdq/4))*vdd}
vq0 q0 0 {(cdq-2*floor(cdq/2))*vdd}
xdq vdd 0 rqo dbias q4 q3 q2 q1 q0 dqd dly
cw_dqd dqd 0 15f

* samplers as in the lane
xsr vdd 0 dqd vref st sr srb sampler
xsf vdd 0 dqd vref stb sf sfb sampler


.control
set num_threads=1
let rise = vector(32)
let fall = vector(32)
let dqr = 0
let dqf = 0
let rxr = 0
let rxf = 0
op
let vd = v(vdd)
let hd = vd/2
let hq = v(vddq)/2
set vd = $&vd
set hd = $&hd
set hq = $&hq
destroy all

* the code moves by alter, so the deck is parsed once
let c = 0
while c < 32
  let b4 = floor(c/16)*$vd
  let b3 = (floor(c/8) - 2*floor(c/16))*$vd
  let b2 = (floor(c/4) - 2*floor(c/8))*$vd
  let b1 = (floor(c/2) - 2*floor(c/4))*$vd
  let b0 = (c - 2*floor(c/2))*$vd
  alter vk4 = $&b4
  alter vk3 = $&b3
  alter vk2 = $&b2
  alter vk1 = $&b1
  alter vk0 = $&b0
  tran 10p 7.2n
  let tpr = -1
  let tpf = -1
  let tsr = -1
  let tsf = -1
  let vdqs = v(padp) - v(padn)
  meas tran tpr when vdqs=0 rise=2
  meas tran tpf when vdqs=0 fall=2
  meas tran tsr when v(st)=$hd rise=2
  meas tran tsf when v(st)=$hd fall=2
  let rise[c] = (tsr - tpr)*1e12
  let fall[c] = (tsf - tpf)*1e12
  if c = 0
    let tdr = -1
    let tdf = -1
    let tqr = -1
    let tqf = -1
    let tor = -1
    let tof = -1
    meas tran tdr when v(dqpad)=$hq rise=2
    meas tran tdf when v(dqpad)=$hq fall=2
    meas tran tqr when v(dqd)=$hd rise=2
    meas tran tqf when v(dqd)=$hd fall=2
    meas tran tor when v(rxo)=$hq rise=2
    meas tran tof when v(rxo)=$hq fall=2
    let dqr = (tqr - tdr)*1e12
    let dqf = (tqf - tdf)*1e12
    let rxr = (tor - tpr)*1e12
    let rxf = (tof - tpf)*1e12
  end
  let r = rise[c]
  let f = fall[c]
  echo "code $&c rise $&r fall $&f"
  destroy all
  let c = c + 1
end

let sr = rise[1,31] - rise[0,30]
let sf = fall[1,31] - fall[0,30]
let smax = maximum(sr)
let smax2 = maximum(sf)
if smax2 > smax
  let smax = smax2
end
let smin = minimum(sr)
let smin2 = minimum(sf)
if smin2 < smin
  let smin = smin2
end
let range_r = rise[31] - rise[0]
let range_f = fall[31] - fall[0]
let range = range_r
if range_f < range
  let range = range_f
end
let rfd = abs(rise[31] - fall[31])
let window = range/625
let code0 = (rise[0] + fall[0])/2
let dq = (dqr + dqf)/2
let rel0 = (rise[0] + fall[0])/2 - dq
let rel15 = (rise[15] + fall[15])/2 - dq
let rel16 = (rise[16] + fall[16])/2 - dq
let rel31 = (rise[31] + fall[31])/2 - dq
let rxdcd = rxf - rxr

* a missed measurement leaves a delay at zero or below, so no figure is printed for it
let ok = 1
if minimum(rise) <= 0
  let ok = 0
end
if minimum(fall) <= 0
  let ok = 0
end
if dqr <= 0
  let ok = 0
end
if dqf <= 0
  let ok = 0
end
if rxr <= 0
  let ok = 0
end
if rxf <= 0
  let ok = 0
end
if ok = 1
  echo "max_step_ps = $&smax"
  echo "min_step_ps = $&smin"
  echo "range_ps = $&range"
  echo "rise_fall_diff_ps = $&rfd"
  echo "window_ui = $&window"
  echo "code0_ps = $&code0"
  echo "dq_path_ps = $&dq"
  echo "rel_code0_ps = $&rel0"
  echo "rel_code15_ps = $&rel15"
  echo "rel_code16_ps = $&rel16"
  echo "rel_code31_ps = $&rel31"
  echo "rx_dcd_ps = $&rxdcd"
else
  echo "dqs_delay: a delay measurement failed"
end
.endc
.end
