v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 -380 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 -360 0 0 {name=p3 lab=ck}
C {opin.sym} -300 -340 0 0 {name=p4 lab=ck_o}
C {opin.sym} -300 -320 0 0 {name=p5 lab=ckb_o}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MP0 W=5.5 L=0.15 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 0 0 0 {name=l1 lab=ck}
C {lab_pin.sym} 420 30 0 1 {name=l2 lab=n0}
C {lab_pin.sym} 420 -30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 420 0 0 1 {name=l4 lab=vdd}
T {w: strong first stage, its edge sets the duty cycle} 430 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 660 0 0 0 {name=MN0 W=2.0 L=0.15 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 0 0 0 {name=l5 lab=ck}
C {lab_pin.sym} 680 -30 0 1 {name=l6 lab=n0}
C {lab_pin.sym} 680 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 680 0 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 920 0 0 0 {name=MP1 W=2.4 L=0.15 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 0 0 0 {name=l9 lab=n0}
C {lab_pin.sym} 940 30 0 1 {name=l10 lab=n1}
C {lab_pin.sym} 940 -30 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 940 0 0 1 {name=l12 lab=vdd}
T {w: matched by the pass gate below} 950 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1180 0 0 0 {name=MN1 W=1.0 L=0.15 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 0 0 0 {name=l13 lab=n0}
C {lab_pin.sym} 1200 -30 0 1 {name=l14 lab=n1}
C {lab_pin.sym} 1200 30 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 1200 0 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1440 0 0 0 {name=MP2 W=4.8 L=0.15 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 0 0 0 {name=l17 lab=n1}
C {lab_pin.sym} 1460 30 0 1 {name=l18 lab=n2}
C {lab_pin.sym} 1460 -30 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 1460 0 0 1 {name=l20 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1700 0 0 0 {name=MN2 W=2.0 L=0.15 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1680 0 0 0 {name=l21 lab=n1}
C {lab_pin.sym} 1720 -30 0 1 {name=l22 lab=n2}
C {lab_pin.sym} 1720 30 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 1720 0 0 1 {name=l24 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1960 0 0 0 {name=MP3 W=14.0 L=0.15 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1940 0 0 0 {name=l25 lab=n2}
C {lab_pin.sym} 1980 30 0 1 {name=l26 lab=ck_o}
C {lab_pin.sym} 1980 -30 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 1980 0 0 1 {name=l28 lab=vdd}
T {w: drives four ser2 clock inputs} 1990 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2220 0 0 0 {name=MN3 W=6.0 L=0.15 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2200 0 0 0 {name=l29 lab=n2}
C {lab_pin.sym} 2240 -30 0 1 {name=l30 lab=ck_o}
C {lab_pin.sym} 2240 30 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 2240 0 0 1 {name=l32 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2480 0 0 0 {name=MNt W=1.0 L=0.15 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2460 0 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 2500 -30 0 1 {name=l34 lab=m1}
C {lab_pin.sym} 2500 30 0 1 {name=l35 lab=n0}
C {lab_pin.sym} 2500 0 0 1 {name=l36 lab=vss}
T {pass gate as a matched delay} 2510 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2740 0 0 0 {name=MPt W=3.6 L=0.15 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 0 0 0 {name=l37 lab=vss}
C {lab_pin.sym} 2760 30 0 1 {name=l38 lab=m1}
C {lab_pin.sym} 2760 -30 0 1 {name=l39 lab=n0}
C {lab_pin.sym} 2760 0 0 1 {name=l40 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 3000 0 0 0 {name=MP4 W=4.8 L=0.15 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2980 0 0 0 {name=l41 lab=m1}
C {lab_pin.sym} 3020 30 0 1 {name=l42 lab=m2}
C {lab_pin.sym} 3020 -30 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 3020 0 0 1 {name=l44 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3260 0 0 0 {name=MN4 W=2.0 L=0.15 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3240 0 0 0 {name=l45 lab=m1}
C {lab_pin.sym} 3280 -30 0 1 {name=l46 lab=m2}
C {lab_pin.sym} 3280 30 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 3280 0 0 1 {name=l48 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 200 0 0 {name=MP5 W=14.0 L=0.15 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 200 0 0 {name=l49 lab=m2}
C {lab_pin.sym} 420 230 0 1 {name=l50 lab=ckb_o}
C {lab_pin.sym} 420 170 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 420 200 0 1 {name=l52 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 660 200 0 0 {name=MN5 W=6.0 L=0.15 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 200 0 0 {name=l53 lab=m2}
C {lab_pin.sym} 680 170 0 1 {name=l54 lab=ckb_o}
C {lab_pin.sym} 680 230 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 680 200 0 1 {name=l56 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 920 200 0 0 {name=MPx1 W=3.6 L=0.15 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 200 0 0 {name=l57 lab=n2}
C {lab_pin.sym} 940 230 0 1 {name=l58 lab=m2}
C {lab_pin.sym} 940 170 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 940 200 0 1 {name=l60 lab=vdd}
T {w: pulls the two phases together} 950 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1180 200 0 0 {name=MNx1 W=1.5 L=0.15 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 200 0 0 {name=l61 lab=n2}
C {lab_pin.sym} 1200 170 0 1 {name=l62 lab=m2}
C {lab_pin.sym} 1200 230 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 1200 200 0 1 {name=l64 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1440 200 0 0 {name=MPx2 W=3.6 L=0.15 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 200 0 0 {name=l65 lab=m2}
C {lab_pin.sym} 1460 230 0 1 {name=l66 lab=n2}
C {lab_pin.sym} 1460 170 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 1460 200 0 1 {name=l68 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1700 200 0 0 {name=MNx2 W=1.5 L=0.15 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1680 200 0 0 {name=l69 lab=m2}
C {lab_pin.sym} 1720 170 0 1 {name=l70 lab=n2}
C {lab_pin.sym} 1720 230 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 1720 200 0 1 {name=l72 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1960 200 0 0 {name=MPx3 W=0.84 L=0.15 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1940 200 0 0 {name=l73 lab=ck_o}
C {lab_pin.sym} 1980 230 0 1 {name=l74 lab=ckb_o}
C {lab_pin.sym} 1980 170 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 1980 200 0 1 {name=l76 lab=vdd}
T {w: weak, stronger ones skew the outputs} 1990 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2220 200 0 0 {name=MNx3 W=0.42 L=0.15 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2200 200 0 0 {name=l77 lab=ck_o}
C {lab_pin.sym} 2240 170 0 1 {name=l78 lab=ckb_o}
C {lab_pin.sym} 2240 230 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 2240 200 0 1 {name=l80 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2480 200 0 0 {name=MPx4 W=0.84 L=0.15 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2460 200 0 0 {name=l81 lab=ckb_o}
C {lab_pin.sym} 2500 230 0 1 {name=l82 lab=ck_o}
C {lab_pin.sym} 2500 170 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 2500 200 0 1 {name=l84 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2740 200 0 0 {name=MNx4 W=0.42 L=0.15 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 200 0 0 {name=l85 lab=ckb_o}
C {lab_pin.sym} 2760 170 0 1 {name=l86 lab=ck_o}
C {lab_pin.sym} 2760 230 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 2760 200 0 1 {name=l88 lab=vss}
