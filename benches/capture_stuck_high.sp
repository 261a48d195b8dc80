Read capture, strobe buffer input stuck high between bursts

.include benches/read_capture.spice

* from 625 ps after each closing burst's fourth fall to its next preamble, the buffer input is
* held high through 1 ohm, as a dqs receiver that reads an undriven pair as high
vstuck stuck_level 0 {vdd}
vstuck_on stuck_on 0 pwl(0 0 16900p 0 16910p 1 20600p 1 20610p 0 26900p 0 26910p 1 30600p 1 30610p 0
+ 36900p 0 36910p 1 40600p 1 40610p 0 51900p 0 51910p 1)
sstuck dqs stuck_level stuck_on 0 stuck_switch
.model stuck_switch sw(vt=0.5 vh=0.1 ron=1 roff=1g)

.tran 2p 56n 0 10p

.control
set num_threads=1
run
wrdata capture.txt v(dqs) v(gate) v(st) v(stb) v(ck4r) v(r3) v(r2) v(r1) v(r0) v(ck4f) v(f3) v(f2) v(f1) v(f0)
+ v(xstbuf.op) v(xstbuf.qa) v(xstbuf.qb) v(xstbuf.kd)
.endc

.end
