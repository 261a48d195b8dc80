dly_pulse: a lone short pulse, high and low, through dly alone at the dq code and at code 31

* One slot of 5 ns at each code from tfirst, the dq code (12, the register's reset value) and then
* 31. Each line gets one lone pulse a slot, lead after the slot start, through two inverters that
* give it real edges, and drives the 20 fF of wire that dqsd carries in the strobe path.
.param slot=5n tfirst=2n lead=200p short=250p

* supplies and the delay line's bias from the reference, as in the slice
vdd vdd 0 {vdd}
vddq vddq 0 {vddq}
ven en_src 0 {vddq}
ren en_src en 100
rzq zq 0 15k
cpin zq 0 0.25p
cboard zq 0 5p
xzq vddq 0 zq en 0 pbias pcas nbias ncas dbias zq_ref

* code 12 (01100) in the first slot, 31 from the second, through 100 ohm as from the logic
vcode_high code_high_src 0 {vdd}
rk2 code_high_src k2 100
rk3 code_high_src k3 100
vcode_step code_step_src 0 pwl(0 0 {tfirst+slot-25p} 0 {tfirst+slot+25p} {vdd})
rk0 code_step_src k0 100
rk1 code_step_src k1 100
rk4 code_step_src k4 100

* lone high pulse
vshort short_src 0 pulse(0 {vdd} {tfirst+lead-25p} 50p 50p {short-50p} {slot})
xshort_a vdd 0 short_src short_b edge_inverter
xshort_b vdd 0 short_b short_in edge_inverter
xshort vdd 0 short_in dbias k4 k3 k2 k1 k0 short_out dly
cw_short short_out 0 20f

* lone low pulse
vshort_low short_low_src 0 pulse({vdd} 0 {tfirst+lead-25p} 50p 50p {short-50p} {slot})
xshort_low_a vdd 0 short_low_src short_low_b edge_inverter
xshort_low_b vdd 0 short_low_b short_low_in edge_inverter
xshort_low vdd 0 short_low_in dbias k4 k3 k2 k1 k0 short_low_out dly
cw_short_low short_low_out 0 20f

.subckt edge_inverter vdd vss a y
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15
xn y a vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
.ends edge_inverter

* zq_ref fails direct Newton at every corner, so the operating point goes straight to gmin stepping
.options noopiter

.control
set num_threads=1
set wr_singlescale
save v(short_in) v(short_out) v(short_low_in) v(short_low_out)
tran 20p 12n
wrdata dly_pulse.txt v(short_in) v(short_out) v(short_low_in) v(short_low_out)
rusage trantime
.endc
.end
