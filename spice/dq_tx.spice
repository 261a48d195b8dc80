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
