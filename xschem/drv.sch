v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vddq}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=pu_gb7}
C {ipin.sym} -400 -340 0 0 {name=p4 lab=pu_gb6}
C {ipin.sym} -400 -320 0 0 {name=p5 lab=pu_gb5}
C {ipin.sym} -400 -300 0 0 {name=p6 lab=pu_gb4}
C {ipin.sym} -400 -280 0 0 {name=p7 lab=pu_gb3}
C {ipin.sym} -400 -260 0 0 {name=p8 lab=pu_gb2}
C {ipin.sym} -400 -240 0 0 {name=p9 lab=pu_gb1}
C {ipin.sym} -400 -220 0 0 {name=p10 lab=pu_gb0}
C {ipin.sym} -400 -200 0 0 {name=p11 lab=pd_g7}
C {ipin.sym} -400 -180 0 0 {name=p12 lab=pd_g6}
C {ipin.sym} -400 -160 0 0 {name=p13 lab=pd_g5}
C {ipin.sym} -400 -140 0 0 {name=p14 lab=pd_g4}
C {ipin.sym} -400 -120 0 0 {name=p15 lab=pd_g3}
C {ipin.sym} -400 -100 0 0 {name=p16 lab=pd_g2}
C {ipin.sym} -400 -80 0 0 {name=p17 lab=pd_g1}
C {ipin.sym} -400 -60 0 0 {name=p18 lab=pd_g0}
C {iopin.sym} -400 -40 0 0 {name=p19 lab=pad}
T {group i: 2^i half-slices} -200 -560 0 0 0.2 0.2 {}
T {drains sit behind the resistors} -200 -530 0 0 0.2 0.2 {}
T {half-slice near 2.9 k at vddq/2, typical, about 70 % of it poly} -200 -500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 -360 0 0 {name=MP0 W=5 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -220 -360 0 0 {name=l1 lab=pu_gb0}
C {lab_pin.sym} -180 -330 0 1 {name=l2 lab=dp0}
C {lab_pin.sym} -180 -390 0 1 {name=l3 lab=vddq}
C {lab_pin.sym} -180 -360 0 1 {name=l4 lab=vddq}
C {sky130_fd_pr/res_high_po.sym} -180 -220 0 0 {name=RP0 W=0.35 L=1.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -180 -250 0 1 {name=l5 lab=dp0}
C {lab_pin.sym} -180 -190 0 1 {name=l6 lab=out}
C {lab_pin.sym} -200 -220 0 0 {name=l7 lab=vss}
C {sky130_fd_pr/res_high_po.sym} -180 0 0 0 {name=RN0 W=0.35 L=1.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -180 -30 0 1 {name=l8 lab=out}
C {lab_pin.sym} -180 30 0 1 {name=l9 lab=dn0}
C {lab_pin.sym} -200 0 0 0 {name=l10 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -200 140 0 0 {name=MN0 W=1.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -220 140 0 0 {name=l11 lab=pd_g0}
C {lab_pin.sym} -180 110 0 1 {name=l12 lab=dn0}
C {lab_pin.sym} -180 170 0 1 {name=l13 lab=vss}
C {lab_pin.sym} -180 140 0 1 {name=l14 lab=vss}
C {devices/capa.sym} -80 -300 0 0 {name=CP0 m=1 value=0.6f}
C {lab_pin.sym} -80 -330 0 1 {name=l15 lab=dp0}
C {lab_pin.sym} -80 -270 0 1 {name=l16 lab=vss}
T {wire} -60 -310 0 0 0.2 0.2 {}
C {devices/capa.sym} -80 80 0 0 {name=CN0 m=1 value=0.4f}
C {lab_pin.sym} -80 50 0 1 {name=l17 lab=dn0}
C {lab_pin.sym} -80 110 0 1 {name=l18 lab=vss}
T {wire} -60 70 0 0 0.2 0.2 {}
T {w: half of the slice's 10, nf=2 halves the drain} -380 -440 0 0 0.2 0.2 {}
T {w=0.35 l=1.0: poly share sets the pull-up's curvature equal to the pull-down's, so the eye centres on vtt} -150 -160 0 0 0.2 0.2 {}
T {w=0.35 l=1.2: slices equal at typical, narrow for less pad capacitance} -150 60 0 0 0.2 0.2 {}
T {w: half of the slice's 3} -380 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 20 -360 0 0 {name=MP1 W=5 L=0.15 nf=2 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 0 -360 0 0 {name=l19 lab=pu_gb1}
C {lab_pin.sym} 40 -330 0 1 {name=l20 lab=dp1}
C {lab_pin.sym} 40 -390 0 1 {name=l21 lab=vddq}
C {lab_pin.sym} 40 -360 0 1 {name=l22 lab=vddq}
C {sky130_fd_pr/res_high_po.sym} 40 -220 0 0 {name=RP1 W=0.35 L=1.0 model=res_high_po spiceprefix=X mult=2}
C {lab_pin.sym} 40 -250 0 1 {name=l23 lab=dp1}
C {lab_pin.sym} 40 -190 0 1 {name=l24 lab=out}
C {lab_pin.sym} 20 -220 0 0 {name=l25 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 40 0 0 0 {name=RN1 W=0.35 L=1.2 model=res_high_po spiceprefix=X mult=2}
C {lab_pin.sym} 40 -30 0 1 {name=l26 lab=out}
C {lab_pin.sym} 40 30 0 1 {name=l27 lab=dn1}
C {lab_pin.sym} 20 0 0 0 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 20 140 0 0 {name=MN1 W=1.5 L=0.15 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 0 140 0 0 {name=l29 lab=pd_g1}
C {lab_pin.sym} 40 110 0 1 {name=l30 lab=dn1}
C {lab_pin.sym} 40 170 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 40 140 0 1 {name=l32 lab=vss}
C {devices/capa.sym} 140 -300 0 0 {name=CP1 m=1 value=1.2f}
C {lab_pin.sym} 140 -330 0 1 {name=l33 lab=dp1}
C {lab_pin.sym} 140 -270 0 1 {name=l34 lab=vss}
T {wire} 160 -310 0 0 0.2 0.2 {}
C {devices/capa.sym} 140 80 0 0 {name=CN1 m=1 value=0.8f}
C {lab_pin.sym} 140 50 0 1 {name=l35 lab=dn1}
C {lab_pin.sym} 140 110 0 1 {name=l36 lab=vss}
T {wire} 160 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 240 -360 0 0 {name=MP2 W=5 L=0.15 nf=2 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -360 0 0 {name=l37 lab=pu_gb2}
C {lab_pin.sym} 260 -330 0 1 {name=l38 lab=dp2}
C {lab_pin.sym} 260 -390 0 1 {name=l39 lab=vddq}
C {lab_pin.sym} 260 -360 0 1 {name=l40 lab=vddq}
C {sky130_fd_pr/res_high_po.sym} 260 -220 0 0 {name=RP2 W=0.35 L=1.0 model=res_high_po spiceprefix=X mult=4}
C {lab_pin.sym} 260 -250 0 1 {name=l41 lab=dp2}
C {lab_pin.sym} 260 -190 0 1 {name=l42 lab=out}
C {lab_pin.sym} 240 -220 0 0 {name=l43 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 260 0 0 0 {name=RN2 W=0.35 L=1.2 model=res_high_po spiceprefix=X mult=4}
C {lab_pin.sym} 260 -30 0 1 {name=l44 lab=out}
C {lab_pin.sym} 260 30 0 1 {name=l45 lab=dn2}
C {lab_pin.sym} 240 0 0 0 {name=l46 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 240 140 0 0 {name=MN2 W=1.5 L=0.15 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 140 0 0 {name=l47 lab=pd_g2}
C {lab_pin.sym} 260 110 0 1 {name=l48 lab=dn2}
C {lab_pin.sym} 260 170 0 1 {name=l49 lab=vss}
C {lab_pin.sym} 260 140 0 1 {name=l50 lab=vss}
C {devices/capa.sym} 360 -300 0 0 {name=CP2 m=1 value=2.4f}
C {lab_pin.sym} 360 -330 0 1 {name=l51 lab=dp2}
C {lab_pin.sym} 360 -270 0 1 {name=l52 lab=vss}
T {wire} 380 -310 0 0 0.2 0.2 {}
C {devices/capa.sym} 360 80 0 0 {name=CN2 m=1 value=1.6f}
C {lab_pin.sym} 360 50 0 1 {name=l53 lab=dn2}
C {lab_pin.sym} 360 110 0 1 {name=l54 lab=vss}
T {wire} 380 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 -360 0 0 {name=MP3 W=5 L=0.15 nf=2 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 -360 0 0 {name=l55 lab=pu_gb3}
C {lab_pin.sym} 480 -330 0 1 {name=l56 lab=dp3}
C {lab_pin.sym} 480 -390 0 1 {name=l57 lab=vddq}
C {lab_pin.sym} 480 -360 0 1 {name=l58 lab=vddq}
C {sky130_fd_pr/res_high_po.sym} 480 -220 0 0 {name=RP3 W=0.35 L=1.0 model=res_high_po spiceprefix=X mult=8}
C {lab_pin.sym} 480 -250 0 1 {name=l59 lab=dp3}
C {lab_pin.sym} 480 -190 0 1 {name=l60 lab=out}
C {lab_pin.sym} 460 -220 0 0 {name=l61 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 480 0 0 0 {name=RN3 W=0.35 L=1.2 model=res_high_po spiceprefix=X mult=8}
C {lab_pin.sym} 480 -30 0 1 {name=l62 lab=out}
C {lab_pin.sym} 480 30 0 1 {name=l63 lab=dn3}
C {lab_pin.sym} 460 0 0 0 {name=l64 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 460 140 0 0 {name=MN3 W=1.5 L=0.15 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 140 0 0 {name=l65 lab=pd_g3}
C {lab_pin.sym} 480 110 0 1 {name=l66 lab=dn3}
C {lab_pin.sym} 480 170 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 480 140 0 1 {name=l68 lab=vss}
C {devices/capa.sym} 580 -300 0 0 {name=CP3 m=1 value=4.8f}
C {lab_pin.sym} 580 -330 0 1 {name=l69 lab=dp3}
C {lab_pin.sym} 580 -270 0 1 {name=l70 lab=vss}
T {wire} 600 -310 0 0 0.2 0.2 {}
C {devices/capa.sym} 580 80 0 0 {name=CN3 m=1 value=3.2f}
C {lab_pin.sym} 580 50 0 1 {name=l71 lab=dn3}
C {lab_pin.sym} 580 110 0 1 {name=l72 lab=vss}
T {wire} 600 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 680 -360 0 0 {name=MP4 W=5 L=0.15 nf=2 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 -360 0 0 {name=l73 lab=pu_gb4}
C {lab_pin.sym} 700 -330 0 1 {name=l74 lab=dp4}
C {lab_pin.sym} 700 -390 0 1 {name=l75 lab=vddq}
C {lab_pin.sym} 700 -360 0 1 {name=l76 lab=vddq}
C {sky130_fd_pr/res_high_po.sym} 700 -220 0 0 {name=RP4 W=0.35 L=1.0 model=res_high_po spiceprefix=X mult=16}
C {lab_pin.sym} 700 -250 0 1 {name=l77 lab=dp4}
C {lab_pin.sym} 700 -190 0 1 {name=l78 lab=out}
C {lab_pin.sym} 680 -220 0 0 {name=l79 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 700 0 0 0 {name=RN4 W=0.35 L=1.2 model=res_high_po spiceprefix=X mult=16}
C {lab_pin.sym} 700 -30 0 1 {name=l80 lab=out}
C {lab_pin.sym} 700 30 0 1 {name=l81 lab=dn4}
C {lab_pin.sym} 680 0 0 0 {name=l82 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 680 140 0 0 {name=MN4 W=1.5 L=0.15 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 140 0 0 {name=l83 lab=pd_g4}
C {lab_pin.sym} 700 110 0 1 {name=l84 lab=dn4}
C {lab_pin.sym} 700 170 0 1 {name=l85 lab=vss}
C {lab_pin.sym} 700 140 0 1 {name=l86 lab=vss}
C {devices/capa.sym} 800 -300 0 0 {name=CP4 m=1 value=9.6f}
C {lab_pin.sym} 800 -330 0 1 {name=l87 lab=dp4}
C {lab_pin.sym} 800 -270 0 1 {name=l88 lab=vss}
T {wire} 820 -310 0 0 0.2 0.2 {}
C {devices/capa.sym} 800 80 0 0 {name=CN4 m=1 value=6.4f}
C {lab_pin.sym} 800 50 0 1 {name=l89 lab=dn4}
C {lab_pin.sym} 800 110 0 1 {name=l90 lab=vss}
T {wire} 820 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -360 0 0 {name=MP5 W=5 L=0.15 nf=2 mult=32 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 -360 0 0 {name=l91 lab=pu_gb5}
C {lab_pin.sym} 920 -330 0 1 {name=l92 lab=dp5}
C {lab_pin.sym} 920 -390 0 1 {name=l93 lab=vddq}
C {lab_pin.sym} 920 -360 0 1 {name=l94 lab=vddq}
C {sky130_fd_pr/res_high_po.sym} 920 -220 0 0 {name=RP5 W=0.35 L=1.0 model=res_high_po spiceprefix=X mult=32}
C {lab_pin.sym} 920 -250 0 1 {name=l95 lab=dp5}
C {lab_pin.sym} 920 -190 0 1 {name=l96 lab=out}
C {lab_pin.sym} 900 -220 0 0 {name=l97 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 920 0 0 0 {name=RN5 W=0.35 L=1.2 model=res_high_po spiceprefix=X mult=32}
C {lab_pin.sym} 920 -30 0 1 {name=l98 lab=out}
C {lab_pin.sym} 920 30 0 1 {name=l99 lab=dn5}
C {lab_pin.sym} 900 0 0 0 {name=l100 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 140 0 0 {name=MN5 W=1.5 L=0.15 nf=1 mult=32 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 140 0 0 {name=l101 lab=pd_g5}
C {lab_pin.sym} 920 110 0 1 {name=l102 lab=dn5}
C {lab_pin.sym} 920 170 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 920 140 0 1 {name=l104 lab=vss}
C {devices/capa.sym} 1020 -300 0 0 {name=CP5 m=1 value=19.2f}
C {lab_pin.sym} 1020 -330 0 1 {name=l105 lab=dp5}
C {lab_pin.sym} 1020 -270 0 1 {name=l106 lab=vss}
T {wire} 1040 -310 0 0 0.2 0.2 {}
C {devices/capa.sym} 1020 80 0 0 {name=CN5 m=1 value=12.8f}
C {lab_pin.sym} 1020 50 0 1 {name=l107 lab=dn5}
C {lab_pin.sym} 1020 110 0 1 {name=l108 lab=vss}
T {wire} 1040 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1120 -360 0 0 {name=MP6 W=5 L=0.15 nf=2 mult=64 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 -360 0 0 {name=l109 lab=pu_gb6}
C {lab_pin.sym} 1140 -330 0 1 {name=l110 lab=dp6}
C {lab_pin.sym} 1140 -390 0 1 {name=l111 lab=vddq}
C {lab_pin.sym} 1140 -360 0 1 {name=l112 lab=vddq}
C {sky130_fd_pr/res_high_po.sym} 1140 -220 0 0 {name=RP6 W=0.35 L=1.0 model=res_high_po spiceprefix=X mult=64}
C {lab_pin.sym} 1140 -250 0 1 {name=l113 lab=dp6}
C {lab_pin.sym} 1140 -190 0 1 {name=l114 lab=out}
C {lab_pin.sym} 1120 -220 0 0 {name=l115 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1140 0 0 0 {name=RN6 W=0.35 L=1.2 model=res_high_po spiceprefix=X mult=64}
C {lab_pin.sym} 1140 -30 0 1 {name=l116 lab=out}
C {lab_pin.sym} 1140 30 0 1 {name=l117 lab=dn6}
C {lab_pin.sym} 1120 0 0 0 {name=l118 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1120 140 0 0 {name=MN6 W=1.5 L=0.15 nf=1 mult=64 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 140 0 0 {name=l119 lab=pd_g6}
C {lab_pin.sym} 1140 110 0 1 {name=l120 lab=dn6}
C {lab_pin.sym} 1140 170 0 1 {name=l121 lab=vss}
C {lab_pin.sym} 1140 140 0 1 {name=l122 lab=vss}
C {devices/capa.sym} 1240 -300 0 0 {name=CP6 m=1 value=38.4f}
C {lab_pin.sym} 1240 -330 0 1 {name=l123 lab=dp6}
C {lab_pin.sym} 1240 -270 0 1 {name=l124 lab=vss}
T {wire} 1260 -310 0 0 0.2 0.2 {}
C {devices/capa.sym} 1240 80 0 0 {name=CN6 m=1 value=25.6f}
C {lab_pin.sym} 1240 50 0 1 {name=l125 lab=dn6}
C {lab_pin.sym} 1240 110 0 1 {name=l126 lab=vss}
T {wire} 1260 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1340 -360 0 0 {name=MP7 W=5 L=0.15 nf=2 mult=128 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 -360 0 0 {name=l127 lab=pu_gb7}
C {lab_pin.sym} 1360 -330 0 1 {name=l128 lab=dp7}
C {lab_pin.sym} 1360 -390 0 1 {name=l129 lab=vddq}
C {lab_pin.sym} 1360 -360 0 1 {name=l130 lab=vddq}
C {sky130_fd_pr/res_high_po.sym} 1360 -220 0 0 {name=RP7 W=0.35 L=1.0 model=res_high_po spiceprefix=X mult=128}
C {lab_pin.sym} 1360 -250 0 1 {name=l131 lab=dp7}
C {lab_pin.sym} 1360 -190 0 1 {name=l132 lab=out}
C {lab_pin.sym} 1340 -220 0 0 {name=l133 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1360 0 0 0 {name=RN7 W=0.35 L=1.2 model=res_high_po spiceprefix=X mult=128}
C {lab_pin.sym} 1360 -30 0 1 {name=l134 lab=out}
C {lab_pin.sym} 1360 30 0 1 {name=l135 lab=dn7}
C {lab_pin.sym} 1340 0 0 0 {name=l136 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1340 140 0 0 {name=MN7 W=1.5 L=0.15 nf=1 mult=128 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 140 0 0 {name=l137 lab=pd_g7}
C {lab_pin.sym} 1360 110 0 1 {name=l138 lab=dn7}
C {lab_pin.sym} 1360 170 0 1 {name=l139 lab=vss}
C {lab_pin.sym} 1360 140 0 1 {name=l140 lab=vss}
C {devices/capa.sym} 1460 -300 0 0 {name=CP7 m=1 value=76.8f}
C {lab_pin.sym} 1460 -330 0 1 {name=l141 lab=dp7}
C {lab_pin.sym} 1460 -270 0 1 {name=l142 lab=vss}
T {wire} 1480 -310 0 0 0.2 0.2 {}
C {devices/capa.sym} 1460 80 0 0 {name=CN7 m=1 value=51.2f}
C {lab_pin.sym} 1460 50 0 1 {name=l143 lab=dn7}
C {lab_pin.sym} 1460 110 0 1 {name=l144 lab=vss}
T {wire} 1480 70 0 0 0.2 0.2 {}
T {drain straps, 0.6 f (pu) and 0.4 f (pd) a half-slice} -200 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_m4.sym} 1700 -110 0 0 {name=RW W=6 L=30 model=res_generic_m4 mult=1}
C {lab_pin.sym} 1700 -140 0 1 {name=l145 lab=out}
C {lab_pin.sym} 1700 -80 0 1 {name=l146 lab=pad}
T {pad wiring, about 0.23 ohm} 1720 -130 0 0 0.2 0.2 {}
C {devices/capa.sym} 1580 -110 0 0 {name=CW m=1 value=40f}
C {lab_pin.sym} 1580 -140 0 1 {name=l147 lab=out}
C {lab_pin.sym} 1580 -80 0 1 {name=l148 lab=vss}
T {wire} 1600 -120 0 0 0.2 0.2 {}
T {output bus} 1600 -150 0 0 0.2 0.2 {}
