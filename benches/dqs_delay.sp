dqs_delay: strobe path delay over the 32 codes of dly

.param swing=0.15 tedge=333p tstart=0.2n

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

* strobe pair, low from the start, then 800 MHz from tstart
vsp sp 0 pulse({vddq/2-swing} {vddq/2+swing} {tstart-tedge/2} {tedge} {tedge} {625p-tedge} 1.25n)
vsn sn 0 pulse({vddq/2+swing} {vddq/2-swing} {tstart-tedge/2} {tedge} {tedge} {625p-tedge} 1.25n)
rsp sp padp 50
rsn sn padn 50
xpadp vddq 0 padp corep pad_esd
xpadn vddq 0 padn coren pad_esd

* strobe path as in the dqs path
xrx vddq 0 corep coren dbias en rxo rx
vk4 k4 0 0
vk3 k3 0 0
vk2 k2 0 0
vk1 k1 0 0
vk0 k0 0 0
xdly vdd 0 rxo dbias k4 k3 k2 k1 k0 dlo dly
* gate opened and des4 reset released before the first strobe edge
vgate gatex 0 pwl(0 0 0.05n 0 0.1n {vdd})
rgate gatex gate 300
vrst rstx 0 pwl(0 {vdd} 0.05n {vdd} 0.1n 0)
rrst rstx rst 300
xst vdd 0 dlo gate dbias st stb stbuf
cw_rxo rxo 0 10f
cw_st st 0 20f
cw_stb stb 0 20f

* data bit, 1010 from tstart, twice the strobe swing against vref
vdq sq 0 pulse({vddq/2-2*swing} {vddq/2+2*swing} {tstart-tedge/2} {tedge} {tedge} {625p-tedge} 1.25n)
rdq sq dqpad 50
xpadq vddq 0 dqpad coreq pad_esd

* dq receiver, samplers and both des4 on st and stb as in the read path
* The dly copy of the dq path is left out to halve the cost of a run, so its delay at the fixed
* code is taken from the strobe's own line (rxo to dlo) at that code.
xrq vddq 0 coreq vref dbias en dqd rx
cw_dqd dqd 0 15f
xsr vdd 0 dqd vref st sr srb sampler
xsf vdd 0 dqd vref stb sf sfb sampler
xdr vdd 0 sr st rst qr3 qr2 qr1 qr0 ck4r des4
xdf vdd 0 sf stb rst qf3 qf2 qf1 qf0 ck4f des4

* the operating point needs gmin stepping in every run, so the direct attempt is skipped
.options noopiter

.control
set num_threads=1
let rise = vector(32)
let fall = vector(32)
let dqr = 0
let dqf = 0
let rxr = 0
let rxf = 0
let win = 0
let wout = 0
let lnr = 0
let lnf = 0
let tlast = 0
let dlr0 = -1
let dlf0 = -1
let dlr31 = -1
let dlf31 = -1
let dly0 = 0
let dly31 = 0
let buf0 = 0
let buf31 = 0
* fixed dq code
let cdq = 5
op
let vd = v(vdd)
let hd = vd/2
let hq = v(vddq)/2
set vd = $&vd
set hd = $&hd
set hq = $&hq
destroy all

* The code moves by alter, so the deck is parsed once. A run ends 150 ps after the time
* at which the previous code's last measured edge reached st, so a step over 150 ps fails
* its measurement. Steps of 20 ps read delays within about 8 ps and steps within 1 ps of
* 10 ps steps.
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
  let tstop = 4.1e-9
  if c > 0
    let tstop = tlast + 150e-12
  end
  tran 20p $&tstop
  let tpr = -1
  let tpf = -1
  let tsr = -1
  let tsf = -1
  let vdqs = v(padp) - v(padn)
  meas tran tpr when vdqs=0 rise=2
  meas tran tpf when vdqs=0 fall=2
  meas tran tsr when v(st)=$hd rise=2
  meas tran tsf when v(st)=$hd fall=2
  let tlast = tsf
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
    meas tran tqr when v(dqd)=$hq rise=2
    meas tran tqf when v(dqd)=$hq fall=2
    meas tran tor when v(rxo)=$hq rise=2
    meas tran tof when v(rxo)=$hq fall=2
    let dqr = (tqr - tdr)*1e12
    let dqf = (tqf - tdf)*1e12
    let rxr = (tor - tpr)*1e12
    let rxf = (tof - tpf)*1e12
    let tmr = -1
    let tmf = -1
    meas tran tmr when v(dlo)=$hd rise=2
    meas tran tmf when v(dlo)=$hd fall=2
    let dly0 = ((tmr - tor) - (tmf - tof))*1e12
    let buf0 = ((tsr - tmr) - (tsf - tmf))*1e12
    let dlr0 = tmr
    let dlf0 = tmf
  end
  if c = cdq
    let tlr = -1
    let tlf = -1
    let tor = -1
    let tof = -1
    meas tran tor when v(rxo)=$hq rise=2
    meas tran tof when v(rxo)=$hq fall=2
    meas tran tlr when v(dlo)=$hd rise=2
    meas tran tlf when v(dlo)=$hd fall=2
    let lnr = (tlr - tor)*1e12
    let lnf = (tlf - tof)*1e12
  end
  * first pulse after the low preamble, at the pads and on st
  if c = 31
    let tor = -1
    let tof = -1
    let tmr = -1
    let tmf = -1
    meas tran tor when v(rxo)=$hq rise=2
    meas tran tof when v(rxo)=$hq fall=2
    meas tran tmr when v(dlo)=$hd rise=2
    meas tran tmf when v(dlo)=$hd fall=2
    let dly31 = ((tmr - tor) - (tmf - tof))*1e12
    let buf31 = ((tsr - tmr) - (tsf - tmf))*1e12
    let dlr31 = tmr
    let dlf31 = tmf
    let tp1r = -1
    let tp1f = -1
    let ts1r = -1
    let ts1f = -1
    meas tran tp1r when vdqs=0 rise=1
    meas tran tp1f when vdqs=0 fall=1
    meas tran ts1r when v(st)=$hd rise=1
    meas tran ts1f when v(st)=$hd fall=1
    let win = (tp1f - tp1r)*1e12
    let wout = (ts1f - ts1r)*1e12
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
let rfd0 = abs(rise[0] - fall[0])
let rfd31 = abs(rise[31] - fall[31])
let window = range/625
let code0 = (rise[0] + fall[0])/2
let dq = (dqr + dqf + lnr + lnf)/2
let rel0 = (rise[0] + fall[0])/2 - dq
let rel15 = (rise[15] + fall[15])/2 - dq
let rel16 = (rise[16] + fall[16])/2 - dq
let rel31 = (rise[31] + fall[31])/2 - dq
let rxdcd = rxf - rxr
let rx_rf = rxr - rxf
let rf0 = rise[0] - fall[0]
let rf31 = rise[31] - fall[31]
let pulse_err = (wout - win)/win*100

* a missed measurement leaves a delay or width at zero or below, so no figure is printed for it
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
if lnr <= 0
  let ok = 0
end
if lnf <= 0
  let ok = 0
end
if rxr <= 0
  let ok = 0
end
if rxf <= 0
  let ok = 0
end
if win <= 0
  let ok = 0
end
if dlr0 <= 0
  let ok = 0
end
if dlf0 <= 0
  let ok = 0
end
if dlr31 <= 0
  let ok = 0
end
if dlf31 <= 0
  let ok = 0
end
if wout <= 0
  let ok = 0
end
if ok = 1
  echo "max_step_ps = $&smax"
  echo "min_step_ps = $&smin"
  echo "range_ps = $&range"
  echo "rise_fall_code0_ps = $&rfd0"
  echo "rise_fall_code31_ps = $&rfd31"
  echo "window_ui = $&window"
  echo "code0_ps = $&code0"
  echo "dq_path_ps = $&dq"
  echo "rel_code0_ps = $&rel0"
  echo "rel_code15_ps = $&rel15"
  echo "rel_code16_ps = $&rel16"
  echo "rel_code31_ps = $&rel31"
  echo "rx_dcd_ps = $&rxdcd"
  echo "rise_less_fall_code0_ps = $&rf0"
  echo "rise_less_fall_code31_ps = $&rf31"
  echo "rx_rise_less_fall_ps = $&rx_rf"
  echo "dly_rise_less_fall_code0_ps = $&dly0"
  echo "dly_rise_less_fall_code31_ps = $&dly31"
  echo "stbuf_rise_less_fall_code0_ps = $&buf0"
  echo "stbuf_rise_less_fall_code31_ps = $&buf31"
  echo "pulse_in_ps = $&win"
  echo "pulse_out_ps = $&wout"
  echo "pulse_error_pct = $&pulse_err"
else
  echo "dqs_delay: a delay measurement failed"
end
.endc
.end
