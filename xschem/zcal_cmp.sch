v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=vddq}
C {iopin.sym} -400 -580 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -560 0 0 {name=p3 lab=inp}
C {ipin.sym} -400 -540 0 0 {name=p4 lab=inn}
C {ipin.sym} -400 -520 0 0 {name=p5 lab=clk}
C {ipin.sym} -400 -500 0 0 {name=p6 lab=en}
C {opin.sym} -400 -480 0 0 {name=p7 lab=out}
T {enable and clock gate} -360 -20 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=Me1p W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=en}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=enb}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=vddq}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vddq}
T {minimum logic} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 0 0 0 {name=Me1n W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 0 0 0 {name=l5 lab=en}
C {lab_pin.sym} 380 -30 0 1 {name=l6 lab=enb}
C {lab_pin.sym} 380 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 380 0 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 720 0 0 0 {name=Me2p1 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 700 0 0 0 {name=l9 lab=clk}
C {lab_pin.sym} 740 30 0 1 {name=l10 lab=ckb}
C {lab_pin.sym} 740 -30 0 1 {name=l11 lab=vddq}
C {lab_pin.sym} 740 0 0 1 {name=l12 lab=vddq}
C {sky130_fd_pr/pfet_01v8.sym} 1080 0 0 0 {name=Me2p2 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 0 0 0 {name=l13 lab=en}
C {lab_pin.sym} 1100 30 0 1 {name=l14 lab=ckb}
C {lab_pin.sym} 1100 -30 0 1 {name=l15 lab=vddq}
C {lab_pin.sym} 1100 0 0 1 {name=l16 lab=vddq}
C {sky130_fd_pr/nfet_01v8.sym} 1440 0 0 0 {name=Me2n1 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 0 0 0 {name=l17 lab=clk}
C {lab_pin.sym} 1460 -30 0 1 {name=l18 lab=ckb}
C {lab_pin.sym} 1460 30 0 1 {name=l19 lab=e2_x}
C {lab_pin.sym} 1460 0 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=Me2n2 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 0 0 0 {name=l21 lab=en}
C {lab_pin.sym} 1820 -30 0 1 {name=l22 lab=e2_x}
C {lab_pin.sym} 1820 30 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 1820 0 0 1 {name=l24 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 220 0 0 {name=Me3p W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 220 0 0 {name=l25 lab=ckb}
C {lab_pin.sym} 20 250 0 1 {name=l26 lab=ck}
C {lab_pin.sym} 20 190 0 1 {name=l27 lab=vddq}
C {lab_pin.sym} 20 220 0 1 {name=l28 lab=vddq}
T {drives the latch tail} 40 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 220 0 0 {name=Me3n W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 220 0 0 {name=l29 lab=ckb}
C {lab_pin.sym} 380 190 0 1 {name=l30 lab=ck}
C {lab_pin.sym} 380 250 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 380 220 0 1 {name=l32 lab=vss}
T {bias} -360 420 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 440 0 0 {name=Mb1 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 440 0 0 {name=l33 lab=enb}
C {lab_pin.sym} 20 470 0 1 {name=l34 lab=rbt}
C {lab_pin.sym} 20 410 0 1 {name=l35 lab=vddq}
C {lab_pin.sym} 20 440 0 1 {name=l36 lab=vddq}
C {sky130_fd_pr/res_high_po.sym} 360 440 0 0 {name=Rb2 W=0.69 L=210 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 360 410 0 1 {name=l37 lab=rbt}
C {lab_pin.sym} 360 470 0 1 {name=l38 lab=nb}
C {lab_pin.sym} 340 440 0 0 {name=l39 lab=vss}
T {l: 10 uA} 380 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 440 0 0 {name=Mb3 W=2 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 700 440 0 0 {name=l40 lab=nb}
C {lab_pin.sym} 740 410 0 1 {name=l41 lab=nb}
C {lab_pin.sym} 740 470 0 1 {name=l42 lab=vss}
C {lab_pin.sym} 740 440 0 1 {name=l43 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1080 440 0 0 {name=Mb4 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 440 0 0 {name=l44 lab=enb}
C {lab_pin.sym} 1100 410 0 1 {name=l45 lab=nb}
C {lab_pin.sym} 1100 470 0 1 {name=l46 lab=vss}
C {lab_pin.sym} 1100 440 0 1 {name=l47 lab=vss}
T {park} 1120 480 0 0 0.2 0.2 {}
T {preamplifier} -360 640 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 660 0 0 {name=Ma1 W=2 L=2 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 660 0 0 {name=l48 lab=nb}
C {lab_pin.sym} 20 630 0 1 {name=l49 lab=tail}
C {lab_pin.sym} 20 690 0 1 {name=l50 lab=vss}
C {lab_pin.sym} 20 660 0 1 {name=l51 lab=vss}
T {tail 75 uA} 40 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 660 0 0 {name=Ma2 W=40 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 660 0 0 {name=l52 lab=inp}
C {lab_pin.sym} 380 630 0 1 {name=l53 lab=xm}
C {lab_pin.sym} 380 690 0 1 {name=l54 lab=tail}
C {lab_pin.sym} 380 660 0 1 {name=l55 lab=vss}
T {wl: 40 um2 for offset} 400 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 660 0 0 {name=Ma3 W=40 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 700 660 0 0 {name=l56 lab=inn}
C {lab_pin.sym} 740 630 0 1 {name=l57 lab=xp}
C {lab_pin.sym} 740 690 0 1 {name=l58 lab=tail}
C {lab_pin.sym} 740 660 0 1 {name=l59 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1080 660 0 0 {name=Ra4 W=1.41 L=95 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1080 630 0 1 {name=l60 lab=vddq}
C {lab_pin.sym} 1080 690 0 1 {name=l61 lab=xm}
C {lab_pin.sym} 1060 660 0 0 {name=l62 lab=vss}
T {gain 12} 1100 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1440 660 0 0 {name=Ra5 W=1.41 L=95 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1440 630 0 1 {name=l63 lab=vddq}
C {lab_pin.sym} 1440 690 0 1 {name=l64 lab=xp}
C {lab_pin.sym} 1420 660 0 0 {name=l65 lab=vss}
T {strongarm latch} -360 860 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 880 0 0 {name=Ms1 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 880 0 0 {name=l66 lab=ck}
C {lab_pin.sym} 20 850 0 1 {name=l67 lab=ts}
C {lab_pin.sym} 20 910 0 1 {name=l68 lab=vss}
C {lab_pin.sym} 20 880 0 1 {name=l69 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 360 880 0 0 {name=Ms2 W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 880 0 0 {name=l70 lab=xp}
C {lab_pin.sym} 380 850 0 1 {name=l71 lab=a1}
C {lab_pin.sym} 380 910 0 1 {name=l72 lab=ts}
C {lab_pin.sym} 380 880 0 1 {name=l73 lab=vss}
T {l: 0.5 for matching} 400 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 880 0 0 {name=Ms3 W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 700 880 0 0 {name=l74 lab=xm}
C {lab_pin.sym} 740 850 0 1 {name=l75 lab=a2}
C {lab_pin.sym} 740 910 0 1 {name=l76 lab=ts}
C {lab_pin.sym} 740 880 0 1 {name=l77 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1080 880 0 0 {name=Ms4 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 880 0 0 {name=l78 lab=om}
C {lab_pin.sym} 1100 850 0 1 {name=l79 lab=op}
C {lab_pin.sym} 1100 910 0 1 {name=l80 lab=a1}
C {lab_pin.sym} 1100 880 0 1 {name=l81 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1440 880 0 0 {name=Ms5 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 880 0 0 {name=l82 lab=op}
C {lab_pin.sym} 1460 850 0 1 {name=l83 lab=om}
C {lab_pin.sym} 1460 910 0 1 {name=l84 lab=a2}
C {lab_pin.sym} 1460 880 0 1 {name=l85 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1800 880 0 0 {name=Ms6 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 880 0 0 {name=l86 lab=om}
C {lab_pin.sym} 1820 910 0 1 {name=l87 lab=op}
C {lab_pin.sym} 1820 850 0 1 {name=l88 lab=vddq}
C {lab_pin.sym} 1820 880 0 1 {name=l89 lab=vddq}
C {sky130_fd_pr/pfet_01v8.sym} 0 1100 0 0 {name=Ms7 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 1100 0 0 {name=l90 lab=op}
C {lab_pin.sym} 20 1130 0 1 {name=l91 lab=om}
C {lab_pin.sym} 20 1070 0 1 {name=l92 lab=vddq}
C {lab_pin.sym} 20 1100 0 1 {name=l93 lab=vddq}
C {sky130_fd_pr/pfet_01v8.sym} 360 1100 0 0 {name=Ms8 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 1100 0 0 {name=l94 lab=ck}
C {lab_pin.sym} 380 1130 0 1 {name=l95 lab=op}
C {lab_pin.sym} 380 1070 0 1 {name=l96 lab=vddq}
C {lab_pin.sym} 380 1100 0 1 {name=l97 lab=vddq}
T {reset} 400 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 1100 0 0 {name=Ms9 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 700 1100 0 0 {name=l98 lab=ck}
C {lab_pin.sym} 740 1130 0 1 {name=l99 lab=om}
C {lab_pin.sym} 740 1070 0 1 {name=l100 lab=vddq}
C {lab_pin.sym} 740 1100 0 1 {name=l101 lab=vddq}
C {sky130_fd_pr/pfet_01v8.sym} 1080 1100 0 0 {name=Ms10 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 1100 0 0 {name=l102 lab=ck}
C {lab_pin.sym} 1100 1130 0 1 {name=l103 lab=a1}
C {lab_pin.sym} 1100 1070 0 1 {name=l104 lab=vddq}
C {lab_pin.sym} 1100 1100 0 1 {name=l105 lab=vddq}
C {sky130_fd_pr/pfet_01v8.sym} 1440 1100 0 0 {name=Ms11 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 1100 0 0 {name=l106 lab=ck}
C {lab_pin.sym} 1460 1130 0 1 {name=l107 lab=a2}
C {lab_pin.sym} 1460 1070 0 1 {name=l108 lab=vddq}
C {lab_pin.sym} 1460 1100 0 1 {name=l109 lab=vddq}
T {hold latch and output} -360 1300 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1320 0 0 {name=Mh5p W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 1320 0 0 {name=l110 lab=op}
C {lab_pin.sym} 20 1350 0 1 {name=l111 lab=opb}
C {lab_pin.sym} 20 1290 0 1 {name=l112 lab=vddq}
C {lab_pin.sym} 20 1320 0 1 {name=l113 lab=vddq}
T {equal loads on op and om} 40 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 1320 0 0 {name=Mh5n W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 1320 0 0 {name=l114 lab=op}
C {lab_pin.sym} 380 1290 0 1 {name=l115 lab=opb}
C {lab_pin.sym} 380 1350 0 1 {name=l116 lab=vss}
C {lab_pin.sym} 380 1320 0 1 {name=l117 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 720 1320 0 0 {name=Mh6p W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 700 1320 0 0 {name=l118 lab=om}
C {lab_pin.sym} 740 1350 0 1 {name=l119 lab=omb}
C {lab_pin.sym} 740 1290 0 1 {name=l120 lab=vddq}
C {lab_pin.sym} 740 1320 0 1 {name=l121 lab=vddq}
C {sky130_fd_pr/nfet_01v8.sym} 1080 1320 0 0 {name=Mh6n W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 1320 0 0 {name=l122 lab=om}
C {lab_pin.sym} 1100 1290 0 1 {name=l123 lab=omb}
C {lab_pin.sym} 1100 1350 0 1 {name=l124 lab=vss}
C {lab_pin.sym} 1100 1320 0 1 {name=l125 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1440 1320 0 0 {name=Mh1p1 W=3 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 1320 0 0 {name=l126 lab=omb}
C {lab_pin.sym} 1460 1350 0 1 {name=l127 lab=h1_x}
C {lab_pin.sym} 1460 1290 0 1 {name=l128 lab=vddq}
C {lab_pin.sym} 1460 1320 0 1 {name=l129 lab=vddq}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1320 0 0 {name=Mh1p2 W=3 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 1320 0 0 {name=l130 lab=enb}
C {lab_pin.sym} 1820 1350 0 1 {name=l131 lab=h1_y}
C {lab_pin.sym} 1820 1290 0 1 {name=l132 lab=h1_x}
C {lab_pin.sym} 1820 1320 0 1 {name=l133 lab=vddq}
C {sky130_fd_pr/pfet_01v8.sym} 0 1540 0 0 {name=Mh1p3 W=3 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 1540 0 0 {name=l134 lab=qb}
C {lab_pin.sym} 20 1570 0 1 {name=l135 lab=q}
C {lab_pin.sym} 20 1510 0 1 {name=l136 lab=h1_y}
C {lab_pin.sym} 20 1540 0 1 {name=l137 lab=vddq}
C {sky130_fd_pr/nfet_01v8.sym} 360 1540 0 0 {name=Mh1n1 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 1540 0 0 {name=l138 lab=omb}
C {lab_pin.sym} 380 1510 0 1 {name=l139 lab=q}
C {lab_pin.sym} 380 1570 0 1 {name=l140 lab=vss}
C {lab_pin.sym} 380 1540 0 1 {name=l141 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 720 1540 0 0 {name=Mh1n2 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 700 1540 0 0 {name=l142 lab=enb}
C {lab_pin.sym} 740 1510 0 1 {name=l143 lab=q}
C {lab_pin.sym} 740 1570 0 1 {name=l144 lab=vss}
C {lab_pin.sym} 740 1540 0 1 {name=l145 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1080 1540 0 0 {name=Mh1n3 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 1540 0 0 {name=l146 lab=qb}
C {lab_pin.sym} 1100 1510 0 1 {name=l147 lab=q}
C {lab_pin.sym} 1100 1570 0 1 {name=l148 lab=vss}
C {lab_pin.sym} 1100 1540 0 1 {name=l149 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1440 1540 0 0 {name=Mh2p1 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 1540 0 0 {name=l150 lab=opb}
C {lab_pin.sym} 1460 1570 0 1 {name=l151 lab=h2_x}
C {lab_pin.sym} 1460 1510 0 1 {name=l152 lab=vddq}
C {lab_pin.sym} 1460 1540 0 1 {name=l153 lab=vddq}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1540 0 0 {name=Mh2p2 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 1540 0 0 {name=l154 lab=q}
C {lab_pin.sym} 1820 1570 0 1 {name=l155 lab=qb}
C {lab_pin.sym} 1820 1510 0 1 {name=l156 lab=h2_x}
C {lab_pin.sym} 1820 1540 0 1 {name=l157 lab=vddq}
C {sky130_fd_pr/nfet_01v8.sym} 0 1760 0 0 {name=Mh2n1 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 1760 0 0 {name=l158 lab=opb}
C {lab_pin.sym} 20 1730 0 1 {name=l159 lab=qb}
C {lab_pin.sym} 20 1790 0 1 {name=l160 lab=vss}
C {lab_pin.sym} 20 1760 0 1 {name=l161 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 360 1760 0 0 {name=Mh2n2 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 1760 0 0 {name=l162 lab=q}
C {lab_pin.sym} 380 1730 0 1 {name=l163 lab=qb}
C {lab_pin.sym} 380 1790 0 1 {name=l164 lab=vss}
C {lab_pin.sym} 380 1760 0 1 {name=l165 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 720 1760 0 0 {name=Mh3p1 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 700 1760 0 0 {name=l166 lab=q}
C {lab_pin.sym} 740 1790 0 1 {name=l167 lab=outb}
C {lab_pin.sym} 740 1730 0 1 {name=l168 lab=vddq}
C {lab_pin.sym} 740 1760 0 1 {name=l169 lab=vddq}
C {sky130_fd_pr/pfet_01v8.sym} 1080 1760 0 0 {name=Mh3p2 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 1760 0 0 {name=l170 lab=en}
C {lab_pin.sym} 1100 1790 0 1 {name=l171 lab=outb}
C {lab_pin.sym} 1100 1730 0 1 {name=l172 lab=vddq}
C {lab_pin.sym} 1100 1760 0 1 {name=l173 lab=vddq}
C {sky130_fd_pr/nfet_01v8.sym} 1440 1760 0 0 {name=Mh3n1 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 1760 0 0 {name=l174 lab=q}
C {lab_pin.sym} 1460 1730 0 1 {name=l175 lab=outb}
C {lab_pin.sym} 1460 1790 0 1 {name=l176 lab=h3_x}
C {lab_pin.sym} 1460 1760 0 1 {name=l177 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1760 0 0 {name=Mh3n2 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 1760 0 0 {name=l178 lab=en}
C {lab_pin.sym} 1820 1730 0 1 {name=l179 lab=h3_x}
C {lab_pin.sym} 1820 1790 0 1 {name=l180 lab=vss}
C {lab_pin.sym} 1820 1760 0 1 {name=l181 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 1980 0 0 {name=Mh4p W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 1980 0 0 {name=l182 lab=outb}
C {lab_pin.sym} 20 2010 0 1 {name=l183 lab=out}
C {lab_pin.sym} 20 1950 0 1 {name=l184 lab=vddq}
C {lab_pin.sym} 20 1980 0 1 {name=l185 lab=vddq}
C {sky130_fd_pr/nfet_01v8.sym} 360 1980 0 0 {name=Mh4n W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 1980 0 0 {name=l186 lab=outb}
C {lab_pin.sym} 380 1950 0 1 {name=l187 lab=out}
C {lab_pin.sym} 380 2010 0 1 {name=l188 lab=vss}
C {lab_pin.sym} 380 1980 0 1 {name=l189 lab=vss}
T {out is high when inp is above inn at the rising clk edge, and holds until the next edge.
inn is the vddq/2 reference, either zq or a divider.
en low: no static current, out low, the latch cleared} 0 -260 0 0 0.3 0.3 {}
