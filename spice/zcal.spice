* The comparators get their own VDDQ/2 divider, on only while en_cal is high.
* ZQ itself would cancel the OTA's offset, but a shorted pin would then pull
* the reference to ground and the pull-up search would stop short of 127.
* vqc feeds the arrays, comparators and divider alone, so their current can be
* metered.

.subckt zcal_loop vddq vqc vss zq en_ref en_cal pre clk
+ pu_cnt6 pu_cnt5 pu_cnt4 pu_cnt3 pu_cnt2 pu_cnt1 pu_cnt0
+ pd_cnt6 pd_cnt5 pd_cnt4 pd_cnt3 pd_cnt2 pd_cnt1 pd_cnt0
+ pu_node pd_node pu_out pd_out dbias
xref vddq vss zq en_ref en_cal pbias pcas nbias ncas dbias zq_ref
xpu vqc vss pu_node pre pu_cnt6 pu_cnt5 pu_cnt4 pu_cnt3 pu_cnt2 pu_cnt1 pu_cnt0 nbias ncas zcal_pu
xpd vqc vss pd_node pre pd_cnt6 pd_cnt5 pd_cnt4 pd_cnt3 pd_cnt2 pd_cnt1 pd_cnt0 pbias pcas zcal_pd

* out high asks for more units on either side
xcmp_pu vqc vss half pu_node clk en_cal pu_out zcal_cmp
xcmp_pd vqc vss pd_node half clk en_cal pd_out zcal_cmp

* reference divider
xeninv_p enb en_cal vqc vqc sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xeninv_n enb en_cal vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 mult=1 m=1
xdiv_sp dtop enb vqc vqc sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.036 nrs=0.036 sa=0 sb=0 sd=0 mult=1 m=1
xdiv_rt half dtop vss sky130_fd_pr__res_xhigh_po W=1.41 L=7 mult=1 m=1
xdiv_rb dbot half vss sky130_fd_pr__res_xhigh_po W=1.41 L=7 mult=1 m=1
xdiv_sn dbot en_cal vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xdiv_c half vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=2 m=2

* comparator inputs and bias lines run across both arrays
cw_half half vss 50f
cw_pu pu_node vss 20f
cw_pd pd_node vss 20f
.ends zcal_loop
