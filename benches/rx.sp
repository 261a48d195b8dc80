rx: receive chain from the pad, offset and overdrive

.param cdq=12

vddq vddq 0 {vddq}
vdd vdd 0 {vdd}
* the dq receiver's own supply, for its current
vddq_rx vddq_rx 0 {vddq}

* vref from the board divider, as in the lane
rvref_top vddq vref_board 1k
rvref_bottom vref_board 0 1k
cvref_board vref_board 0 100n
rvref vref_board vref 50

* dbias from the reference's 60 uA, mirrors and arrays off
rzq zq 0 15k
cpin zq 0 0.25p
cboard zq 0 5p
xzq vddq 0 zq en_ref 0 pbias pcas nbias ncas dbias zq_ref
* guesses at the reference's balance, which it does not reach by Newton from zero
.nodeset v(zq)={vddq/2} v(xzq.r1_s)={0.764*vddq} v(xzq.nci)={0.602*vddq}

* controls through the lane's 100 ohm
ven_ref en_refx 0 {vddq}
ren_ref en_refx en_ref 100
ven_rx en_rxx 0 {vddq}
ren_rx en_rxx en_rx 100
vrst rstx 0 0
rrst rstx rst 100
vq4 q4x 0 {floor(cdq/16)*vdd}
vq3 q3x 0 {(floor(cdq/8)-2*floor(cdq/16))*vdd}
vq2 q2x 0 {(floor(cdq/4)-2*floor(cdq/8))*vdd}
vq1 q1x 0 {(floor(cdq/2)-2*floor(cdq/4))*vdd}
vq0 q0x 0 {(cdq-2*floor(cdq/2))*vdd}
rq4 q4x q4 100
rq3 q3x q3 100
rq2 q2x q2 100
rq1 q1x q1 100
rq0 q0x q0 100

* dq from the channel's 50 ohm; the control section sets each waveform
vdq dqx 0 pwl(0 {vddq/2} 1n {vddq/2})
rdq dqx pad 50
xesd vddq 0 pad core pad_esd

* complementary strobes through 100 ohm with 50 ps edges, as stbuf gives them
vst stx 0 pulse(0 {vdd} 1u 50p 50p 575p 1.25n)
rst_src stx st 100
vstb stbx 0 pulse({vdd} 0 1u 50p 50p 575p 1.25n)
rstb_src stbx stb 100

* the chain of dq_rx_path with one sampler on each strobe; each des4 is its input inverter,
* the only devices on its d pin, driving the next inverter
xrv_rx vref vref_rx sky130_fd_pr__res_generic_po w=1 l=10 mult=1
xcv_rx vref_rx 0 sky130_fd_pr__cap_mim_m3_1 w=40 l=40 mult=1
xrv_s vref vref_s sky130_fd_pr__res_generic_po w=1 l=10 mult=1
xcv_s vref_s 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mult=1
xrx vddq_rx 0 core vref_rx dbias en_rx rxd rx
xdly vdd 0 rxd dbias q4 q3 q2 q1 q0 dqd dly
xsr vdd 0 dqd vref_s st sr srb sampler
xsf vdd 0 dqd vref_s stb sf sfb sampler
xlr vdd 0 sr dnr dbr inverters
xlf vdd 0 sf dnf dbf inverters
cw_rxd rxd 0 10f
cw_dqd dqd 0 15f
cw_vref vref_rx 0 10f
cw_vref_s vref_s 0 20f

.subckt inverters vdd vss in mid out
xp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1
xn1 mid in vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
xp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.2 nf=1
xn2 out mid vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.6 nf=1
.ends inverters

* the overdrive row is judged without mismatch, so mismatch runs skip that transient
vmm mm 0 {MC_MM_SWITCH}
rmm mm 0 1meg

.control
set num_threads=1
* levels from the sources themselves, so no operating point is solved before the transients
let vq = @vddq[dc]
let vd = @vdd[dc]
* the DRAM's 34 ohm against the 60 ohm ODT at vtt
let hq = vq/2
let full = hq*60/94
let hi_level = hq + full
let lo_level = hq - full
let up25 = hq + 0.025
let down25 = hq - 0.025
let hd = vd/2
let mismatch = @vmm[dc]
set mismatch = $&mismatch
set hq = $&hq
* An operating point that ngspice completes by a short transient leaves the board's 100 nF
* reference capacitor part charged, so every transient checks the divider level and voids the run.
set op_bad = 0
set hd = $&hd
set vd = $&vd
set hi_level = $&hi_level
set lo_level = $&lo_level
set up25 = $&up25
set down25 = $&down25
destroy all

* path delay, pad to sampler input, on full-swing edges
alter @vdq[pwl] = [ 0 $lo_level 375p $lo_level 625p $hi_level 1625p $hi_level 1875p $lo_level 9n $lo_level ]
tran 5p 5n 0 25p
if abs(v(vref_board)[0] - $hq) gt 1m
  set op_bad = 1
end
meas tran pad_rise when v(pad)=$hq rise=1
meas tran pad_fall when v(pad)=$hq fall=1
meas tran dqd_rise when v(dqd)=$hd rise=1
meas tran dqd_fall when v(dqd)=$hd fall=1
let delay = (dqd_rise - pad_rise + dqd_fall - pad_fall)/2
let skew = (dqd_rise - pad_rise) - (dqd_fall - pad_fall)
set delay = $&delay
set skew = $&skew
destroy all

* overdrive: a bit 25 mV about vref right after an opposite full-swing bit, alone and followed by its
* like, on either sampler; bits of 625 ps from 1 ns, ramps of 250 ps (150 ps 20-80 %) centred on the bit edges
set errors = -1
set missed = 0
set supply_ua = -1
set lone_low_ps = -1
set lone_high_ps = -1
if $mismatch lt 0.5
alter @vdq[pwl] = [ 0 $hi_level 1500p $hi_level 1750p $down25 2125p $down25 2375p $hi_level
+ 3375p $hi_level 3625p $down25 4625p $down25 4875p $hi_level 5875p $hi_level
+ 6125p $lo_level 7125p $lo_level 7375p $up25 7750p $up25 8000p $lo_level
+ 9000p $lo_level 9250p $up25 10250p $up25 10500p $lo_level 20n $lo_level ]
* st rises in the centre of even bits and stb in the centre of odd bits, one path delay late
let first = 1n + 312.5p + $delay - 25p
alter @vst[pulse] = [ 0 $vd $&first 50p 50p 575p 1.25n ]
alter @vstb[pulse] = [ $vd 0 $&first 50p 50p 575p 1.25n ]
let stop = 11.25n + $delay
tran 5p $&stop 0 25p
if abs(v(vref_board)[0] - $hq) gt 1m
  set op_bad = 1
end

* receiver supply over the sixteen bits, and its own width of the first lone low and lone high bit
meas tran supply avg i(vddq_rx) from=1n to=11n
let supply_ua = -1e6*supply
set supply_ua = $&supply_ua
let edge = vector(7)
let k = 0
while k < 4
  let tf = -1
  let tr = -1
  let crossing = k + 1
  meas tran tf when v(rxd)=$hq fall=$&crossing
  meas tran tr when v(rxd)=$hq rise=$&crossing
  let edge[2*k] = tf
  if k < 3
    let edge[2*k + 1] = tr
  end
  let k = k + 1
end
* a lone bit that rxd misses shifts the crossings, so each width must lie within one bit
let low_width = edge[1] - edge[0]
let high_width = edge[6] - edge[5]
if (low_width gt 0) * (low_width lt 625p) * (edge[0] gt 1.5n) * (edge[0] lt 3n + $delay) = 1
  let lone_low_ps = 1e12*low_width
  set lone_low_ps = $&lone_low_ps
end
if (high_width gt 0) * (high_width lt 625p) * (edge[5] gt 7n) * (edge[5] lt 8.5n + $delay) = 1
  let lone_high_ps = 1e12*high_width
  set lone_high_ps = $&lone_high_ps
end
let expect = vector(16)
compose expect values 1 0 1 1 0 0 1 1 0 0 1 0 0 1 1 0
let errors = 0
let missed = 0
let bit = 0
while bit < 16
  let t = 1n + (bit + 0.5)*625p + $delay + 450p
  let decision = -1
  if bit - 2*floor(bit/2) = 0
    meas tran decision find v(sr) at=$&t
  else
    meas tran decision find v(sf) at=$&t
  end
  if decision lt -0.5
    let missed = 1
  end
  let got = decision gt $hd
  if got ne expect[bit]
    let errors = errors + 1
  end
  let bit = bit + 1
end
set errors = $&errors
set missed = $&missed
destroy all
end

* offset: bisection on the levels that follow a full-swing low bit (a) and a full-swing high bit (b),
* each held 2 ns and decided by the st sampler one path delay after 1.5 ns of it
set lost = 0
let low_a = $hq - 0.032
let high_a = $hq + 0.032
let low_b = $hq - 0.032
let high_b = $hq + 0.032
let strobe = 2n + $delay - 25p
let read_a = 2.45n + $delay
let read_b = 4.95n + $delay
let stop = 5.05n + $delay
let step = 0
while step < 5
  let level_a = (low_a + high_a)/2
  let level_b = (low_b + high_b)/2
  set level_a = $&level_a
  set level_b = $&level_b
  alter @vdq[pwl] = [ 0 $lo_level 375p $lo_level 625p $level_a 2375p $level_a 2625p $hi_level
+   3000p $hi_level 3250p $level_b 9n $level_b ]
  alter @vst[pulse] = [ 0 $vd $&strobe 50p 50p 575p 1.25n ]
  alter @vstb[pulse] = [ $vd 0 $&strobe 50p 50p 575p 1.25n ]
  tran 5p $&stop 0 25p
  if abs(v(vref_board)[0] - $hq) gt 1m
    set op_bad = 1
  end
  let decision_a = -1
  let decision_b = -1
  meas tran decision_a find v(sr) at=$&read_a
  meas tran decision_b find v(sr) at=$&read_b
  if decision_a lt -0.5
    set lost = 1
  end
  if decision_b lt -0.5
    set lost = 1
  end
  let got_a = decision_a gt $hd
  let got_b = decision_b gt $hd
  set got_a = $&got_a
  set got_b = $&got_b
  destroy all
  if $got_a = 1
    let high_a = $level_a
  else
    let low_a = $level_a
  end
  if $got_b = 1
    let high_b = $level_b
  else
    let low_b = $level_b
  end
  let step = step + 1
end

* a flip beyond the window leaves one end of it untouched
let bounded = (low_a gt $hq - 0.0315) * (high_a lt $hq + 0.0315) * (low_b gt $hq - 0.0315) * (high_b lt $hq + 0.0315)
let up_mv = 1e3*((low_a + high_a)/2 - $hq)
let down_mv = 1e3*((low_b + high_b)/2 - $hq)
let worse_mv = up_mv
if abs(down_mv) gt abs(up_mv)
  let worse_mv = down_mv
end
let hysteresis_mv = up_mv - down_mv
let delay_ps = 1e12*$delay
let skew_ps = 1e12*$skew
if $op_bad = 1
  echo "rx: an operating point left vref off the divider level, so no figure is printed"
else
  echo "dq_path_ps = $&delay_ps"
  echo "dq_path_skew_ps = $&skew_ps"
  if $mismatch lt 0.5
    if $missed = 0
      echo "overdrive_errors = $errors"
    else
      echo "rx: an overdrive decision was not measured"
    end
    if $supply_ua gt 0
      echo "rx_supply_ua = $supply_ua"
    else
      echo "rx: the receiver's supply current was not measured"
    end
    if $lone_low_ps gt 0
      echo "rxd_lone_low_ps = $lone_low_ps"
    else
      echo "rx: the lone low bit's width at rxd was not measured"
    end
    if $lone_high_ps gt 0
      echo "rxd_lone_high_ps = $lone_high_ps"
    else
      echo "rx: the lone high bit's width at rxd was not measured"
    end
  end
  if bounded * (1 - $lost) = 1
    echo "flip_up_mv = $&up_mv"
    echo "flip_down_mv = $&down_mv"
    echo "hysteresis_mv = $&hysteresis_mv"
    echo "offset_mv = $&worse_mv"
  else
    echo "rx: a flip point lies outside +-32 mV or was not measured, so no offset is printed"
  end
end
.endc
.end
