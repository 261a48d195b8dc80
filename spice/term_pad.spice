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
