.subckt dq_rx_path vdd vddq vss core vref dbias en_rx dq_code4 dq_code3 dq_code2 dq_code1 dq_code0
+ st stb rst qr3 qr2 qr1 qr0 ck4r qf3 qf2 qf1 qf0 ck4f

* the fixed delay on dq matches the strobe path, so each strobe edge samples its own bit
xrx vddq vss core vref en_rx rxd dq_rx
xdly vdd vss rxd dbias dq_code4 dq_code3 dq_code2 dq_code1 dq_code0 dqd dly
xsr vdd vss dqd vref st sr srb sampler
xsf vdd vss dqd vref stb sf sfb sampler
xdr vdd vss sr st rst qr3 qr2 qr1 qr0 ck4r des4
xdf vdd vss sf stb rst qf3 qf2 qf1 qf0 ck4f des4
cw_dqd dqd vss 15f
.ends dq_rx_path

* pad in termination mode only
