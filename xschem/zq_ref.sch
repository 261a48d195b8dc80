v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=vddq}
C {iopin.sym} -400 -580 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 -560 0 0 {name=p3 lab=zq}
C {ipin.sym} -400 -540 0 0 {name=p4 lab=en_ref}
C {ipin.sym} -400 -520 0 0 {name=p5 lab=en_cal}
C {opin.sym} -400 -500 0 0 {name=p6 lab=pbias}
C {opin.sym} -400 -480 0 0 {name=p7 lab=pcas}
C {opin.sym} -400 -460 0 0 {name=p8 lab=nbias}
C {opin.sym} -400 -440 0 0 {name=p9 lab=ncas}
C {opin.sym} -400 -420 0 0 {name=p10 lab=dbias}
T {enables} -360 -20 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=Me1 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=en_ref}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=enrb}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=vddq}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vddq}
T {minimum logic} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 0 0 0 {name=Me2 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 0 0 0 {name=l5 lab=en_ref}
C {lab_pin.sym} 380 -30 0 1 {name=l6 lab=enrb}
C {lab_pin.sym} 380 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 380 0 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 720 0 0 0 {name=Me3 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 700 0 0 0 {name=l9 lab=en_ref}
C {lab_pin.sym} 740 30 0 1 {name=l10 lab=calb}
C {lab_pin.sym} 740 -30 0 1 {name=l11 lab=vddq}
C {lab_pin.sym} 740 0 0 1 {name=l12 lab=vddq}
T {cal needs en_ref too} 760 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 0 0 0 {name=Me4 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 0 0 0 {name=l13 lab=en_cal}
C {lab_pin.sym} 1100 30 0 1 {name=l14 lab=calb}
C {lab_pin.sym} 1100 -30 0 1 {name=l15 lab=vddq}
C {lab_pin.sym} 1100 0 0 1 {name=l16 lab=vddq}
C {sky130_fd_pr/nfet_01v8.sym} 1440 0 0 0 {name=Me5 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 0 0 0 {name=l17 lab=en_ref}
C {lab_pin.sym} 1460 -30 0 1 {name=l18 lab=calb}
C {lab_pin.sym} 1460 30 0 1 {name=l19 lab=e_x}
C {lab_pin.sym} 1460 0 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=Me6 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 0 0 0 {name=l21 lab=en_cal}
C {lab_pin.sym} 1820 -30 0 1 {name=l22 lab=e_x}
C {lab_pin.sym} 1820 30 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 1820 0 0 1 {name=l24 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 220 0 0 {name=Me7 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 220 0 0 {name=l25 lab=calb}
C {lab_pin.sym} 20 250 0 1 {name=l26 lab=cal}
C {lab_pin.sym} 20 190 0 1 {name=l27 lab=vddq}
C {lab_pin.sym} 20 220 0 1 {name=l28 lab=vddq}
C {sky130_fd_pr/nfet_01v8.sym} 360 220 0 0 {name=Me8 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 220 0 0 {name=l29 lab=calb}
C {lab_pin.sym} 380 190 0 1 {name=l30 lab=cal}
C {lab_pin.sym} 380 250 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 380 220 0 1 {name=l32 lab=vss}
T {vddq/2 divider} -360 420 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 440 0 0 {name=Md1 W=8 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 440 0 0 {name=l33 lab=enrb}
C {lab_pin.sym} 20 470 0 1 {name=l34 lab=rdt}
C {lab_pin.sym} 20 410 0 1 {name=l35 lab=vddq}
C {lab_pin.sym} 20 440 0 1 {name=l36 lab=vddq}
T {w: drop under 0.1%} 40 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 360 440 0 0 {name=Rd2 W=1.41 L=135 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 360 410 0 1 {name=l37 lab=rdt}
C {lab_pin.sym} 360 470 0 1 {name=l38 lab=vref}
C {lab_pin.sym} 340 440 0 0 {name=l39 lab=vss}
T {l: 200k, 4.5 uA} 380 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 720 440 0 0 {name=Rd3 W=1.41 L=135 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 720 410 0 1 {name=l40 lab=vref}
C {lab_pin.sym} 720 470 0 1 {name=l41 lab=rdb}
C {lab_pin.sym} 700 440 0 0 {name=l42 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1080 440 0 0 {name=Md4 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 440 0 0 {name=l43 lab=en_ref}
C {lab_pin.sym} 1100 410 0 1 {name=l44 lab=rdb}
C {lab_pin.sym} 1100 470 0 1 {name=l45 lab=vss}
C {lab_pin.sym} 1100 440 0 1 {name=l46 lab=vss}
T {w: drop under 0.1%} 1120 480 0 0 0.2 0.2 {}
T {bias current} -360 640 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 660 0 0 {name=Mb1 W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 660 0 0 {name=l47 lab=pbx}
C {lab_pin.sym} 20 690 0 1 {name=l48 lab=pbx}
C {lab_pin.sym} 20 630 0 1 {name=l49 lab=vddq}
C {lab_pin.sym} 20 660 0 1 {name=l50 lab=vddq}
T {(vddq - vsg)/r} 40 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 360 660 0 0 {name=Rb2 W=1.41 L=74 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 360 630 0 1 {name=l51 lab=pbx}
C {lab_pin.sym} 360 690 0 1 {name=l52 lab=gc}
C {lab_pin.sym} 340 660 0 0 {name=l53 lab=vss}
T {about 4 uA} 380 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 720 660 0 0 {name=Rb3 W=1.41 L=20 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 720 630 0 1 {name=l54 lab=gc}
C {lab_pin.sym} 720 690 0 1 {name=l55 lab=rbs}
C {lab_pin.sym} 700 660 0 0 {name=l56 lab=vss}
T {cascode gate tap} 740 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 660 0 0 {name=Mb4 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 660 0 0 {name=l57 lab=en_ref}
C {lab_pin.sym} 1100 630 0 1 {name=l58 lab=rbs}
C {lab_pin.sym} 1100 690 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 1100 660 0 1 {name=l60 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1440 660 0 0 {name=Mb5 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 660 0 0 {name=l61 lab=en_ref}
C {lab_pin.sym} 1460 690 0 1 {name=l62 lab=pbx}
C {lab_pin.sym} 1460 630 0 1 {name=l63 lab=vddq}
C {lab_pin.sym} 1460 660 0 1 {name=l64 lab=vddq}
T {park} 1480 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 660 0 0 {name=Mb6 W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 660 0 0 {name=l65 lab=pbx}
C {lab_pin.sym} 1820 690 0 1 {name=l66 lab=nb}
C {lab_pin.sym} 1820 630 0 1 {name=l67 lab=vddq}
C {lab_pin.sym} 1820 660 0 1 {name=l68 lab=vddq}
C {sky130_fd_pr/nfet_01v8.sym} 0 880 0 0 {name=Mb7 W=2 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 880 0 0 {name=l69 lab=nb}
C {lab_pin.sym} 20 850 0 1 {name=l70 lab=nb}
C {lab_pin.sym} 20 910 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 20 880 0 1 {name=l72 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 360 880 0 0 {name=Mb8 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 880 0 0 {name=l73 lab=enrb}
C {lab_pin.sym} 380 850 0 1 {name=l74 lab=nb}
C {lab_pin.sym} 380 910 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 380 880 0 1 {name=l76 lab=vss}
T {park} 400 920 0 0 0.2 0.2 {}
T {ota} -360 1080 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1100 0 0 {name=Ma1 W=2 L=2 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 1100 0 0 {name=l77 lab=nb}
C {lab_pin.sym} 20 1070 0 1 {name=l78 lab=s1}
C {lab_pin.sym} 20 1130 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 20 1100 0 1 {name=l80 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 360 1100 0 0 {name=Ma8 W=2 L=2 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 1100 0 0 {name=l81 lab=nb}
C {lab_pin.sym} 380 1070 0 1 {name=l82 lab=s2}
C {lab_pin.sym} 380 1130 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 380 1100 0 1 {name=l84 lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 720 1100 0 0 {name=Ra9 W=1.41 L=24 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 720 1070 0 1 {name=l85 lab=s1}
C {lab_pin.sym} 720 1130 0 1 {name=l86 lab=s2}
C {lab_pin.sym} 700 1100 0 0 {name=l87 lab=vss}
T {degeneration: slew up, gm kept} 740 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 1100 0 0 {name=Ma2 W=6 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 1100 0 0 {name=l88 lab=zq}
C {lab_pin.sym} 1100 1070 0 1 {name=l89 lab=d1}
C {lab_pin.sym} 1100 1130 0 1 {name=l90 lab=s1}
C {lab_pin.sym} 1100 1100 0 1 {name=l91 lab=vss}
T {l: 2 for offset} 1120 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 1100 0 0 {name=Ma3 W=6 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 1100 0 0 {name=l92 lab=vref}
C {lab_pin.sym} 1460 1070 0 1 {name=l93 lab=g}
C {lab_pin.sym} 1460 1130 0 1 {name=l94 lab=s2}
C {lab_pin.sym} 1460 1100 0 1 {name=l95 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1100 0 0 {name=Ma4 W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 1100 0 0 {name=l96 lab=d1}
C {lab_pin.sym} 1820 1130 0 1 {name=l97 lab=d1}
C {lab_pin.sym} 1820 1070 0 1 {name=l98 lab=vddq}
C {lab_pin.sym} 1820 1100 0 1 {name=l99 lab=vddq}
C {sky130_fd_pr/pfet_01v8.sym} 0 1320 0 0 {name=Ma5 W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 1320 0 0 {name=l100 lab=d1}
C {lab_pin.sym} 20 1350 0 1 {name=l101 lab=g}
C {lab_pin.sym} 20 1290 0 1 {name=l102 lab=vddq}
C {lab_pin.sym} 20 1320 0 1 {name=l103 lab=vddq}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 1320 0 0 {name=Ca6 model=cap_mim_m3_1 W=36 L=36 MF=1 spiceprefix=X}
C {lab_pin.sym} 360 1290 0 1 {name=l104 lab=zq}
C {lab_pin.sym} 360 1350 0 1 {name=l105 lab=cz}
T {miller, 2.6 pF} 380 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 720 1320 0 0 {name=Ra7 W=1.41 L=5 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 720 1290 0 1 {name=l106 lab=cz}
C {lab_pin.sym} 720 1350 0 1 {name=l107 lab=g}
C {lab_pin.sym} 700 1320 0 0 {name=l108 lab=vss}
T {zero for phase margin} 740 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 1320 0 0 {name=Ma10 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 1320 0 0 {name=l109 lab=en_ref}
C {lab_pin.sym} 1100 1350 0 1 {name=l110 lab=g}
C {lab_pin.sym} 1100 1290 0 1 {name=l111 lab=vddq}
C {lab_pin.sym} 1100 1320 0 1 {name=l112 lab=vddq}
T {park} 1120 1360 0 0 0.2 0.2 {}
T {current limit} -360 1520 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1540 0 0 {name=Ml1 W=4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 1540 0 0 {name=l113 lab=g}
C {lab_pin.sym} 20 1570 0 1 {name=l114 lab=h}
C {lab_pin.sym} 20 1510 0 1 {name=l115 lab=vddq}
C {lab_pin.sym} 20 1540 0 1 {name=l116 lab=vddq}
T {m0/8} 40 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 1540 0 0 {name=Ml2 W=2 L=2 nf=1 mult=7 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 1540 0 0 {name=l117 lab=nb}
C {lab_pin.sym} 380 1510 0 1 {name=l118 lab=h}
C {lab_pin.sym} 380 1570 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 380 1540 0 1 {name=l120 lab=vss}
T {m: limit near 3x} 400 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 1540 0 0 {name=Ml3 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 700 1540 0 0 {name=l121 lab=h}
C {lab_pin.sym} 740 1510 0 1 {name=l122 lab=vddq}
C {lab_pin.sym} 740 1570 0 1 {name=l123 lab=g}
C {lab_pin.sym} 740 1540 0 1 {name=l124 lab=vss}
T {pulls g up past the limit} 760 1580 0 0 0.2 0.2 {}
T {reference and delay line bias} -360 1740 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1760 0 0 {name=Mr0a W=32 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 1760 0 0 {name=l125 lab=g}
C {lab_pin.sym} 20 1790 0 1 {name=l126 lab=r0_s}
C {lab_pin.sym} 20 1730 0 1 {name=l127 lab=vddq}
C {lab_pin.sym} 20 1760 0 1 {name=l128 lab=vddq}
T {m0: p unit size} 40 1800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 1760 0 0 {name=Mr0b W=32 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 1760 0 0 {name=l129 lab=gc}
C {lab_pin.sym} 380 1790 0 1 {name=l130 lab=zq}
C {lab_pin.sym} 380 1730 0 1 {name=l131 lab=r0_s}
C {lab_pin.sym} 380 1760 0 1 {name=l132 lab=vddq}
C {sky130_fd_pr/pfet_01v8.sym} 720 1760 0 0 {name=Mr1a W=32 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 700 1760 0 0 {name=l133 lab=g}
C {lab_pin.sym} 740 1790 0 1 {name=l134 lab=r1_s}
C {lab_pin.sym} 740 1730 0 1 {name=l135 lab=vddq}
C {lab_pin.sym} 740 1760 0 1 {name=l136 lab=vddq}
C {sky130_fd_pr/pfet_01v8.sym} 1080 1760 0 0 {name=Mr1b W=32 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 1760 0 0 {name=l137 lab=gc}
C {lab_pin.sym} 1100 1790 0 1 {name=l138 lab=dbias}
C {lab_pin.sym} 1100 1730 0 1 {name=l139 lab=r1_s}
C {lab_pin.sym} 1100 1760 0 1 {name=l140 lab=vddq}
C {sky130_fd_pr/nfet_01v8.sym} 1440 1760 0 0 {name=Mr1d W=2 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 1760 0 0 {name=l141 lab=dbias}
C {lab_pin.sym} 1460 1730 0 1 {name=l142 lab=dbias}
C {lab_pin.sym} 1460 1790 0 1 {name=l143 lab=vss}
C {lab_pin.sym} 1460 1760 0 1 {name=l144 lab=vss}
T {set by the delay line} 1480 1800 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1760 0 0 {name=Mr1e W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 1760 0 0 {name=l145 lab=enrb}
C {lab_pin.sym} 1820 1730 0 1 {name=l146 lab=dbias}
C {lab_pin.sym} 1820 1790 0 1 {name=l147 lab=vss}
C {lab_pin.sym} 1820 1760 0 1 {name=l148 lab=vss}
T {park} 1840 1800 0 0 0.2 0.2 {}
T {internal n line} -360 1960 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1980 0 0 {name=Mi1a W=32 L=2 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 1980 0 0 {name=l149 lab=g}
C {lab_pin.sym} 20 2010 0 1 {name=l150 lab=i1_s}
C {lab_pin.sym} 20 1950 0 1 {name=l151 lab=vddq}
C {lab_pin.sym} 20 1980 0 1 {name=l152 lab=vddq}
T {4 units for matching} 40 2020 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 1980 0 0 {name=Mi1b W=32 L=0.5 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 1980 0 0 {name=l153 lab=gc}
C {lab_pin.sym} 380 2010 0 1 {name=l154 lab=i1_c}
C {lab_pin.sym} 380 1950 0 1 {name=l155 lab=i1_s}
C {lab_pin.sym} 380 1980 0 1 {name=l156 lab=vddq}
C {sky130_fd_pr/pfet_01v8.sym} 720 1980 0 0 {name=Mi1c W=16 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 700 1980 0 0 {name=l157 lab=calb}
C {lab_pin.sym} 740 2010 0 1 {name=l158 lab=nbi}
C {lab_pin.sym} 740 1950 0 1 {name=l159 lab=i1_c}
C {lab_pin.sym} 740 1980 0 1 {name=l160 lab=vddq}
C {sky130_fd_pr/pfet_01v8.sym} 1080 1980 0 0 {name=Mi2a W=4 L=2 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 1980 0 0 {name=l161 lab=g}
C {lab_pin.sym} 1100 2010 0 1 {name=l162 lab=i2_s}
C {lab_pin.sym} 1100 1950 0 1 {name=l163 lab=vddq}
C {lab_pin.sym} 1100 1980 0 1 {name=l164 lab=vddq}
T {cascode bias} 1120 2020 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 1980 0 0 {name=Mi2b W=4 L=0.5 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 1980 0 0 {name=l165 lab=gc}
C {lab_pin.sym} 1460 2010 0 1 {name=l166 lab=i2_c}
C {lab_pin.sym} 1460 1950 0 1 {name=l167 lab=i2_s}
C {lab_pin.sym} 1460 1980 0 1 {name=l168 lab=vddq}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1980 0 0 {name=Mi2c W=64 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 1980 0 0 {name=l169 lab=calb}
C {lab_pin.sym} 1820 2010 0 1 {name=l170 lab=nci}
C {lab_pin.sym} 1820 1950 0 1 {name=l171 lab=i2_c}
C {lab_pin.sym} 1820 1980 0 1 {name=l172 lab=vddq}
C {sky130_fd_pr/nfet_01v8.sym} 0 2200 0 0 {name=Mi3 W=16 L=2 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 2200 0 0 {name=l173 lab=nbi}
C {lab_pin.sym} 20 2170 0 1 {name=l174 lab=xi}
C {lab_pin.sym} 20 2230 0 1 {name=l175 lab=vss}
C {lab_pin.sym} 20 2200 0 1 {name=l176 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 360 2200 0 0 {name=Mi4 W=16 L=0.5 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 2200 0 0 {name=l177 lab=nci}
C {lab_pin.sym} 380 2170 0 1 {name=l178 lab=nbi}
C {lab_pin.sym} 380 2230 0 1 {name=l179 lab=xi}
C {lab_pin.sym} 380 2200 0 1 {name=l180 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 720 2200 0 0 {name=Mi5 W=1 L=3.5 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 700 2200 0 0 {name=l181 lab=nci}
C {lab_pin.sym} 740 2170 0 1 {name=l182 lab=nci}
C {lab_pin.sym} 740 2230 0 1 {name=l183 lab=vss}
C {lab_pin.sym} 740 2200 0 1 {name=l184 lab=vss}
T {l: unit vds near 0.3 V} 760 2240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 2200 0 0 {name=Mi6 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 2200 0 0 {name=l185 lab=calb}
C {lab_pin.sym} 1100 2170 0 1 {name=l186 lab=nbi}
C {lab_pin.sym} 1100 2230 0 1 {name=l187 lab=vss}
C {lab_pin.sym} 1100 2200 0 1 {name=l188 lab=vss}
T {park} 1120 2240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 2200 0 0 {name=Mi7 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 2200 0 0 {name=l189 lab=calb}
C {lab_pin.sym} 1460 2170 0 1 {name=l190 lab=nci}
C {lab_pin.sym} 1460 2230 0 1 {name=l191 lab=vss}
C {lab_pin.sym} 1460 2200 0 1 {name=l192 lab=vss}
T {nbias and ncas} -360 2400 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2420 0 0 {name=Mn1a W=32 L=2 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 2420 0 0 {name=l193 lab=g}
C {lab_pin.sym} 20 2450 0 1 {name=l194 lab=n1_s}
C {lab_pin.sym} 20 2390 0 1 {name=l195 lab=vddq}
C {lab_pin.sym} 20 2420 0 1 {name=l196 lab=vddq}
C {sky130_fd_pr/pfet_01v8.sym} 360 2420 0 0 {name=Mn1b W=32 L=0.5 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 2420 0 0 {name=l197 lab=gc}
C {lab_pin.sym} 380 2450 0 1 {name=l198 lab=n1_c}
C {lab_pin.sym} 380 2390 0 1 {name=l199 lab=n1_s}
C {lab_pin.sym} 380 2420 0 1 {name=l200 lab=vddq}
C {sky130_fd_pr/pfet_01v8.sym} 720 2420 0 0 {name=Mn1c W=16 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 700 2420 0 0 {name=l201 lab=calb}
C {lab_pin.sym} 740 2450 0 1 {name=l202 lab=nbias}
C {lab_pin.sym} 740 2390 0 1 {name=l203 lab=n1_c}
C {lab_pin.sym} 740 2420 0 1 {name=l204 lab=vddq}
C {sky130_fd_pr/pfet_01v8.sym} 1080 2420 0 0 {name=Mn2a W=4 L=2 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 2420 0 0 {name=l205 lab=g}
C {lab_pin.sym} 1100 2450 0 1 {name=l206 lab=n2_s}
C {lab_pin.sym} 1100 2390 0 1 {name=l207 lab=vddq}
C {lab_pin.sym} 1100 2420 0 1 {name=l208 lab=vddq}
T {m: slews the line in 0.5 us} 1120 2460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 2420 0 0 {name=Mn2b W=4 L=0.5 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 2420 0 0 {name=l209 lab=gc}
C {lab_pin.sym} 1460 2450 0 1 {name=l210 lab=n2_c}
C {lab_pin.sym} 1460 2390 0 1 {name=l211 lab=n2_s}
C {lab_pin.sym} 1460 2420 0 1 {name=l212 lab=vddq}
C {sky130_fd_pr/pfet_01v8.sym} 1800 2420 0 0 {name=Mn2c W=64 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 2420 0 0 {name=l213 lab=calb}
C {lab_pin.sym} 1820 2450 0 1 {name=l214 lab=ncas}
C {lab_pin.sym} 1820 2390 0 1 {name=l215 lab=n2_c}
C {lab_pin.sym} 1820 2420 0 1 {name=l216 lab=vddq}
C {sky130_fd_pr/nfet_01v8.sym} 0 2640 0 0 {name=Mn3 W=16 L=2 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 2640 0 0 {name=l217 lab=nbias}
C {lab_pin.sym} 20 2610 0 1 {name=l218 lab=xn}
C {lab_pin.sym} 20 2670 0 1 {name=l219 lab=vss}
C {lab_pin.sym} 20 2640 0 1 {name=l220 lab=vss}
T {n unit} 40 2680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 2640 0 0 {name=Mn4 W=16 L=0.5 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 2640 0 0 {name=l221 lab=ncas}
C {lab_pin.sym} 380 2610 0 1 {name=l222 lab=nbias}
C {lab_pin.sym} 380 2670 0 1 {name=l223 lab=xn}
C {lab_pin.sym} 380 2640 0 1 {name=l224 lab=vss}
T {n cascode} 400 2680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 2640 0 0 {name=Mn5 W=1 L=3.5 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 700 2640 0 0 {name=l225 lab=ncas}
C {lab_pin.sym} 740 2610 0 1 {name=l226 lab=ncas}
C {lab_pin.sym} 740 2670 0 1 {name=l227 lab=vss}
C {lab_pin.sym} 740 2640 0 1 {name=l228 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1080 2640 0 0 {name=Mn6 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 2640 0 0 {name=l229 lab=calb}
C {lab_pin.sym} 1100 2610 0 1 {name=l230 lab=nbias}
C {lab_pin.sym} 1100 2670 0 1 {name=l231 lab=vss}
C {lab_pin.sym} 1100 2640 0 1 {name=l232 lab=vss}
T {park} 1120 2680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 2640 0 0 {name=Mn7 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 2640 0 0 {name=l233 lab=calb}
C {lab_pin.sym} 1460 2610 0 1 {name=l234 lab=ncas}
C {lab_pin.sym} 1460 2670 0 1 {name=l235 lab=vss}
C {lab_pin.sym} 1460 2640 0 1 {name=l236 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 2640 0 0 {name=Cn8 model=cap_mim_m3_1 W=30 L=30 MF=4 spiceprefix=X}
C {lab_pin.sym} 1800 2610 0 1 {name=l237 lab=nbias}
C {lab_pin.sym} 1800 2670 0 1 {name=l238 lab=vss}
T {7 pF against array kicks} 1820 2680 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 2860 0 0 {name=Cn9 model=cap_mim_m3_1 W=30 L=30 MF=4 spiceprefix=X}
C {lab_pin.sym} 0 2830 0 1 {name=l239 lab=ncas}
C {lab_pin.sym} 0 2890 0 1 {name=l240 lab=vss}
T {pbias and pcas} -360 3060 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 3080 0 0 {name=Mp1a W=16 L=2 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 3080 0 0 {name=l241 lab=nbi}
C {lab_pin.sym} 20 3050 0 1 {name=l242 lab=p1_c}
C {lab_pin.sym} 20 3110 0 1 {name=l243 lab=vss}
C {lab_pin.sym} 20 3080 0 1 {name=l244 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 360 3080 0 0 {name=Mp1b W=16 L=0.5 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 3080 0 0 {name=l245 lab=nci}
C {lab_pin.sym} 380 3050 0 1 {name=l246 lab=pbias}
C {lab_pin.sym} 380 3110 0 1 {name=l247 lab=p1_c}
C {lab_pin.sym} 380 3080 0 1 {name=l248 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 720 3080 0 0 {name=Mp2a W=2 L=2 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 700 3080 0 0 {name=l249 lab=nbi}
C {lab_pin.sym} 740 3050 0 1 {name=l250 lab=p2_c}
C {lab_pin.sym} 740 3110 0 1 {name=l251 lab=vss}
C {lab_pin.sym} 740 3080 0 1 {name=l252 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1080 3080 0 0 {name=Mp2b W=2 L=0.5 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 3080 0 0 {name=l253 lab=nci}
C {lab_pin.sym} 1100 3050 0 1 {name=l254 lab=pcas}
C {lab_pin.sym} 1100 3110 0 1 {name=l255 lab=p2_c}
C {lab_pin.sym} 1100 3080 0 1 {name=l256 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1440 3080 0 0 {name=Mp3 W=32 L=2 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 3080 0 0 {name=l257 lab=pbias}
C {lab_pin.sym} 1460 3110 0 1 {name=l258 lab=xp}
C {lab_pin.sym} 1460 3050 0 1 {name=l259 lab=vddq}
C {lab_pin.sym} 1460 3080 0 1 {name=l260 lab=vddq}
T {p unit} 1480 3120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 3080 0 0 {name=Mp4 W=32 L=0.5 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 3080 0 0 {name=l261 lab=pcas}
C {lab_pin.sym} 1820 3110 0 1 {name=l262 lab=pbias}
C {lab_pin.sym} 1820 3050 0 1 {name=l263 lab=xp}
C {lab_pin.sym} 1820 3080 0 1 {name=l264 lab=vddq}
T {p cascode} 1840 3120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 3300 0 0 {name=Mp5 W=1 L=4 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 3300 0 0 {name=l265 lab=pcas}
C {lab_pin.sym} 20 3330 0 1 {name=l266 lab=pcas}
C {lab_pin.sym} 20 3270 0 1 {name=l267 lab=vddq}
C {lab_pin.sym} 20 3300 0 1 {name=l268 lab=vddq}
T {l: unit vsd near 0.4 V} 40 3340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 3300 0 0 {name=Mp6 W=8 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 3300 0 0 {name=l269 lab=cal}
C {lab_pin.sym} 380 3330 0 1 {name=l270 lab=pbias}
C {lab_pin.sym} 380 3270 0 1 {name=l271 lab=vddq}
C {lab_pin.sym} 380 3300 0 1 {name=l272 lab=vddq}
T {park: w empties 200 pF of k = 400 gates in about 1 us} 400 3340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 3300 0 0 {name=Mp7 W=8 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 700 3300 0 0 {name=l273 lab=cal}
C {lab_pin.sym} 740 3330 0 1 {name=l274 lab=pcas}
C {lab_pin.sym} 740 3270 0 1 {name=l275 lab=vddq}
C {lab_pin.sym} 740 3300 0 1 {name=l276 lab=vddq}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1080 3300 0 0 {name=Cp8 model=cap_mim_m3_1 W=30 L=30 MF=4 spiceprefix=X}
C {lab_pin.sym} 1080 3270 0 1 {name=l277 lab=pbias}
C {lab_pin.sym} 1080 3330 0 1 {name=l278 lab=vddq}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1440 3300 0 0 {name=Cp9 model=cap_mim_m3_1 W=30 L=30 MF=4 spiceprefix=X}
C {lab_pin.sym} 1440 3270 0 1 {name=l279 lab=pcas}
C {lab_pin.sym} 1440 3330 0 1 {name=l280 lab=vddq}
T {zq sits within a few mV of the vddq/2 divider. As the comparator reference it cancels the ota offset,
but it follows a shorted pin to ground, so a divider of its own serves the arrays as well.} 0 -230 0 0 0.3 0.3 {}
T {array mirror units, 60 uA each at the balance point (m = k in the arrays)
zcal_pd, bias=pbias cas=pcas: pfet_01v8 W=32 L=2 from vddq, cascode pfet_01v8 W=32 L=0.5 to the node, bodies at vddq
zcal_pu, bias=nbias cas=ncas: nfet_01v8 W=16 L=2 from vss, cascode nfet_01v8 W=16 L=0.5 to the node, bodies at vss
en_cal low parks pbias and pcas at vddq, nbias and ncas at vss, so every unit is off} 0 -380 0 0 0.3 0.3 {}
