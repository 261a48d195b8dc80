* dq bit, write side: serialiser to pad

.subckt dq_tx vdd vddq vss d0 d1 d2 d3 d4 d5 d6 d7 ck200 ck400 ck800 oe odt
+ pu_sel7 pu_sel6 pu_sel5 pu_sel4 pu_sel3 pu_sel2 pu_sel1 pu_sel0
+ pd_sel7 pd_sel6 pd_sel5 pd_sel4 pd_sel3 pd_sel2 pd_sel1 pd_sel0 pad core
xser vdd vss d0 d1 d2 d3 d4 d5 d6 d7 ck200 ck200b ck400 ck400b ck800 ck800b txd ser8
xpre vddq vss txd oe odt
+ pu_sel7 pu_sel6 pu_sel5 pu_sel4 pu_sel3 pu_sel2 pu_sel1 pu_sel0
+ pd_sel7 pd_sel6 pd_sel5 pd_sel4 pd_sel3 pd_sel2 pd_sel1 pd_sel0
+ pu_gb7 pu_gb6 pu_gb5 pu_gb4 pu_gb3 pu_gb2 pu_gb1 pu_gb0
+ pd_g7 pd_g6 pd_g5 pd_g4 pd_g3 pd_g2 pd_g1 pd_g0 predrv
xdrv vddq vss pu_gb7 pu_gb6 pu_gb5 pu_gb4 pu_gb3 pu_gb2 pu_gb1 pu_gb0
+ pd_g7 pd_g6 pd_g5 pd_g4 pd_g3 pd_g2 pd_g1 pd_g0 pad drv
xesd vddq vss pad core pad_esd
cw_txd txd vss 10f
.ends dq_tx

* dq bit, read side: receiver to the two captured words
* the fixed delay on dq matches the strobe path, so each strobe edge samples its own bit

.subckt dq_rx_path vdd vddq vss core vref dbias en_rx dq_code4 dq_code3 dq_code2 dq_code1 dq_code0
+ st stb rst qr3 qr2 qr1 qr0 ck4r qf3 qf2 qf1 qf0 ck4f
xrx vddq vss core vref en_rx rxd dq_rx
xdly vdd vss rxd dbias dq_code4 dq_code3 dq_code2 dq_code1 dq_code0 dqd dly
xsr vdd vss dqd vref st sr srb sampler
xsf vdd vss dqd vref stb sf sfb sampler
xdr vdd vss sr st rst qr3 qr2 qr1 qr0 ck4r des4
xdf vdd vss sf stb rst qf3 qf2 qf1 qf0 ck4f des4
cw_dqd dqd vss 15f
.ends dq_rx_path

* pad in termination mode only

.subckt term_pad vddq vss odt
+ pu_sel7 pu_sel6 pu_sel5 pu_sel4 pu_sel3 pu_sel2 pu_sel1 pu_sel0
+ pd_sel7 pd_sel6 pd_sel5 pd_sel4 pd_sel3 pd_sel2 pd_sel1 pd_sel0 pad core
xpre vddq vss vss vss odt
+ pu_sel7 pu_sel6 pu_sel5 pu_sel4 pu_sel3 pu_sel2 pu_sel1 pu_sel0
+ pd_sel7 pd_sel6 pd_sel5 pd_sel4 pd_sel3 pd_sel2 pd_sel1 pd_sel0
+ pu_gb7 pu_gb6 pu_gb5 pu_gb4 pu_gb3 pu_gb2 pu_gb1 pu_gb0
+ pd_g7 pd_g6 pd_g5 pd_g4 pd_g3 pd_g2 pd_g1 pd_g0 predrv
xdrv vddq vss pu_gb7 pu_gb6 pu_gb5 pu_gb4 pu_gb3 pu_gb2 pu_gb1 pu_gb0
+ pd_g7 pd_g6 pd_g5 pd_g4 pd_g3 pd_g2 pd_g1 pd_g0 pad drv
xesd vddq vss pad core pad_esd
.ends term_pad

* read strobe: pads, receiver, delay line and gated strobes

.subckt dqs_path vdd vddq vss odt
+ pu_sel7 pu_sel6 pu_sel5 pu_sel4 pu_sel3 pu_sel2 pu_sel1 pu_sel0
+ pd_sel7 pd_sel6 pd_sel5 pd_sel4 pd_sel3 pd_sel2 pd_sel1 pd_sel0
+ en_rx dbias code4 code3 code2 code1 code0 gate st stb pad padb
xtrue vddq vss odt
+ pu_sel7 pu_sel6 pu_sel5 pu_sel4 pu_sel3 pu_sel2 pu_sel1 pu_sel0
+ pd_sel7 pd_sel6 pd_sel5 pd_sel4 pd_sel3 pd_sel2 pd_sel1 pd_sel0 pad core term_pad
xcomp vddq vss odt
+ pu_sel7 pu_sel6 pu_sel5 pu_sel4 pu_sel3 pu_sel2 pu_sel1 pu_sel0
+ pd_sel7 pd_sel6 pd_sel5 pd_sel4 pd_sel3 pd_sel2 pd_sel1 pd_sel0 padb coreb term_pad
xrx vddq vss core coreb en_rx rxo dqs_rx
xdly vdd vss rxo dbias code4 code3 code2 code1 code0 dqsd dly
xst vdd vss dqsd gate st stb stbuf

* wire
cw_rxo rxo vss 10f
cw_st st vss 20f
cw_stb stb vss 20f
.ends dqs_path
