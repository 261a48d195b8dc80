dqs_delay: strobe path delay over the 32 codes of dly, on the read path as built

* One transient steps the strobe code through 0 to 31, one code a slot of 5 ns from tfirst. Each
* slot holds a 2 ui preamble or more, then two single-ui strobe pulses, edge aligned with a data
* burst on dq. The code changes at the slot start, after the last strobe edge of the slot before
* has left the delay line at ss. Lone short pulses through dly run in their own deck (dly_pulse).
.param ui=625p slot=5n tfirst=10n lead=200p tedge=333p swing=0.15

* supplies, reference and bias
vddq vddq 0 {vddq}
vdd vdd 0 {vdd}
rvref_top vddq vref_board 1k
rvref_bottom vref_board 0 1k
rvref vref_board vref 50
cvref_board vref_board 0 100n
xcvref vref 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20 m=1
ven en_src 0 {vddq}
ren en_src en 100
rzq zq 0 15k
cpin zq 0 0.25p
cboard zq 0 5p
xzq vddq 0 zq en 0 pbias pcas nbias ncas dbias zq_ref

* odt on both pads at the register's reset code, 24 (60 ohm at typical), at every corner
vodt odt_src 0 {vddq}
rodt odt_src odt 100
vsel_high sel_high_src 0 {vddq}
rsel_high sel_high_src sel_high 100
vsel_low sel_low 0 0

* dram end: a 50 ohm source with real edges into each odt pad, about swing at the pad
* strobe pair, low until each slot's first rise at slot start plus lead
vsp0 sp0 0 {vddq/2 - swing*110/60}
vsp1 sp1 sp0 pulse(0 {2*swing*110/60} {tfirst+lead-tedge/2} {tedge} {tedge} {ui-tedge} {slot})
vsp2 sp sp1 pulse(0 {2*swing*110/60} {tfirst+lead+2*ui-tedge/2} {tedge} {tedge} {ui-tedge} {slot})
vsn0 sn0 0 {vddq/2 + swing*110/60}
vsn1 sn1 sn0 pulse(0 {-2*swing*110/60} {tfirst+lead-tedge/2} {tedge} {tedge} {ui-tedge} {slot})
vsn2 sn sn1 pulse(0 {-2*swing*110/60} {tfirst+lead+2*ui-tedge/2} {tedge} {tedge} {ui-tedge} {slot})
rsp sp padp 50
rsn sn padn 50
* data 1001 on the strobe's edges, twice the strobe swing about vref
vdq0 dq0 0 {vddq/2 - 2*swing*110/60}
vdq1 dq1 dq0 pulse(0 {4*swing*110/60} {tfirst+lead-tedge/2} {tedge} {tedge} {ui-tedge} {slot})
vdq2 dq dq1 pulse(0 {4*swing*110/60} {tfirst+lead+3*ui-tedge/2} {tedge} {tedge} {ui-tedge} {slot})
rdq dq pad_dq 50

* logic: strobe code from a binary count of slots, dq code at the register's reset value, 12
vk0 k0x 0 pulse(0 {vdd} {tfirst+slot-25p} 50p 50p {slot-50p} {2*slot})
vk1 k1x 0 pulse(0 {vdd} {tfirst+2*slot-25p} 50p 50p {2*slot-50p} {4*slot})
vk2 k2x 0 pulse(0 {vdd} {tfirst+4*slot-25p} 50p 50p {4*slot-50p} {8*slot})
vk3 k3x 0 pulse(0 {vdd} {tfirst+8*slot-25p} 50p 50p {8*slot-50p} {16*slot})
vk4 k4x 0 pulse(0 {vdd} {tfirst+16*slot-25p} 50p 50p {16*slot-50p} {32*slot})
rk0 k0x k0 100
rk1 k1x k1 100
rk2 k2x k2 100
rk3 k3x k3 100
rk4 k4x k4 100
vlogic_high logic_high_src 0 {vdd}
rdq_high logic_high_src dq_high 100
vdq_low dq_low 0 0
* gate word: bit 7 of the first word and every bit after it high, so the gate input rises near
* 9.5 ns, inside the first preamble, and stbuf stays open from there
vgate_last gate_last_src 0 {vdd}
rgate_last gate_last_src gate_last 100
vgate_word gate_word_src 0 pwl(0 0 5350p 0 5400p {vdd})
rgate_word gate_word_src gate_word 100

* rst from the logic, released before the first preamble
vrst rst_src 0 pwl(0 {vdd} 2975p {vdd} 3025p 0)
rrst rst_src rst 100

* serialiser clocks through 100 ohm, as the write path
* The clocks stop low at 10.4 ns, once a whole ck200 cycle has loaded the second word, all ones,
* into every latch of the tree. An idle ser8 takes about a third off the transient, and gate keeps
* its level.
vck800 ck800_src 0 pulse(0 {vdd} 958.3p 83.3p 83.3p 541.7p 1250p 8)
rck800 ck800_src ck800 100
vck400 ck400_src 0 pulse(0 {vdd} 1583.3p 83.3p 83.3p 1166.7p 2500p 4)
rck400 ck400_src ck400 100
vck200 ck200_src 0 pulse(0 {vdd} 2833.3p 83.3p 83.3p 2416.7p 5000p 2)
rck200 ck200_src ck200 100

* read path
* dq keeps its pad, rx and dly copy as built. Its data edges meet the strobe at the samplers at
* code 0 and kick st and stb through their feedthrough capacitors, and the samplers and both des4
* are the strobe's own load.
xterm_dq vddq 0 odt sel_low sel_low sel_low sel_high sel_high sel_low sel_low sel_low
+ sel_low sel_low sel_low sel_high sel_high sel_low sel_low sel_low pad_dq core_dq term_pad
xdq vdd vddq 0 core_dq vref dbias en dq_low dq_high dq_high dq_low dq_low st stb rst
+ qr3 qr2 qr1 qr0 ck4r qf3 qf2 qf1 qf0 ck4f dq_rx_path
xdqs vdd vddq 0 odt sel_low sel_low sel_low sel_high sel_high sel_low sel_low sel_low
+ sel_low sel_low sel_low sel_high sel_high sel_low sel_low sel_low en dbias k4 k3 k2 k1 k0
+ gate_last gate_word gate_word gate_word gate_word gate_word gate_word gate_word
+ ck200 ck400 ck800 st stb padp padn rst dqs_path

.include spice/ser8.spice
.include spice/term_pad.spice
.include spice/dq_rx_path.spice
.include spice/dqs_path.spice

* the operating point needs gmin stepping in every run, so the direct attempt is skipped
.options noopiter

.control
set num_threads=1
set wr_singlescale
save v(padp) v(padn) v(pad_dq) v(vref) v(xdqs.gate) v(xdqs.rxo) v(xdqs.dqsd) v(st) v(xdq.rxd) v(xdq.dqd) v(stb) v(xdqs.xst.op) v(xdqs.xst.en) v(xdqs.xst.qa) v(xdqs.xst.qb) v(ck4r) v(ck4f) v(xdq.xdr.a) v(xdq.xdr.b) v(xdq.xdf.a) v(xdq.xdf.b)
* past the last slot by its lead, where code 31's last st edge can fall
tran 20p 170.4n
wrdata dqs_delay.txt v(padp) v(padn) v(pad_dq) v(vref) v(xdqs.gate) v(xdqs.rxo) v(xdqs.dqsd) v(st) v(xdq.rxd) v(xdq.dqd) v(stb) v(xdqs.xst.op) v(xdqs.xst.en) v(xdqs.xst.qa) v(xdqs.xst.qb) v(ck4r) v(ck4f) v(xdq.xdr.a) v(xdq.xdr.b) v(xdq.xdf.a) v(xdq.xdf.b)
rusage trantime
.endc
.end
