.subckt dqs_path vdd vddq vss odt
+ pu_sel7 pu_sel6 pu_sel5 pu_sel4 pu_sel3 pu_sel2 pu_sel1 pu_sel0
+ pd_sel7 pd_sel6 pd_sel5 pd_sel4 pd_sel3 pd_sel2 pd_sel1 pd_sel0
+ en_rx dbias code4 code3 code2 code1 code0
+ g7 g6 g5 g4 g3 g2 g1 g0 ck200 ck400 ck800 st stb pad padb rst
xtrue vddq vss odt
+ pu_sel7 pu_sel6 pu_sel5 pu_sel4 pu_sel3 pu_sel2 pu_sel1 pu_sel0
+ pd_sel7 pd_sel6 pd_sel5 pd_sel4 pd_sel3 pd_sel2 pd_sel1 pd_sel0 pad core term_pad
xcomp vddq vss odt
+ pu_sel7 pu_sel6 pu_sel5 pu_sel4 pu_sel3 pu_sel2 pu_sel1 pu_sel0
+ pd_sel7 pd_sel6 pd_sel5 pd_sel4 pd_sel3 pd_sel2 pd_sel1 pd_sel0 padb coreb term_pad
xrx vddq vss core coreb dbias en_rx rxo rx
xdly vdd vss rxo dbias code4 code3 code2 code1 code0 dqsd dly

* idle pull, switched with the odt
* The dram lets go of both pins between read bursts, and the odt alone would leave the pair at vtt,
* where the receiver reads its own offset. A weak pull holds dqs about 15 mV below vtt and dqs#
* about 15 mV above it, so an undriven pair reads 0. The gate word's gate falls in mid-burst, so it
* can't switch the pull. While the dram drives, its 34 ohm shunts the pull to about a third.
xpull_r pad pull_n vss sky130_fd_pr__res_high_po w=1.41 l=12 mult=1
xpull_n pull_n odt vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1
xpull_rb padb pull_p vss sky130_fd_pr__res_high_po w=1.41 l=12 mult=1
xpull_p pull_p odtb vddq vddq sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=1
xodt_p odtb odt vddq vddq sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1
xodt_n odtb odt vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1

* gate word, one bit a ui, on the clock phases of the dq write serialiser
xgser vdd vss g0 g1 g2 g3 g4 g5 g6 g7 ck200 gck200b ck400 gck400b ck800 gck800b gate ser8
xst vdd vss dqsd gate rst dbias st stb stbuf

* wire
cw_rxo rxo vss 10f
cw_gate gate vss 10f
cw_st st vss 20f
cw_stb stb vss 20f
.ends dqs_path
