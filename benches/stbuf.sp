Strobe buffer skew, st against stb with the lane's drive, gate word and loads

.include benches/read_capture.spice
.include build/xschem/ckbuf.spice
.include build/xschem/ser2.spice
.include build/xschem/zq_ref.spice
.include build/xschem/sampler.spice
.include build/xschem/des4.spice

.tran 2p 56n 0 10p

.control
set num_threads=1
run
wrdata stbuf.txt v(dqs) v(gate) v(st) v(stb) v(ck4r) v(r3) v(r2) v(r1) v(r0) v(ck4f) v(f3) v(f2) v(f1) v(f0)
+ v(xstbuf.op) v(xstbuf.qa) v(xstbuf.qb) v(xstbuf.kd)
.endc

.end
