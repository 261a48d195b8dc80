v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vddq}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=in}
C {ipin.sym} -400 -340 0 0 {name=p4 lab=vref}
C {ipin.sym} -400 -320 0 0 {name=p5 lab=en}
C {opin.sym} -400 -300 0 0 {name=p6 lab=out}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPE W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=en}
C {lab_pin.sym} 20 -30 0 1 {name=l2 lab=vddq}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=enb}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vddq}
C {sky130_fd_pr/nfet_01v8.sym} 260 0 0 0 {name=MNE W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 240 0 0 0 {name=l5 lab=en}
C {lab_pin.sym} 280 -30 0 1 {name=l6 lab=enb}
C {lab_pin.sym} 280 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 280 0 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 520 0 0 0 {name=MPB W=2.0 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 0 0 0 {name=l9 lab=enb}
C {lab_pin.sym} 540 -30 0 1 {name=l10 lab=vddq}
C {lab_pin.sym} 540 30 0 1 {name=l11 lab=rb}
C {lab_pin.sym} 540 0 0 1 {name=l12 lab=vddq}
T {enable, no current when off} 560 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 780 0 0 0 {name=RB W=1.41 L=16 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 780 -30 0 1 {name=l13 lab=rb}
C {lab_pin.sym} 780 30 0 1 {name=l14 lab=nb}
C {lab_pin.sym} 760 0 0 0 {name=l15 lab=vss}
T {bias about 45 uA, tracks the loads} 820 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 0 0 0 {name=MNB W=6.0 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 0 0 0 {name=l16 lab=nb}
C {lab_pin.sym} 1060 -30 0 1 {name=l17 lab=nb}
C {lab_pin.sym} 1060 30 0 1 {name=l18 lab=vss}
C {lab_pin.sym} 1060 0 0 1 {name=l19 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1300 0 0 0 {name=MNBO W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 0 0 0 {name=l20 lab=enb}
C {lab_pin.sym} 1320 -30 0 1 {name=l21 lab=nb}
C {lab_pin.sym} 1320 30 0 1 {name=l22 lab=vss}
C {lab_pin.sym} 1320 0 0 1 {name=l23 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1560 0 0 0 {name=MN1 W=16.0 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1540 0 0 0 {name=l24 lab=in}
C {lab_pin.sym} 1580 -30 0 1 {name=l25 lab=a}
C {lab_pin.sym} 1580 30 0 1 {name=l26 lab=s1}
C {lab_pin.sym} 1580 0 0 1 {name=l27 lab=vss}
T {w: offset sigma} 1600 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1820 0 0 0 {name=MN2 W=16.0 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1800 0 0 0 {name=l28 lab=vref}
C {lab_pin.sym} 1840 -30 0 1 {name=l29 lab=b}
C {lab_pin.sym} 1840 30 0 1 {name=l30 lab=s1}
C {lab_pin.sym} 1840 0 0 1 {name=l31 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 200 0 0 {name=RC1 W=1.41 L=3.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 170 0 1 {name=l32 lab=vddq}
C {lab_pin.sym} 0 230 0 1 {name=l33 lab=t1}
C {lab_pin.sym} -20 200 0 0 {name=l34 lab=vss}
T {common mode about 1.45 V} 40 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 260 200 0 0 {name=RL1 W=1.41 L=5.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 260 170 0 1 {name=l35 lab=t1}
C {lab_pin.sym} 260 230 0 1 {name=l36 lab=a}
C {lab_pin.sym} 240 200 0 0 {name=l37 lab=vss}
T {low r: short pole, small swing} 300 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 520 200 0 0 {name=RL2 W=1.41 L=5.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 520 170 0 1 {name=l38 lab=t1}
C {lab_pin.sym} 520 230 0 1 {name=l39 lab=b}
C {lab_pin.sym} 500 200 0 0 {name=l40 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 780 200 0 0 {name=MT1 W=36.0 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 760 200 0 0 {name=l41 lab=nb}
C {lab_pin.sym} 800 170 0 1 {name=l42 lab=s1}
C {lab_pin.sym} 800 230 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 800 200 0 1 {name=l44 lab=vss}
T {tail 290 uA} 820 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 200 0 0 {name=MN3 W=6.0 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 200 0 0 {name=l45 lab=b}
C {lab_pin.sym} 1060 170 0 1 {name=l46 lab=d}
C {lab_pin.sym} 1060 230 0 1 {name=l47 lab=s2}
C {lab_pin.sym} 1060 200 0 1 {name=l48 lab=vss}
T {small pairs: light load on the stage before} 1080 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 200 0 0 {name=MN4 W=6.0 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 200 0 0 {name=l49 lab=a}
C {lab_pin.sym} 1320 170 0 1 {name=l50 lab=c}
C {lab_pin.sym} 1320 230 0 1 {name=l51 lab=s2}
C {lab_pin.sym} 1320 200 0 1 {name=l52 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1560 200 0 0 {name=RC2 W=1.41 L=2.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1560 170 0 1 {name=l53 lab=vddq}
C {lab_pin.sym} 1560 230 0 1 {name=l54 lab=t2}
C {lab_pin.sym} 1540 200 0 0 {name=l55 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1820 200 0 0 {name=RL3 W=1.41 L=6.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1820 170 0 1 {name=l56 lab=t2}
C {lab_pin.sym} 1820 230 0 1 {name=l57 lab=c}
C {lab_pin.sym} 1800 200 0 0 {name=l58 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 400 0 0 {name=RL4 W=1.41 L=6.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 370 0 1 {name=l59 lab=t2}
C {lab_pin.sym} 0 430 0 1 {name=l60 lab=d}
C {lab_pin.sym} -20 400 0 0 {name=l61 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 260 400 0 0 {name=MT2 W=30.0 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 240 400 0 0 {name=l62 lab=nb}
C {lab_pin.sym} 280 370 0 1 {name=l63 lab=s2}
C {lab_pin.sym} 280 430 0 1 {name=l64 lab=vss}
C {lab_pin.sym} 280 400 0 1 {name=l65 lab=vss}
T {tail 240 uA} 300 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 400 0 0 {name=MN5 W=6.0 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 400 0 0 {name=l66 lab=c}
C {lab_pin.sym} 540 370 0 1 {name=l67 lab=f}
C {lab_pin.sym} 540 430 0 1 {name=l68 lab=s3}
C {lab_pin.sym} 540 400 0 1 {name=l69 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 780 400 0 0 {name=MN8 W=6.0 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 760 400 0 0 {name=l70 lab=d}
C {lab_pin.sym} 800 370 0 1 {name=l71 lab=e}
C {lab_pin.sym} 800 430 0 1 {name=l72 lab=s3}
C {lab_pin.sym} 800 400 0 1 {name=l73 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1040 400 0 0 {name=RC3 W=1.41 L=2.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1040 370 0 1 {name=l74 lab=vddq}
C {lab_pin.sym} 1040 430 0 1 {name=l75 lab=t3}
C {lab_pin.sym} 1020 400 0 0 {name=l76 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1300 400 0 0 {name=RL5 W=1.41 L=6.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1300 370 0 1 {name=l77 lab=t3}
C {lab_pin.sym} 1300 430 0 1 {name=l78 lab=e}
C {lab_pin.sym} 1280 400 0 0 {name=l79 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1560 400 0 0 {name=RL6 W=1.41 L=6.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1560 370 0 1 {name=l80 lab=t3}
C {lab_pin.sym} 1560 430 0 1 {name=l81 lab=f}
C {lab_pin.sym} 1540 400 0 0 {name=l82 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1820 400 0 0 {name=MT4 W=30.0 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1800 400 0 0 {name=l83 lab=nb}
C {lab_pin.sym} 1840 370 0 1 {name=l84 lab=s3}
C {lab_pin.sym} 1840 430 0 1 {name=l85 lab=vss}
C {lab_pin.sym} 1840 400 0 1 {name=l86 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MN6 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 600 0 0 {name=l87 lab=e}
C {lab_pin.sym} 20 570 0 1 {name=l88 lab=m}
C {lab_pin.sym} 20 630 0 1 {name=l89 lab=s4}
C {lab_pin.sym} 20 600 0 1 {name=l90 lab=vss}
T {mirror stage to cmos} 40 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 600 0 0 {name=MN7 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 240 600 0 0 {name=l91 lab=f}
C {lab_pin.sym} 280 570 0 1 {name=l92 lab=o2}
C {lab_pin.sym} 280 630 0 1 {name=l93 lab=s4}
C {lab_pin.sym} 280 600 0 1 {name=l94 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 520 600 0 0 {name=MP6 W=4.0 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 600 0 0 {name=l95 lab=m}
C {lab_pin.sym} 540 570 0 1 {name=l96 lab=vddq}
C {lab_pin.sym} 540 630 0 1 {name=l97 lab=m}
C {lab_pin.sym} 540 600 0 1 {name=l98 lab=vddq}
C {sky130_fd_pr/pfet_01v8.sym} 780 600 0 0 {name=MP7 W=4.0 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 760 600 0 0 {name=l99 lab=m}
C {lab_pin.sym} 800 570 0 1 {name=l100 lab=vddq}
C {lab_pin.sym} 800 630 0 1 {name=l101 lab=o2}
C {lab_pin.sym} 800 600 0 1 {name=l102 lab=vddq}
C {sky130_fd_pr/nfet_01v8.sym} 1040 600 0 0 {name=MT3 W=36.0 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 600 0 0 {name=l103 lab=nb}
C {lab_pin.sym} 1060 570 0 1 {name=l104 lab=s4}
C {lab_pin.sym} 1060 630 0 1 {name=l105 lab=vss}
C {lab_pin.sym} 1060 600 0 1 {name=l106 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1300 600 0 0 {name=MN10 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 600 0 0 {name=l107 lab=enb}
C {lab_pin.sym} 1320 570 0 1 {name=l108 lab=o2}
C {lab_pin.sym} 1320 630 0 1 {name=l109 lab=vss}
C {lab_pin.sym} 1320 600 0 1 {name=l110 lab=vss}
T {holds out low while disabled} 1340 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 600 0 0 {name=MPO1 W=3.0 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1540 600 0 0 {name=l111 lab=o2}
C {lab_pin.sym} 1580 570 0 1 {name=l112 lab=vddq}
C {lab_pin.sym} 1580 630 0 1 {name=l113 lab=o3}
C {lab_pin.sym} 1580 600 0 1 {name=l114 lab=vddq}
T {trip near the mirror level} 1600 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1820 600 0 0 {name=MNO1 W=1.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1800 600 0 0 {name=l115 lab=o2}
C {lab_pin.sym} 1840 570 0 1 {name=l116 lab=o3}
C {lab_pin.sym} 1840 630 0 1 {name=l117 lab=vss}
C {lab_pin.sym} 1840 600 0 1 {name=l118 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=MPD1 W=2.0 L=0.23 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 800 0 0 {name=l119 lab=o3}
C {lab_pin.sym} 20 770 0 1 {name=l120 lab=vddq}
C {lab_pin.sym} 20 830 0 1 {name=l121 lab=e1}
C {lab_pin.sym} 20 800 0 1 {name=l122 lab=vddq}
T {l: delay to match the strobe path} 40 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 800 0 0 {name=MND1 W=1.0 L=0.23 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 240 800 0 0 {name=l123 lab=o3}
C {lab_pin.sym} 280 770 0 1 {name=l124 lab=e1}
C {lab_pin.sym} 280 830 0 1 {name=l125 lab=vss}
C {lab_pin.sym} 280 800 0 1 {name=l126 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 520 800 0 0 {name=MPD2 W=2.0 L=0.23 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 800 0 0 {name=l127 lab=e1}
C {lab_pin.sym} 540 770 0 1 {name=l128 lab=vddq}
C {lab_pin.sym} 540 830 0 1 {name=l129 lab=e2}
C {lab_pin.sym} 540 800 0 1 {name=l130 lab=vddq}
C {sky130_fd_pr/nfet_01v8.sym} 780 800 0 0 {name=MND2 W=1.0 L=0.23 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 760 800 0 0 {name=l131 lab=e1}
C {lab_pin.sym} 800 770 0 1 {name=l132 lab=e2}
C {lab_pin.sym} 800 830 0 1 {name=l133 lab=vss}
C {lab_pin.sym} 800 800 0 1 {name=l134 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1040 800 0 0 {name=MPO2 W=4.0 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 800 0 0 {name=l135 lab=e2}
C {lab_pin.sym} 1060 770 0 1 {name=l136 lab=vddq}
C {lab_pin.sym} 1060 830 0 1 {name=l137 lab=out}
C {lab_pin.sym} 1060 800 0 1 {name=l138 lab=vddq}
C {sky130_fd_pr/nfet_01v8.sym} 1300 800 0 0 {name=MNO2 W=2.0 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 800 0 0 {name=l139 lab=e2}
C {lab_pin.sym} 1320 770 0 1 {name=l140 lab=out}
C {lab_pin.sym} 1320 830 0 1 {name=l141 lab=vss}
C {lab_pin.sym} 1320 800 0 1 {name=l142 lab=vss}
C {devices/capa.sym} 1560 800 0 0 {name=CW1 m=1 value=2f}
C {lab_pin.sym} 1560 770 0 0 {name=l143 lab=out}
C {lab_pin.sym} 1560 830 0 0 {name=l144 lab=vss}
T {wire} 1580 840 0 0 0.2 0.2 {}
