.subckt ser8 vdd vss d0 d1 d2 d3 d4 d5 d6 d7 ck200 ck200b ck400 ck400b ck800 ck800b q

* clock buffers
* ck200b, ck400b and ck800b are outputs (each buffer's complement phase),
* kept as ports so that the testbench can check the skew.
xck200 vdd vss ck200 c200 ck200b ckbuf
xck400 vdd vss ck400 c400 ck400b ckbuf
xck800 vdd vss ck800 c800 ck800b ckbuf

* 8:4 at 200 MHz
xs10 vdd vss d0 d4 c200 ck200b a04 ser2
xs11 vdd vss d2 d6 c200 ck200b a26 ser2
xs12 vdd vss d1 d5 c200 ck200b a15 ser2
xs13 vdd vss d3 d7 c200 ck200b a37 ser2

* 4:2 at 400 MHz
xs20 vdd vss a04 a26 c400 ck400b b0246 ser2
xs21 vdd vss a15 a37 c400 ck400b b1357 ser2

* 2:1 at 800 MHz
xs30 vdd vss b0246 b1357 c800 ck800b q ser2

* wire
cw200 c200 vss 12f
cw200b ck200b vss 12f
cw400 c400 vss 6f
cw400b ck400b vss 6f
cw800 c800 vss 3f
cw800b ck800b vss 3f
cwa04 a04 vss 3f
cwa26 a26 vss 3f
cwa15 a15 vss 3f
cwa37 a37 vss 3f
cwb0246 b0246 vss 3f
cwb1357 b1357 vss 3f

.ends
