ser8 testbench: 1.6 Gb/s pattern, bit widths and duty-cycle error at q

* supply
vvdd vdd 0 {vdd}

* clocks through 100 ohm, 50 ps 20-80 % edges
* each clock edge falls midway between rises of the next faster clock
vck800 ck800_src 0 pulse(0 {vdd} 958.3p 83.3p 83.3p 541.7p 1250p)
rck800 ck800_src ck800 100
vck400 ck400_src 0 pulse(0 {vdd} 1583.3p 83.3p 83.3p 1166.7p 2500p)
rck400 ck400_src ck400 100
vck200 ck200_src 0 pulse(0 {vdd} 2833.3p 83.3p 83.3p 2416.7p 5000p)
rck200 ck200_src ck200 100

* data through 100 ohm, changing at the ck200 fall
* words 10110010, 01001101, 01010101, 10101010 (d7 first written, d0 sent first)
vd0 d0_src 0 pwl(0.0p {0*vdd} 5333.3p {0*vdd} 5416.7p {1*vdd} 15333.3p {1*vdd} 15416.7p {0*vdd} 25333.3p {0*vdd} 25416.7p {1*vdd})
rd0 d0_src d0 100
vd1 d1_src 0 pwl(0.0p {1*vdd} 5333.3p {1*vdd} 5416.7p {0*vdd} 15333.3p {0*vdd} 15416.7p {1*vdd} 25333.3p {1*vdd} 25416.7p {0*vdd})
rd1 d1_src d1 100
vd2 d2_src 0 pwl(0.0p {0*vdd} 5333.3p {0*vdd} 5416.7p {1*vdd} 15333.3p {1*vdd} 15416.7p {0*vdd} 25333.3p {0*vdd} 25416.7p {1*vdd})
rd2 d2_src d2 100
vd3 d3_src 0 pwl(0.0p {0*vdd} 5333.3p {0*vdd} 5416.7p {1*vdd} 10333.3p {1*vdd} 10416.7p {0*vdd} 15333.3p {0*vdd} 15416.7p {1*vdd} 20333.3p {1*vdd} 20416.7p {0*vdd} 25333.3p {0*vdd} 25416.7p {1*vdd} 30333.3p {1*vdd} 30416.7p {0*vdd})
rd3 d3_src d3 100
vd4 d4_src 0 pwl(0.0p {1*vdd} 5333.3p {1*vdd} 5416.7p {0*vdd} 10333.3p {0*vdd} 10416.7p {1*vdd} 15333.3p {1*vdd} 15416.7p {0*vdd} 20333.3p {0*vdd} 20416.7p {1*vdd} 25333.3p {1*vdd} 25416.7p {0*vdd} 30333.3p {0*vdd} 30416.7p {1*vdd})
rd4 d4_src d4 100
vd5 d5_src 0 pwl(0.0p {1*vdd} 5333.3p {1*vdd} 5416.7p {0*vdd} 15333.3p {0*vdd} 15416.7p {1*vdd} 25333.3p {1*vdd} 25416.7p {0*vdd})
rd5 d5_src d5 100
vd6 d6_src 0 pwl(0.0p {0*vdd} 5333.3p {0*vdd} 5416.7p {1*vdd} 15333.3p {1*vdd} 15416.7p {0*vdd} 25333.3p {0*vdd} 25416.7p {1*vdd})
rd6 d6_src d6 100
vd7 d7_src 0 pwl(0.0p {1*vdd} 5333.3p {1*vdd} 5416.7p {0*vdd} 15333.3p {0*vdd} 15416.7p {1*vdd} 25333.3p {1*vdd} 25416.7p {0*vdd})
rd7 d7_src d7 100

xser8 vdd 0 d0 d1 d2 d3 d4 d5 d6 d7 ck200 ck200b ck400 ck400b ck800 ck800b q ser8

* pre-driver as the load on q
xload vdd 0 q vdd 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 pub7 pub6 pub5 pub4 pub3 pub2 pub1 pub0 pdg7 pdg6 pdg5 pdg4 pdg3 pdg2 pdg1 pdg0 predrv

.include spice/ser8.spice

.tran 5p 30562p

.control
set num_threads=1
run
rusage trantime tranpoints traniter
meas tran vsup avg v(vdd) from=0 to=1n
let half = vsup / 2

* clock buffer skew, true phase against the complement
meas tran tr200 when v(xser8.c200)=$&half rise=2 from=10062p
let ta = tr200 - 1250e-12
meas tran tf200 when v(ck200b)=$&half fall=1 from=$&ta
meas tran tf200b when v(xser8.c200)=$&half fall=1 from=$&tr200
let ta = tf200b - 1250e-12
meas tran tr200b when v(ck200b)=$&half rise=1 from=$&ta
let skew_rise200 = (tr200 - tf200) * 1e12
let skew_fall200 = (tf200b - tr200b) * 1e12
echo "ckbuf200_skew_rise_ps = $&skew_rise200"
echo "ckbuf200_skew_fall_ps = $&skew_fall200"
meas tran tr400 when v(xser8.c400)=$&half rise=2 from=10062p
let ta = tr400 - 625e-12
meas tran tf400 when v(ck400b)=$&half fall=1 from=$&ta
meas tran tf400b when v(xser8.c400)=$&half fall=1 from=$&tr400
let ta = tf400b - 625e-12
meas tran tr400b when v(ck400b)=$&half rise=1 from=$&ta
let skew_rise400 = (tr400 - tf400) * 1e12
let skew_fall400 = (tf400b - tr400b) * 1e12
echo "ckbuf400_skew_rise_ps = $&skew_rise400"
echo "ckbuf400_skew_fall_ps = $&skew_fall400"
meas tran tr800 when v(xser8.c800)=$&half rise=2 from=10062p
let ta = tr800 - 312e-12
meas tran tf800 when v(ck800b)=$&half fall=1 from=$&ta
meas tran tf800b when v(xser8.c800)=$&half fall=1 from=$&tr800
let ta = tf800b - 312e-12
meas tran tr800b when v(ck800b)=$&half rise=1 from=$&ta
let skew_rise800 = (tr800 - tf800) * 1e12
let skew_fall800 = (tf800b - tr800b) * 1e12
echo "ckbuf800_skew_rise_ps = $&skew_rise800"
echo "ckbuf800_skew_fall_ps = $&skew_fall800"
let skew200 = max(abs(skew_rise200), abs(skew_fall200))
let skew400 = max(abs(skew_rise400), abs(skew_fall400))
let skew800 = max(abs(skew_rise800), abs(skew_fall800))
let ckbuf_skew = max(skew200, max(skew400, skew800))
echo "ckbuf_skew_ps = $&ckbuf_skew"

* edges at q
compose nexp values 15 16 18 20 21 22 23 24 25 26 27 28 29 31 32 33 34 35 36 37 38 39 40 42 44 45
let nedge = 26
let tq = vector(nedge)
let missing = 0
let k = 0
while k < nedge
  let kk = k + 1
  let tx = -1
  meas tran tx when v(q)=$&half cross=$&kk from=10062p
  if tx < 0
    echo "edge $&kk of q not found"
    let missing = missing + 1
  end
  let tq[k] = tx
  let k = k + 1
end
let slot = floor((tq - 1.0000e-09) / 6.2500e-10)
let resid = (tq - 1.0000e-09 - slot * 6.2500e-10) * 1e12
let errors = 0
let acc = vector(8) * 0
let cnt = vector(8) * 0
let sum_odd = 0
let n_odd = 0
let sum_even = 0
let n_even = 0
let wmin = 1e6
let wmax = 0
let k = 0
while k < nedge
  let s = slot[k]
  let e = nexp[k]
  if s <> e
    let errors = errors + 1
  end
  let r = resid[k]
  if s - 2 * floor(s / 2) > 0.5
    let sum_odd = sum_odd + r
    let n_odd = n_odd + 1
  else
    let sum_even = sum_even + r
    let n_even = n_even + 1
  end
  if k < nedge - 1
    let s2 = slot[k + 1]
    if s2 - s = 1
      let w = (tq[k + 1] - tq[k]) * 1e12
      let p = s - 6 - 8 * floor((s - 6) / 8)
      let acc[p] = acc[p] + w
      let cnt[p] = cnt[p] + 1
      if w < wmin
        let wmin = w
      end
      if w > wmax
        let wmax = w
      end
    end
  end
  let k = k + 1
end

* rises and falls alternate from the known first edge
let first_up = 0
let sum_up = 0
let sum_down = 0
let k = 0
while k < nedge
  let u = k + first_up
  if u - 2 * floor(u / 2) > 0.5
    let sum_up = sum_up + resid[k]
  else
    let sum_down = sum_down + resid[k]
  end
  let k = k + 1
end
let duty = abs(sum_odd / n_odd - sum_even / n_even)
let pwd = abs(sum_down - sum_up) / (nedge / 2)
let errors = errors + missing
echo "pattern_errors = $&errors"
echo "q_duty_error_ps = $&duty"
echo "q_pulse_distortion_ps = $&pwd"
echo "q_width_min_ps = $&wmin"
echo "q_width_max_ps = $&wmax"
let wp = acc[0] / cnt[0]
echo "q_width_d0_ps = $&wp"
let wp = acc[1] / cnt[1]
echo "q_width_d1_ps = $&wp"
let wp = acc[2] / cnt[2]
echo "q_width_d2_ps = $&wp"
let wp = acc[3] / cnt[3]
echo "q_width_d3_ps = $&wp"
let wp = acc[4] / cnt[4]
echo "q_width_d4_ps = $&wp"
let wp = acc[5] / cnt[5]
echo "q_width_d5_ps = $&wp"
let wp = acc[6] / cnt[6]
echo "q_width_d6_ps = $&wp"
let wp = acc[7] / cnt[7]
echo "q_width_d7_ps = $&wp"

* latency from the ck200 rise at the input to the start of d0 at q
meas tran tlaunch when v(ck200)=$&half rise=1 from=12575p
let lat = (tq[5] - tlaunch) * 1e12
echo "latency_ps = $&lat"
.endc

.end
