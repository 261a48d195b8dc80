v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 -380 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 -360 0 0 {name=p3 lab=d0}
C {ipin.sym} -300 -340 0 0 {name=p4 lab=d1}
C {ipin.sym} -300 -320 0 0 {name=p5 lab=ck}
C {ipin.sym} -300 -300 0 0 {name=p6 lab=ckb}
C {opin.sym} -300 -280 0 0 {name=p7 lab=q}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MPaia W=1.26 L=0.15 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 0 0 0 {name=l1 lab=d0}
C {lab_pin.sym} 420 30 0 1 {name=l2 lab=ai_p}
C {lab_pin.sym} 420 -30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 420 0 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 660 0 0 0 {name=MPaib W=1.26 L=0.15 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 0 0 0 {name=l5 lab=ck}
C {lab_pin.sym} 680 30 0 1 {name=l6 lab=ax}
C {lab_pin.sym} 680 -30 0 1 {name=l7 lab=ai_p}
C {lab_pin.sym} 680 0 0 1 {name=l8 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 920 0 0 0 {name=MNaib W=0.84 L=0.15 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 0 0 0 {name=l9 lab=ckb}
C {lab_pin.sym} 940 -30 0 1 {name=l10 lab=ax}
C {lab_pin.sym} 940 30 0 1 {name=l11 lab=ai_n}
C {lab_pin.sym} 940 0 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1180 0 0 0 {name=MNaia W=0.84 L=0.15 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 0 0 0 {name=l13 lab=d0}
C {lab_pin.sym} 1200 -30 0 1 {name=l14 lab=ai_n}
C {lab_pin.sym} 1200 30 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 1200 0 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1440 0 0 0 {name=MPao W=1.5 L=0.15 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 0 0 0 {name=l17 lab=ax}
C {lab_pin.sym} 1460 30 0 1 {name=l18 lab=y0}
C {lab_pin.sym} 1460 -30 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 1460 0 0 1 {name=l20 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1700 0 0 0 {name=MNao W=0.64 L=0.15 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1680 0 0 0 {name=l21 lab=ax}
C {lab_pin.sym} 1720 -30 0 1 {name=l22 lab=y0}
C {lab_pin.sym} 1720 30 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 1720 0 0 1 {name=l24 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1960 0 0 0 {name=MPaka W=0.42 L=0.15 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1940 0 0 0 {name=l25 lab=y0}
C {lab_pin.sym} 1980 30 0 1 {name=l26 lab=ak_p}
C {lab_pin.sym} 1980 -30 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 1980 0 0 1 {name=l28 lab=vdd}
T {w: minimum keeper} 1990 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2220 0 0 0 {name=MPakb W=0.42 L=0.15 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2200 0 0 0 {name=l29 lab=ckb}
C {lab_pin.sym} 2240 30 0 1 {name=l30 lab=ax}
C {lab_pin.sym} 2240 -30 0 1 {name=l31 lab=ak_p}
C {lab_pin.sym} 2240 0 0 1 {name=l32 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2480 0 0 0 {name=MNakb W=0.42 L=0.15 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2460 0 0 0 {name=l33 lab=ck}
C {lab_pin.sym} 2500 -30 0 1 {name=l34 lab=ax}
C {lab_pin.sym} 2500 30 0 1 {name=l35 lab=ak_n}
C {lab_pin.sym} 2500 0 0 1 {name=l36 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2740 0 0 0 {name=MNaka W=0.42 L=0.15 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 0 0 0 {name=l37 lab=y0}
C {lab_pin.sym} 2760 -30 0 1 {name=l38 lab=ak_n}
C {lab_pin.sym} 2760 30 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 2760 0 0 1 {name=l40 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3000 0 0 0 {name=MPbia W=1.26 L=0.15 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2980 0 0 0 {name=l41 lab=d1}
C {lab_pin.sym} 3020 30 0 1 {name=l42 lab=bi_p}
C {lab_pin.sym} 3020 -30 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 3020 0 0 1 {name=l44 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 3260 0 0 0 {name=MPbib W=1.26 L=0.15 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3240 0 0 0 {name=l45 lab=ck}
C {lab_pin.sym} 3280 30 0 1 {name=l46 lab=bx}
C {lab_pin.sym} 3280 -30 0 1 {name=l47 lab=bi_p}
C {lab_pin.sym} 3280 0 0 1 {name=l48 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=MNbib W=0.84 L=0.15 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 200 0 0 {name=l49 lab=ckb}
C {lab_pin.sym} 420 170 0 1 {name=l50 lab=bx}
C {lab_pin.sym} 420 230 0 1 {name=l51 lab=bi_n}
C {lab_pin.sym} 420 200 0 1 {name=l52 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 660 200 0 0 {name=MNbia W=0.84 L=0.15 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 200 0 0 {name=l53 lab=d1}
C {lab_pin.sym} 680 170 0 1 {name=l54 lab=bi_n}
C {lab_pin.sym} 680 230 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 680 200 0 1 {name=l56 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 920 200 0 0 {name=MPbo W=1.5 L=0.15 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 200 0 0 {name=l57 lab=bx}
C {lab_pin.sym} 940 230 0 1 {name=l58 lab=y1m}
C {lab_pin.sym} 940 170 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 940 200 0 1 {name=l60 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1180 200 0 0 {name=MNbo W=0.64 L=0.15 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 200 0 0 {name=l61 lab=bx}
C {lab_pin.sym} 1200 170 0 1 {name=l62 lab=y1m}
C {lab_pin.sym} 1200 230 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 1200 200 0 1 {name=l64 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1440 200 0 0 {name=MPbka W=0.42 L=0.15 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 200 0 0 {name=l65 lab=y1m}
C {lab_pin.sym} 1460 230 0 1 {name=l66 lab=bk_p}
C {lab_pin.sym} 1460 170 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 1460 200 0 1 {name=l68 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1700 200 0 0 {name=MPbkb W=0.42 L=0.15 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1680 200 0 0 {name=l69 lab=ckb}
C {lab_pin.sym} 1720 230 0 1 {name=l70 lab=bx}
C {lab_pin.sym} 1720 170 0 1 {name=l71 lab=bk_p}
C {lab_pin.sym} 1720 200 0 1 {name=l72 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1960 200 0 0 {name=MNbkb W=0.42 L=0.15 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1940 200 0 0 {name=l73 lab=ck}
C {lab_pin.sym} 1980 170 0 1 {name=l74 lab=bx}
C {lab_pin.sym} 1980 230 0 1 {name=l75 lab=bk_n}
C {lab_pin.sym} 1980 200 0 1 {name=l76 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2220 200 0 0 {name=MNbka W=0.42 L=0.15 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2200 200 0 0 {name=l77 lab=y1m}
C {lab_pin.sym} 2240 170 0 1 {name=l78 lab=bk_n}
C {lab_pin.sym} 2240 230 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 2240 200 0 1 {name=l80 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2480 200 0 0 {name=MPcia W=1.26 L=0.15 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2460 200 0 0 {name=l81 lab=y1m}
C {lab_pin.sym} 2500 230 0 1 {name=l82 lab=ci_p}
C {lab_pin.sym} 2500 170 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 2500 200 0 1 {name=l84 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2740 200 0 0 {name=MPcib W=1.26 L=0.15 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 200 0 0 {name=l85 lab=ckb}
C {lab_pin.sym} 2760 230 0 1 {name=l86 lab=cx}
C {lab_pin.sym} 2760 170 0 1 {name=l87 lab=ci_p}
C {lab_pin.sym} 2760 200 0 1 {name=l88 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3000 200 0 0 {name=MNcib W=0.84 L=0.15 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2980 200 0 0 {name=l89 lab=ck}
C {lab_pin.sym} 3020 170 0 1 {name=l90 lab=cx}
C {lab_pin.sym} 3020 230 0 1 {name=l91 lab=ci_n}
C {lab_pin.sym} 3020 200 0 1 {name=l92 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3260 200 0 0 {name=MNcia W=0.84 L=0.15 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3240 200 0 0 {name=l93 lab=y1m}
C {lab_pin.sym} 3280 170 0 1 {name=l94 lab=ci_n}
C {lab_pin.sym} 3280 230 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 3280 200 0 1 {name=l96 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 400 0 0 {name=MPco W=1.5 L=0.15 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 400 0 0 {name=l97 lab=cx}
C {lab_pin.sym} 420 430 0 1 {name=l98 lab=y1}
C {lab_pin.sym} 420 370 0 1 {name=l99 lab=vdd}
C {lab_pin.sym} 420 400 0 1 {name=l100 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 660 400 0 0 {name=MNco W=0.64 L=0.15 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 400 0 0 {name=l101 lab=cx}
C {lab_pin.sym} 680 370 0 1 {name=l102 lab=y1}
C {lab_pin.sym} 680 430 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 680 400 0 1 {name=l104 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 920 400 0 0 {name=MPcka W=0.42 L=0.15 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 400 0 0 {name=l105 lab=y1}
C {lab_pin.sym} 940 430 0 1 {name=l106 lab=ck_p}
C {lab_pin.sym} 940 370 0 1 {name=l107 lab=vdd}
C {lab_pin.sym} 940 400 0 1 {name=l108 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1180 400 0 0 {name=MPckb W=0.42 L=0.15 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 400 0 0 {name=l109 lab=ck}
C {lab_pin.sym} 1200 430 0 1 {name=l110 lab=cx}
C {lab_pin.sym} 1200 370 0 1 {name=l111 lab=ck_p}
C {lab_pin.sym} 1200 400 0 1 {name=l112 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1440 400 0 0 {name=MNckb W=0.42 L=0.15 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 400 0 0 {name=l113 lab=ckb}
C {lab_pin.sym} 1460 370 0 1 {name=l114 lab=cx}
C {lab_pin.sym} 1460 430 0 1 {name=l115 lab=ck_n}
C {lab_pin.sym} 1460 400 0 1 {name=l116 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1700 400 0 0 {name=MNcka W=0.42 L=0.15 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1680 400 0 0 {name=l117 lab=y1}
C {lab_pin.sym} 1720 370 0 1 {name=l118 lab=ck_n}
C {lab_pin.sym} 1720 430 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 1720 400 0 1 {name=l120 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1960 400 0 0 {name=MPmaa W=4.5 L=0.15 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1940 400 0 0 {name=l121 lab=y0}
C {lab_pin.sym} 1980 430 0 1 {name=l122 lab=ma_p}
C {lab_pin.sym} 1980 370 0 1 {name=l123 lab=vdd}
C {lab_pin.sym} 1980 400 0 1 {name=l124 lab=vdd}
T {w: p 3x n for equal rise and fall at q} 1990 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2220 400 0 0 {name=MPmab W=4.5 L=0.15 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2200 400 0 0 {name=l125 lab=ckb}
C {lab_pin.sym} 2240 430 0 1 {name=l126 lab=m}
C {lab_pin.sym} 2240 370 0 1 {name=l127 lab=ma_p}
C {lab_pin.sym} 2240 400 0 1 {name=l128 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2480 400 0 0 {name=MNmab W=1.5 L=0.15 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2460 400 0 0 {name=l129 lab=ck}
C {lab_pin.sym} 2500 370 0 1 {name=l130 lab=m}
C {lab_pin.sym} 2500 430 0 1 {name=l131 lab=ma_n}
C {lab_pin.sym} 2500 400 0 1 {name=l132 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2740 400 0 0 {name=MNmaa W=1.5 L=0.15 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 400 0 0 {name=l133 lab=y0}
C {lab_pin.sym} 2760 370 0 1 {name=l134 lab=ma_n}
C {lab_pin.sym} 2760 430 0 1 {name=l135 lab=vss}
C {lab_pin.sym} 2760 400 0 1 {name=l136 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3000 400 0 0 {name=MPmba W=4.5 L=0.15 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2980 400 0 0 {name=l137 lab=y1}
C {lab_pin.sym} 3020 430 0 1 {name=l138 lab=mb_p}
C {lab_pin.sym} 3020 370 0 1 {name=l139 lab=vdd}
C {lab_pin.sym} 3020 400 0 1 {name=l140 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 3260 400 0 0 {name=MPmbb W=4.5 L=0.15 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3240 400 0 0 {name=l141 lab=ck}
C {lab_pin.sym} 3280 430 0 1 {name=l142 lab=m}
C {lab_pin.sym} 3280 370 0 1 {name=l143 lab=mb_p}
C {lab_pin.sym} 3280 400 0 1 {name=l144 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 600 0 0 {name=MNmbb W=1.5 L=0.15 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 600 0 0 {name=l145 lab=ckb}
C {lab_pin.sym} 420 570 0 1 {name=l146 lab=m}
C {lab_pin.sym} 420 630 0 1 {name=l147 lab=mb_n}
C {lab_pin.sym} 420 600 0 1 {name=l148 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 660 600 0 0 {name=MNmba W=1.5 L=0.15 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 600 0 0 {name=l149 lab=y1}
C {lab_pin.sym} 680 570 0 1 {name=l150 lab=mb_n}
C {lab_pin.sym} 680 630 0 1 {name=l151 lab=vss}
C {lab_pin.sym} 680 600 0 1 {name=l152 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 920 600 0 0 {name=MPq W=5.0 L=0.15 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 600 0 0 {name=l153 lab=m}
C {lab_pin.sym} 940 630 0 1 {name=l154 lab=q}
C {lab_pin.sym} 940 570 0 1 {name=l155 lab=vdd}
C {lab_pin.sym} 940 600 0 1 {name=l156 lab=vdd}
T {w: drives the next ser2 or the pre-driver} 950 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1180 600 0 0 {name=MNq W=2.0 L=0.15 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 600 0 0 {name=l157 lab=m}
C {lab_pin.sym} 1200 570 0 1 {name=l158 lab=q}
C {lab_pin.sym} 1200 630 0 1 {name=l159 lab=vss}
C {lab_pin.sym} 1200 600 0 1 {name=l160 lab=vss}
