read capture, strobe buffer to word clocks

* dq is delayed by about the strobe buffer's insertion delay, which the trained code absorbs in the lane
.param tdq=200p

vdd vdd 0 {vdd}

* two isolated 8-bit bursts, 0x2d then 0xb4, lsb first, 625 ps bits
vdq dqx 0 pwl(0p 0 4975p 0 5025p {vdd} 5600p {vdd} 5650p 0 6225p 0 6275p {vdd} 7475p {vdd} 7525p 0 8100p 0
+ 8150p {vdd} 8725p {vdd} 8775p 0 23225p 0 23275p {vdd} 23850p {vdd} 23900p 0 24475p 0 24525p {vdd} 25725p {vdd}
+ 25775p 0 26350p 0 26400p {vdd} 26975p {vdd} 27025p 0) td={tdq}
rdq dqx dq 300

* dqs edges in the middle of each bit (ui/2 after dq), and stray edges at 14 ns with the gate closed
vdqs dqsx 0 pwl(0p 0 5287p 0 5337p {vdd} 5912p {vdd} 5962p 0 6537p 0 6587p {vdd} 7162p {vdd} 7212p 0 7787p 0
+ 7837p {vdd} 8412p {vdd} 8462p 0 9037p 0 9087p {vdd} 9662p {vdd} 9712p 0 13975p 0 14025p {vdd} 14600p {vdd}
+ 14650p 0 15225p 0 15275p {vdd} 15850p {vdd} 15900p 0 16475p 0 16525p {vdd} 17100p {vdd} 17150p 0 17725p 0
+ 17775p {vdd} 18350p {vdd} 18400p 0 22287p 0 22337p {vdd} 22912p {vdd} 22962p 0 23537p 0 23587p {vdd}
+ 24162p {vdd} 24212p 0 24787p 0 24837p {vdd} 25412p {vdd} 25462p 0 26037p 0 26087p {vdd} 26662p {vdd} 26712p 0)
rdqs dqsx dqs 300

* gate, opened in the preamble and closed in the postamble, and rst as its complement
vgate gatex 0 pwl(0p 0 4587p 0 4637p {vdd} 10112p {vdd} 10162p 0 21587p 0 21637p {vdd} 27112p {vdd} 27162p 0)
rgate gatex gate 300
vrst rstx 0 pwl(0p {vdd} 4587p {vdd} 4637p 0 10112p 0 10162p {vdd} 21587p {vdd} 21637p 0 27112p 0 27162p {vdd})
rrst rstx rst 300

vref vrefx 0 {vddq/2}
rref vrefx vref 50
cref vref 0 10p

xstbuf vdd 0 dqs gate st stb stbuf
xrise vdd 0 dq vref st qr qbr sampler
xfall vdd 0 dq vref stb qf qbf sampler
xdesr vdd 0 qr st rst r3 r2 r1 r0 ck4r des4
xdesf vdd 0 qf stb rst f3 f2 f1 f0 ck4f des4

* routes
cst st 0 15f
cstb stb 0 15f
cqr qr 0 5f
cqf qf 0 5f
cdq dq 0 10f

.tran 2p 30n 0 20p

.control
run
let half = v(vdd)[0]/2
let bit_errors = 0

* bits at the first ck4 rising edge after each burst, rise des4 even bits, fall des4 odd bits
meas tran ck4r_1 when v(ck4r)=half rise=1 td=5n
meas tran ck4f_1 when v(ck4f)=half rise=1 td=5n
meas tran ck4r_2 when v(ck4r)=half rise=1 td=22n
meas tran ck4f_2 when v(ck4f)=half rise=1 td=22n
meas tran level_1_0 find v(r0) at=$&ck4r_1
let bit_1_0 = level_1_0 gt half
let bit_errors = bit_errors + abs(bit_1_0 - 1)
meas tran level_1_1 find v(f0) at=$&ck4f_1
let bit_1_1 = level_1_1 gt half
let bit_errors = bit_errors + abs(bit_1_1 - 0)
meas tran level_1_2 find v(r1) at=$&ck4r_1
let bit_1_2 = level_1_2 gt half
let bit_errors = bit_errors + abs(bit_1_2 - 1)
meas tran level_1_3 find v(f1) at=$&ck4f_1
let bit_1_3 = level_1_3 gt half
let bit_errors = bit_errors + abs(bit_1_3 - 1)
meas tran level_1_4 find v(r2) at=$&ck4r_1
let bit_1_4 = level_1_4 gt half
let bit_errors = bit_errors + abs(bit_1_4 - 0)
meas tran level_1_5 find v(f2) at=$&ck4f_1
let bit_1_5 = level_1_5 gt half
let bit_errors = bit_errors + abs(bit_1_5 - 1)
meas tran level_1_6 find v(r3) at=$&ck4r_1
let bit_1_6 = level_1_6 gt half
let bit_errors = bit_errors + abs(bit_1_6 - 0)
meas tran level_1_7 find v(f3) at=$&ck4f_1
let bit_1_7 = level_1_7 gt half
let bit_errors = bit_errors + abs(bit_1_7 - 0)
echo "burst 1 bits b0..b7: $&bit_1_0 $&bit_1_1 $&bit_1_2 $&bit_1_3 $&bit_1_4 $&bit_1_5 $&bit_1_6 $&bit_1_7"
meas tran level_2_0 find v(r0) at=$&ck4r_2
let bit_2_0 = level_2_0 gt half
let bit_errors = bit_errors + abs(bit_2_0 - 0)
meas tran level_2_1 find v(f0) at=$&ck4f_2
let bit_2_1 = level_2_1 gt half
let bit_errors = bit_errors + abs(bit_2_1 - 0)
meas tran level_2_2 find v(r1) at=$&ck4r_2
let bit_2_2 = level_2_2 gt half
let bit_errors = bit_errors + abs(bit_2_2 - 1)
meas tran level_2_3 find v(f1) at=$&ck4f_2
let bit_2_3 = level_2_3 gt half
let bit_errors = bit_errors + abs(bit_2_3 - 0)
meas tran level_2_4 find v(r2) at=$&ck4r_2
let bit_2_4 = level_2_4 gt half
let bit_errors = bit_errors + abs(bit_2_4 - 1)
meas tran level_2_5 find v(f2) at=$&ck4f_2
let bit_2_5 = level_2_5 gt half
let bit_errors = bit_errors + abs(bit_2_5 - 1)
meas tran level_2_6 find v(r3) at=$&ck4r_2
let bit_2_6 = level_2_6 gt half
let bit_errors = bit_errors + abs(bit_2_6 - 0)
meas tran level_2_7 find v(f3) at=$&ck4f_2
let bit_2_7 = level_2_7 gt half
let bit_errors = bit_errors + abs(bit_2_7 - 1)
echo "burst 2 bits b0..b7: $&bit_2_0 $&bit_2_1 $&bit_2_2 $&bit_2_3 $&bit_2_4 $&bit_2_5 $&bit_2_6 $&bit_2_7"
echo "bits_compared = 16"
echo "bit_errors = $&bit_errors"

* word settled ahead of ck4, from bits that change between the bursts
meas tran qr_2 when v(r0)=half fall=1 td=22n
meas tran qf_2 when v(f1)=half fall=1 td=22n
let setup_rise = 1e12*(ck4r_2 - qr_2)
let setup_fall = 1e12*(ck4f_2 - qf_2)
echo "word_setup_rise_ps = $&setup_rise"
echo "word_setup_fall_ps = $&setup_fall"

* divider reset after the last capture at the closing gate
meas tran capture_2 when v(stb)=half fall=1 td=27n
meas tran reset_2 when v(xdesf.r)=half rise=1 td=27n
let reset_margin = 1e12*(reset_2 - capture_2)
echo "reset_after_capture_ps = $&reset_margin"

* strobe delays and their match, first edges of burst 1
meas tran st_up trig v(dqs) val=half rise=1 td=5n targ v(st) val=half rise=1 td=5n
meas tran stb_up trig v(dqs) val=half fall=1 td=5n targ v(stb) val=half rise=1 td=5n
meas tran st_down trig v(dqs) val=half fall=1 td=5n targ v(st) val=half fall=1 td=5n
meas tran stb_down trig v(dqs) val=half rise=2 td=5n targ v(stb) val=half fall=1 td=5n
let strobe_delay = 1e12*st_up
let skew_rise = 1e12*(stb_up - st_up)
let skew_fall = 1e12*(stb_down - st_down)
let skew_cross = 1e12*(stb_down - st_up)
echo "strobe_delay_ps = $&strobe_delay"
echo "strobe_skew_rise_ps = $&skew_rise"
echo "strobe_skew_fall_ps = $&skew_fall"
echo "strobe_skew_cross_ps = $&skew_cross"

* strobes while the gate is closed, and before the first edge of each burst
meas tran st_a max v(st) from=0.2n to=5.3n
meas tran st_b max v(st) from=10.8n to=22.3n
meas tran st_c max v(st) from=27.8n to=30n
meas tran stb_a max v(stb) from=0.2n to=5.9n
meas tran stb_b max v(stb) from=10.8n to=22.9n
meas tran stb_c max v(stb) from=27.8n to=30n
let closed = 1e3*max(max(max(st_a, st_b), max(st_c, stb_a)), max(stb_b, stb_c))
echo "closed_strobe_max_mv = $&closed"
.endc

.end
