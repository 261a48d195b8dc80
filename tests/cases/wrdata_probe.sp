wrdata layouts from a small rc
v1 a 0 pulse(0 1 0 1n 1n 2n 6n)
r1 a b 1k
c1 b 0 1p
.control
set num_threads=1
tran 0.5n 5n
wrdata wrdata_probe_pairs.txt v(a) v(b) i(v1)
set wr_singlescale
set wr_vecnames
wrdata wrdata_probe_single.txt v(a) v(b) i(v1)
.endc
.end
