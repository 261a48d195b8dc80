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
