.subckt dq_rx_path vdd vddq vss core vref dbias en_rx dq_code4 dq_code3 dq_code2 dq_code1 dq_code0
+ st stb rst qr3 qr2 qr1 qr0 ck4r qf3 qf2 qf1 qf0 ck4f

* vref branches
* Each receiver takes vref through its own 0.5 kohm and MIM capacitor, so that the samplers' kickback
* at the strobe rate stays off the reference of the continuous-time receiver, and the other way round.
xrv_rx vref vref_rx sky130_fd_pr__res_generic_po w=1 l=10 mult=1
xcv_rx vref_rx vss sky130_fd_pr__cap_mim_m3_1 w=40 l=40 mult=1
xrv_s vref vref_s sky130_fd_pr__res_generic_po w=1 l=10 mult=1
xcv_s vref_s vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mult=1

* the fixed delay on dq matches the strobe path, so each strobe edge samples its own bit
xrx vddq vss core vref_rx dbias en_rx rxd rx
xdly vdd vss rxd dbias dq_code4 dq_code3 dq_code2 dq_code1 dq_code0 dqd dly
xsr vdd vss dqd vref_s st sr srb sampler
xsf vdd vss dqd vref_s stb sf sfb sampler
xdr vdd vss sr st rst qr3 qr2 qr1 qr0 ck4r des4
xdf vdd vss sf stb rst qf3 qf2 qf1 qf0 ck4f des4
* the receiver's output wire equals the strobe path's, so DQ and DQS delays track
cw_rxd rxd vss 10f
cw_dqd dqd vss 15f
cw_vref vref_rx vss 10f
cw_vref_s vref_s vss 20f
.ends dq_rx_path
