v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vddq}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=inp}
C {ipin.sym} -400 -340 0 0 {name=p4 lab=inn}
C {ipin.sym} -400 -320 0 0 {name=p5 lab=dbias}
C {ipin.sym} -400 -300 0 0 {name=p6 lab=en}
C {opin.sym} -400 -280 0 0 {name=p7 lab=out}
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
C {sky130_fd_pr/nfet_01v8.sym} 520 0 0 0 {name=MTN W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 0 0 0 {name=l9 lab=en}
C {lab_pin.sym} 540 -30 0 1 {name=l10 lab=dbias}
C {lab_pin.sym} 540 30 0 1 {name=l11 lab=ng}
C {lab_pin.sym} 540 0 0 1 {name=l12 lab=vss}
T {pass gate: the enable sits on the mirror gate} 560 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 0 0 0 {name=MTP W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 760 0 0 0 {name=l13 lab=enb}
C {lab_pin.sym} 800 -30 0 1 {name=l14 lab=ng}
C {lab_pin.sym} 800 30 0 1 {name=l15 lab=dbias}
C {lab_pin.sym} 800 0 0 1 {name=l16 lab=vddq}
C {sky130_fd_pr/nfet_01v8.sym} 1040 0 0 0 {name=MNG W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 0 0 0 {name=l17 lab=enb}
C {lab_pin.sym} 1060 -30 0 1 {name=l18 lab=ng}
C {lab_pin.sym} 1060 30 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 1060 0 0 1 {name=l20 lab=vss}
T {off: gate to vss, no current} 1080 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 0 0 0 {name=MNR W=2 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 0 0 0 {name=l21 lab=ng}
C {lab_pin.sym} 1320 -30 0 1 {name=l22 lab=pb}
C {lab_pin.sym} 1320 30 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 1320 0 0 1 {name=l24 lab=vss}
T {w l: copy of the dbias diode, 60 uA; ss cold: vds 0.41 V, vdsat 0.31 V} 1340 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 0 0 0 {name=MPR W=16 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1540 0 0 0 {name=l25 lab=pb}
C {lab_pin.sym} 1580 -30 0 1 {name=l26 lab=vddq}
C {lab_pin.sym} 1580 30 0 1 {name=l27 lab=pb}
C {lab_pin.sym} 1580 0 0 1 {name=l28 lab=vddq}
T {w 16: vsg 1.30 V at ss cold leaves MNR saturated} 1600 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1820 0 0 0 {name=MPU W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1800 0 0 0 {name=l29 lab=en}
C {lab_pin.sym} 1840 -30 0 1 {name=l30 lab=vddq}
C {lab_pin.sym} 1840 30 0 1 {name=l31 lab=pb}
C {lab_pin.sym} 1840 0 0 1 {name=l32 lab=vddq}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=MPC W=16 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 200 0 0 {name=l33 lab=pb}
C {lab_pin.sym} 20 170 0 1 {name=l34 lab=vddq}
C {lab_pin.sym} 20 230 0 1 {name=l35 lab=nb}
C {lab_pin.sym} 20 200 0 1 {name=l36 lab=vddq}
C {sky130_fd_pr/nfet_01v8.sym} 260 200 0 0 {name=MNC W=8 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 240 200 0 0 {name=l37 lab=nb}
C {lab_pin.sym} 280 170 0 1 {name=l38 lab=nb}
C {lab_pin.sym} 280 230 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 280 200 0 1 {name=l40 lab=vss}
T {w 8: tails saturate at 0.11 V} 300 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 200 0 0 {name=MNB W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 200 0 0 {name=l41 lab=enb}
C {lab_pin.sym} 540 170 0 1 {name=l42 lab=nb}
C {lab_pin.sym} 540 230 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 540 200 0 1 {name=l44 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 200 0 0 {name=CPB model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 780 170 0 0 {name=l45 lab=vddq}
C {lab_pin.sym} 780 230 0 0 {name=l46 lab=pb}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 200 0 0 {name=CNB model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 1040 170 0 0 {name=l47 lab=nb}
C {lab_pin.sym} 1040 230 0 0 {name=l48 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1300 200 0 0 {name=MT1 W=8 L=0.5 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 200 0 0 {name=l49 lab=nb}
C {lab_pin.sym} 1320 170 0 1 {name=l50 lab=s1}
C {lab_pin.sym} 1320 230 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 1320 200 0 1 {name=l52 lab=vss}
T {m 8: 340 to 450 uA; ss cold vds 0.14 V, vdsat 0.11 V} 1340 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1560 200 0 0 {name=M1 W=20 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1540 200 0 0 {name=l53 lab=inp}
C {lab_pin.sym} 1580 170 0 1 {name=l54 lab=o1n}
C {lab_pin.sym} 1580 230 0 1 {name=l55 lab=s1}
C {lab_pin.sym} 1580 200 0 1 {name=l56 lab=vss}
T {lvt: ss cold vgs 0.72 V at 170 uA, s1 at 0.14 V; regular needs 0.95 V} 1600 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1820 200 0 0 {name=M2 W=20 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1800 200 0 0 {name=l57 lab=inn}
C {lab_pin.sym} 1840 170 0 1 {name=l58 lab=o1p}
C {lab_pin.sym} 1840 230 0 1 {name=l59 lab=s1}
C {lab_pin.sym} 1840 200 0 1 {name=l60 lab=vss}
T {w 20: offset against drain load} 1860 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 400 0 0 {name=R1A W=1.41 L=6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 370 0 1 {name=l61 lab=vddq}
C {lab_pin.sym} 0 430 0 1 {name=l62 lab=o1n}
C {lab_pin.sym} -20 400 0 0 {name=l63 lab=vss}
T {1.7 k: 0.3 V drop, o1 at 1.40 V at ss cold} 40 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 260 400 0 0 {name=R1B W=1.41 L=6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 260 370 0 1 {name=l64 lab=vddq}
C {lab_pin.sym} 260 430 0 1 {name=l65 lab=o1p}
C {lab_pin.sym} 240 400 0 0 {name=l66 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 520 400 0 0 {name=MT2 W=8 L=0.5 nf=1 mult=6 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 400 0 0 {name=l67 lab=nb}
C {lab_pin.sym} 540 370 0 1 {name=l68 lab=s2}
C {lab_pin.sym} 540 430 0 1 {name=l69 lab=vss}
C {lab_pin.sym} 540 400 0 1 {name=l70 lab=vss}
T {m 6} 560 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 400 0 0 {name=M3 W=6 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 760 400 0 0 {name=l71 lab=o1p}
C {lab_pin.sym} 800 370 0 1 {name=l72 lab=o2n}
C {lab_pin.sym} 800 430 0 1 {name=l73 lab=s2}
C {lab_pin.sym} 800 400 0 1 {name=l74 lab=vss}
T {w 6: wider loads stage 1 more than it gains; ss cold s2 at 0.44 V} 820 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 400 0 0 {name=M4 W=6 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 400 0 0 {name=l75 lab=o1n}
C {lab_pin.sym} 1060 370 0 1 {name=l76 lab=o2p}
C {lab_pin.sym} 1060 430 0 1 {name=l77 lab=s2}
C {lab_pin.sym} 1060 400 0 1 {name=l78 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1300 400 0 0 {name=RCM W=1.41 L=2.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1300 370 0 1 {name=l79 lab=vddq}
C {lab_pin.sym} 1300 430 0 1 {name=l80 lab=t2}
C {lab_pin.sym} 1280 400 0 0 {name=l81 lab=vss}
T {0.27 V shared drop: o2 at 1.17 V at ss cold, so the mirror pairs saturate} 1340 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1560 400 0 0 {name=R2A W=1.41 L=6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1560 370 0 1 {name=l82 lab=t2}
C {lab_pin.sym} 1560 430 0 1 {name=l83 lab=o2n}
C {lab_pin.sym} 1540 400 0 0 {name=l84 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1820 400 0 0 {name=R2B W=1.41 L=6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1820 370 0 1 {name=l85 lab=t2}
C {lab_pin.sym} 1820 430 0 1 {name=l86 lab=o2p}
C {lab_pin.sym} 1800 400 0 0 {name=l87 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MT3 W=8 L=0.5 nf=1 mult=3 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 600 0 0 {name=l88 lab=nb}
C {lab_pin.sym} 20 570 0 1 {name=l89 lab=s3}
C {lab_pin.sym} 20 630 0 1 {name=l90 lab=vss}
C {lab_pin.sym} 20 600 0 1 {name=l91 lab=vss}
T {m 3; ss cold s3 at 0.24 V, vdsat 0.11 V} 40 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 600 0 0 {name=M5 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 240 600 0 0 {name=l92 lab=o2p}
C {lab_pin.sym} 280 570 0 1 {name=l93 lab=da}
C {lab_pin.sym} 280 630 0 1 {name=l94 lab=s3}
C {lab_pin.sym} 280 600 0 1 {name=l95 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 520 600 0 0 {name=M6 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 600 0 0 {name=l96 lab=o2n}
C {lab_pin.sym} 540 570 0 1 {name=l97 lab=ya}
C {lab_pin.sym} 540 630 0 1 {name=l98 lab=s3}
C {lab_pin.sym} 540 600 0 1 {name=l99 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 780 600 0 0 {name=MP5 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 760 600 0 0 {name=l100 lab=da}
C {lab_pin.sym} 800 570 0 1 {name=l101 lab=vddq}
C {lab_pin.sym} 800 630 0 1 {name=l102 lab=da}
C {lab_pin.sym} 800 600 0 1 {name=l103 lab=vddq}
T {ss cold vsg 1.15 V: da 0.55 V, pair vds 0.30 V} 820 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 600 0 0 {name=MP6 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 600 0 0 {name=l104 lab=da}
C {lab_pin.sym} 1060 570 0 1 {name=l105 lab=vddq}
C {lab_pin.sym} 1060 630 0 1 {name=l106 lab=ya}
C {lab_pin.sym} 1060 600 0 1 {name=l107 lab=vddq}
T {stage b is stage a with inputs swapped} 1080 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 600 0 0 {name=MT4 W=8 L=0.5 nf=1 mult=3 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 600 0 0 {name=l108 lab=nb}
C {lab_pin.sym} 1320 570 0 1 {name=l109 lab=s4}
C {lab_pin.sym} 1320 630 0 1 {name=l110 lab=vss}
C {lab_pin.sym} 1320 600 0 1 {name=l111 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1560 600 0 0 {name=M7 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1540 600 0 0 {name=l112 lab=o2n}
C {lab_pin.sym} 1580 570 0 1 {name=l113 lab=db}
C {lab_pin.sym} 1580 630 0 1 {name=l114 lab=s4}
C {lab_pin.sym} 1580 600 0 1 {name=l115 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1820 600 0 0 {name=M8 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1800 600 0 0 {name=l116 lab=o2p}
C {lab_pin.sym} 1840 570 0 1 {name=l117 lab=yb}
C {lab_pin.sym} 1840 630 0 1 {name=l118 lab=s4}
C {lab_pin.sym} 1840 600 0 1 {name=l119 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=MP7 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 800 0 0 {name=l120 lab=db}
C {lab_pin.sym} 20 770 0 1 {name=l121 lab=vddq}
C {lab_pin.sym} 20 830 0 1 {name=l122 lab=db}
C {lab_pin.sym} 20 800 0 1 {name=l123 lab=vddq}
C {sky130_fd_pr/pfet_01v8.sym} 260 800 0 0 {name=MP8 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 240 800 0 0 {name=l124 lab=db}
C {lab_pin.sym} 280 770 0 1 {name=l125 lab=vddq}
C {lab_pin.sym} 280 830 0 1 {name=l126 lab=yb}
C {lab_pin.sym} 280 800 0 1 {name=l127 lab=vddq}
C {sky130_fd_pr/pfet_01v8.sym} 520 800 0 0 {name=MPYA W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 800 0 0 {name=l128 lab=vddq}
C {lab_pin.sym} 540 770 0 1 {name=l129 lab=vddq}
C {lab_pin.sym} 540 830 0 1 {name=l130 lab=ya}
C {lab_pin.sym} 540 800 0 1 {name=l131 lab=vddq}
T {dummy: same load as MPYB} 560 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 800 0 0 {name=MPYB W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 760 800 0 0 {name=l132 lab=en}
C {lab_pin.sym} 800 770 0 1 {name=l133 lab=vddq}
C {lab_pin.sym} 800 830 0 1 {name=l134 lab=yb}
C {lab_pin.sym} 800 800 0 1 {name=l135 lab=vddq}
T {off: yb high, no path to vss} 820 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 800 0 0 {name=MPIA W=5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 800 0 0 {name=l136 lab=ya}
C {lab_pin.sym} 1060 770 0 1 {name=l137 lab=vddq}
C {lab_pin.sym} 1060 830 0 1 {name=l138 lab=za}
C {lab_pin.sym} 1060 800 0 1 {name=l139 lab=vddq}
T {p 5 n 2+2: trips mid ya swing} 1080 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 800 0 0 {name=MPEA W=5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 800 0 0 {name=l140 lab=en}
C {lab_pin.sym} 1320 770 0 1 {name=l141 lab=vddq}
C {lab_pin.sym} 1320 830 0 1 {name=l142 lab=za}
C {lab_pin.sym} 1320 800 0 1 {name=l143 lab=vddq}
T {off: za high, out low} 1340 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 800 0 0 {name=MNIA W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1540 800 0 0 {name=l144 lab=ya}
C {lab_pin.sym} 1580 770 0 1 {name=l145 lab=za}
C {lab_pin.sym} 1580 830 0 1 {name=l146 lab=xa}
C {lab_pin.sym} 1580 800 0 1 {name=l147 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1820 800 0 0 {name=MNEA W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1800 800 0 0 {name=l148 lab=en}
C {lab_pin.sym} 1840 770 0 1 {name=l149 lab=xa}
C {lab_pin.sym} 1840 830 0 1 {name=l150 lab=vss}
C {lab_pin.sym} 1840 800 0 1 {name=l151 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 1000 0 0 {name=MPIB W=5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 1000 0 0 {name=l152 lab=yb}
C {lab_pin.sym} 20 970 0 1 {name=l153 lab=vddq}
C {lab_pin.sym} 20 1030 0 1 {name=l154 lab=zb}
C {lab_pin.sym} 20 1000 0 1 {name=l155 lab=vddq}
C {sky130_fd_pr/pfet_01v8.sym} 260 1000 0 0 {name=MPEB W=5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 240 1000 0 0 {name=l156 lab=vddq}
C {lab_pin.sym} 280 970 0 1 {name=l157 lab=vddq}
C {lab_pin.sym} 280 1030 0 1 {name=l158 lab=zb}
C {lab_pin.sym} 280 1000 0 1 {name=l159 lab=vddq}
C {sky130_fd_pr/nfet_01v8.sym} 520 1000 0 0 {name=MNIB W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 1000 0 0 {name=l160 lab=yb}
C {lab_pin.sym} 540 970 0 1 {name=l161 lab=zb}
C {lab_pin.sym} 540 1030 0 1 {name=l162 lab=xb}
C {lab_pin.sym} 540 1000 0 1 {name=l163 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 780 1000 0 0 {name=MNEB W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 760 1000 0 0 {name=l164 lab=vddq}
C {lab_pin.sym} 800 970 0 1 {name=l165 lab=xb}
C {lab_pin.sym} 800 1030 0 1 {name=l166 lab=vss}
C {lab_pin.sym} 800 1000 0 1 {name=l167 lab=vss}
T {nand b tied on, same as nand a} 820 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 1000 0 0 {name=MPXA W=1.0 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1000 0 0 {name=l168 lab=zb}
C {lab_pin.sym} 1060 970 0 1 {name=l169 lab=vddq}
C {lab_pin.sym} 1060 1030 0 1 {name=l170 lab=za}
C {lab_pin.sym} 1060 1000 0 1 {name=l171 lab=vddq}
T {cross pair: each edge of za averages both stages} 1080 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1000 0 0 {name=MNXA W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 1000 0 0 {name=l172 lab=zb}
C {lab_pin.sym} 1320 970 0 1 {name=l173 lab=za}
C {lab_pin.sym} 1320 1030 0 1 {name=l174 lab=vss}
C {lab_pin.sym} 1320 1000 0 1 {name=l175 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1560 1000 0 0 {name=MPXB W=1.0 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1540 1000 0 0 {name=l176 lab=za}
C {lab_pin.sym} 1580 970 0 1 {name=l177 lab=vddq}
C {lab_pin.sym} 1580 1030 0 1 {name=l178 lab=zb}
C {lab_pin.sym} 1580 1000 0 1 {name=l179 lab=vddq}
C {sky130_fd_pr/nfet_01v8.sym} 1820 1000 0 0 {name=MNXB W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1800 1000 0 0 {name=l180 lab=za}
C {lab_pin.sym} 1840 970 0 1 {name=l181 lab=zb}
C {lab_pin.sym} 1840 1030 0 1 {name=l182 lab=vss}
C {lab_pin.sym} 1840 1000 0 1 {name=l183 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=MPO W=4.4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 1200 0 0 {name=l184 lab=za}
C {lab_pin.sym} 20 1170 0 1 {name=l185 lab=vddq}
C {lab_pin.sym} 20 1230 0 1 {name=l186 lab=out}
C {lab_pin.sym} 20 1200 0 1 {name=l187 lab=vddq}
T {p 4.4 n 2: rise and fall into the dly input} 40 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 1200 0 0 {name=MNO W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 240 1200 0 0 {name=l188 lab=za}
C {lab_pin.sym} 280 1170 0 1 {name=l189 lab=out}
C {lab_pin.sym} 280 1230 0 1 {name=l190 lab=vss}
C {lab_pin.sym} 280 1200 0 1 {name=l191 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 520 1200 0 0 {name=MPD W=4.4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 1200 0 0 {name=l192 lab=zb}
C {lab_pin.sym} 540 1170 0 1 {name=l193 lab=vddq}
C {lab_pin.sym} 540 1230 0 1 {name=l194 lab=zd}
C {lab_pin.sym} 540 1200 0 1 {name=l195 lab=vddq}
T {dummy: same load on zb as on za} 560 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 1200 0 0 {name=MND W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 760 1200 0 0 {name=l196 lab=zb}
C {lab_pin.sym} 800 1170 0 1 {name=l197 lab=zd}
C {lab_pin.sym} 800 1230 0 1 {name=l198 lab=vss}
C {lab_pin.sym} 800 1200 0 1 {name=l199 lab=vss}
C {devices/capa.sym} 1040 1200 0 0 {name=CW1 m=1 value=2f}
C {lab_pin.sym} 1040 1170 0 0 {name=l200 lab=out}
C {lab_pin.sym} 1040 1230 0 0 {name=l201 lab=vss}
T {wire} 1080 1240 0 0 0.2 0.2 {}
T {first stage: lvt nmos pair, poly loads, tail mirrored from dbias; second stage: nmos pair, poly loads} -400 1600 0 0 0.2 0.2 {}
T {conversion: two equal mirror stages with swapped inputs, cross-coupled inverters on their nand outputs, so both output edges take the same path} -400 1620 0 0 0.2 0.2 {}
T {enable on the mirror gate: off, ng and nb at vss, pb at vddq, yb high, za high, out low, no current} -400 1640 0 0 0.2 0.2 {}
T {headroom figures beside the devices: ss, -40 C, 1.71 V, inputs at 0.855 V, schematic operating point} -400 1660 0 0 0.2 0.2 {}
T {supply: 1.03 to 1.32 mA over the corners, mostly the tails (8 + 6 + 3 + 3 copies of about 55 uA) and the bias branches} -400 1680 0 0 0.2 0.2 {}
