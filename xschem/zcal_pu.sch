v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=vddq}
C {iopin.sym} -600 -380 0 0 {name=p2 lab=vss}
C {iopin.sym} -600 -360 0 0 {name=p3 lab=node}
C {ipin.sym} -600 -340 0 0 {name=p4 lab=pre}
C {ipin.sym} -600 -320 0 0 {name=p5 lab=cnt6}
C {ipin.sym} -600 -300 0 0 {name=p6 lab=cnt5}
C {ipin.sym} -600 -280 0 0 {name=p7 lab=cnt4}
C {ipin.sym} -600 -260 0 0 {name=p8 lab=cnt3}
C {ipin.sym} -600 -240 0 0 {name=p9 lab=cnt2}
C {ipin.sym} -600 -220 0 0 {name=p10 lab=cnt1}
C {ipin.sym} -600 -200 0 0 {name=p11 lab=cnt0}
C {ipin.sym} -600 -180 0 0 {name=p12 lab=bias}
C {ipin.sym} -600 -160 0 0 {name=p13 lab=cas}
T {unit: exactly drv's pull-up half-slice, resistor at the slice's length (S = 1)} -400 -620 0 0 0.2 0.2 {}
T {group j: 2^j units, gate at vss while cnt is high} -400 -590 0 0 0.2 0.2 {}
T {static gate drive, minimum inverters} -400 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 140 0 0 {name=MIP_gb0 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -320 140 0 0 {name=l1 lab=cnt0}
C {lab_pin.sym} -280 170 0 1 {name=l2 lab=gb0}
C {lab_pin.sym} -280 110 0 1 {name=l3 lab=vddq}
C {lab_pin.sym} -280 140 0 1 {name=l4 lab=vddq}
C {sky130_fd_pr/nfet_01v8.sym} -300 260 0 0 {name=MIN_gb0 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -320 260 0 0 {name=l5 lab=cnt0}
C {lab_pin.sym} -280 230 0 1 {name=l6 lab=gb0}
C {lab_pin.sym} -280 290 0 1 {name=l7 lab=vss}
C {lab_pin.sym} -280 260 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -400 -140 0 0 {name=MU0 W=5 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -420 -140 0 0 {name=l9 lab=gb0}
C {lab_pin.sym} -380 -110 0 1 {name=l10 lab=ud0}
C {lab_pin.sym} -380 -170 0 1 {name=l11 lab=vddq}
C {lab_pin.sym} -380 -140 0 1 {name=l12 lab=vddq}
C {sky130_fd_pr/res_high_po.sym} -380 0 0 0 {name=RU0 W=0.35 L=1.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -380 -30 0 1 {name=l13 lab=ud0}
C {lab_pin.sym} -380 30 0 1 {name=l14 lab=node}
C {lab_pin.sym} -400 0 0 0 {name=l15 lab=vss}
C {devices/capa.sym} -280 -80 0 0 {name=CU0 m=1 value=0.6f}
C {lab_pin.sym} -280 -110 0 1 {name=l16 lab=ud0}
C {lab_pin.sym} -280 -50 0 1 {name=l17 lab=vss}
T {wire} -260 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -40 140 0 0 {name=MIP_gb1 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -60 140 0 0 {name=l18 lab=cnt1}
C {lab_pin.sym} -20 170 0 1 {name=l19 lab=gb1}
C {lab_pin.sym} -20 110 0 1 {name=l20 lab=vddq}
C {lab_pin.sym} -20 140 0 1 {name=l21 lab=vddq}
C {sky130_fd_pr/nfet_01v8.sym} -40 260 0 0 {name=MIN_gb1 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -60 260 0 0 {name=l22 lab=cnt1}
C {lab_pin.sym} -20 230 0 1 {name=l23 lab=gb1}
C {lab_pin.sym} -20 290 0 1 {name=l24 lab=vss}
C {lab_pin.sym} -20 260 0 1 {name=l25 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -140 -140 0 0 {name=MU1 W=5 L=0.15 nf=2 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -160 -140 0 0 {name=l26 lab=gb1}
C {lab_pin.sym} -120 -110 0 1 {name=l27 lab=ud1}
C {lab_pin.sym} -120 -170 0 1 {name=l28 lab=vddq}
C {lab_pin.sym} -120 -140 0 1 {name=l29 lab=vddq}
C {sky130_fd_pr/res_high_po.sym} -120 0 0 0 {name=RU1 W=0.35 L=1.0 model=res_high_po spiceprefix=X mult=2}
C {lab_pin.sym} -120 -30 0 1 {name=l30 lab=ud1}
C {lab_pin.sym} -120 30 0 1 {name=l31 lab=node}
C {lab_pin.sym} -140 0 0 0 {name=l32 lab=vss}
C {devices/capa.sym} -20 -80 0 0 {name=CU1 m=1 value=1.2f}
C {lab_pin.sym} -20 -110 0 1 {name=l33 lab=ud1}
C {lab_pin.sym} -20 -50 0 1 {name=l34 lab=vss}
T {wire} 0 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 220 140 0 0 {name=MIP_gb2 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 200 140 0 0 {name=l35 lab=cnt2}
C {lab_pin.sym} 240 170 0 1 {name=l36 lab=gb2}
C {lab_pin.sym} 240 110 0 1 {name=l37 lab=vddq}
C {lab_pin.sym} 240 140 0 1 {name=l38 lab=vddq}
C {sky130_fd_pr/nfet_01v8.sym} 220 260 0 0 {name=MIN_gb2 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 200 260 0 0 {name=l39 lab=cnt2}
C {lab_pin.sym} 240 230 0 1 {name=l40 lab=gb2}
C {lab_pin.sym} 240 290 0 1 {name=l41 lab=vss}
C {lab_pin.sym} 240 260 0 1 {name=l42 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 120 -140 0 0 {name=MU2 W=5 L=0.15 nf=2 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 100 -140 0 0 {name=l43 lab=gb2}
C {lab_pin.sym} 140 -110 0 1 {name=l44 lab=ud2}
C {lab_pin.sym} 140 -170 0 1 {name=l45 lab=vddq}
C {lab_pin.sym} 140 -140 0 1 {name=l46 lab=vddq}
C {sky130_fd_pr/res_high_po.sym} 140 0 0 0 {name=RU2 W=0.35 L=1.0 model=res_high_po spiceprefix=X mult=4}
C {lab_pin.sym} 140 -30 0 1 {name=l47 lab=ud2}
C {lab_pin.sym} 140 30 0 1 {name=l48 lab=node}
C {lab_pin.sym} 120 0 0 0 {name=l49 lab=vss}
C {devices/capa.sym} 240 -80 0 0 {name=CU2 m=1 value=2.4f}
C {lab_pin.sym} 240 -110 0 1 {name=l50 lab=ud2}
C {lab_pin.sym} 240 -50 0 1 {name=l51 lab=vss}
T {wire} 260 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 480 140 0 0 {name=MIP_gb3 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 140 0 0 {name=l52 lab=cnt3}
C {lab_pin.sym} 500 170 0 1 {name=l53 lab=gb3}
C {lab_pin.sym} 500 110 0 1 {name=l54 lab=vddq}
C {lab_pin.sym} 500 140 0 1 {name=l55 lab=vddq}
C {sky130_fd_pr/nfet_01v8.sym} 480 260 0 0 {name=MIN_gb3 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 260 0 0 {name=l56 lab=cnt3}
C {lab_pin.sym} 500 230 0 1 {name=l57 lab=gb3}
C {lab_pin.sym} 500 290 0 1 {name=l58 lab=vss}
C {lab_pin.sym} 500 260 0 1 {name=l59 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 380 -140 0 0 {name=MU3 W=5 L=0.15 nf=2 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 360 -140 0 0 {name=l60 lab=gb3}
C {lab_pin.sym} 400 -110 0 1 {name=l61 lab=ud3}
C {lab_pin.sym} 400 -170 0 1 {name=l62 lab=vddq}
C {lab_pin.sym} 400 -140 0 1 {name=l63 lab=vddq}
C {sky130_fd_pr/res_high_po.sym} 400 0 0 0 {name=RU3 W=0.35 L=1.0 model=res_high_po spiceprefix=X mult=8}
C {lab_pin.sym} 400 -30 0 1 {name=l64 lab=ud3}
C {lab_pin.sym} 400 30 0 1 {name=l65 lab=node}
C {lab_pin.sym} 380 0 0 0 {name=l66 lab=vss}
C {devices/capa.sym} 500 -80 0 0 {name=CU3 m=1 value=4.8f}
C {lab_pin.sym} 500 -110 0 1 {name=l67 lab=ud3}
C {lab_pin.sym} 500 -50 0 1 {name=l68 lab=vss}
T {wire} 520 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 740 140 0 0 {name=MIP_gb4 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 140 0 0 {name=l69 lab=cnt4}
C {lab_pin.sym} 760 170 0 1 {name=l70 lab=gb4}
C {lab_pin.sym} 760 110 0 1 {name=l71 lab=vddq}
C {lab_pin.sym} 760 140 0 1 {name=l72 lab=vddq}
C {sky130_fd_pr/nfet_01v8.sym} 740 260 0 0 {name=MIN_gb4 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 260 0 0 {name=l73 lab=cnt4}
C {lab_pin.sym} 760 230 0 1 {name=l74 lab=gb4}
C {lab_pin.sym} 760 290 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 760 260 0 1 {name=l76 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 640 -140 0 0 {name=MU4 W=5 L=0.15 nf=2 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -140 0 0 {name=l77 lab=gb4}
C {lab_pin.sym} 660 -110 0 1 {name=l78 lab=ud4}
C {lab_pin.sym} 660 -170 0 1 {name=l79 lab=vddq}
C {lab_pin.sym} 660 -140 0 1 {name=l80 lab=vddq}
C {sky130_fd_pr/res_high_po.sym} 660 0 0 0 {name=RU4 W=0.35 L=1.0 model=res_high_po spiceprefix=X mult=16}
C {lab_pin.sym} 660 -30 0 1 {name=l81 lab=ud4}
C {lab_pin.sym} 660 30 0 1 {name=l82 lab=node}
C {lab_pin.sym} 640 0 0 0 {name=l83 lab=vss}
C {devices/capa.sym} 760 -80 0 0 {name=CU4 m=1 value=9.6f}
C {lab_pin.sym} 760 -110 0 1 {name=l84 lab=ud4}
C {lab_pin.sym} 760 -50 0 1 {name=l85 lab=vss}
T {wire} 780 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 140 0 0 {name=MIP_gb5 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 140 0 0 {name=l86 lab=cnt5}
C {lab_pin.sym} 1020 170 0 1 {name=l87 lab=gb5}
C {lab_pin.sym} 1020 110 0 1 {name=l88 lab=vddq}
C {lab_pin.sym} 1020 140 0 1 {name=l89 lab=vddq}
C {sky130_fd_pr/nfet_01v8.sym} 1000 260 0 0 {name=MIN_gb5 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 260 0 0 {name=l90 lab=cnt5}
C {lab_pin.sym} 1020 230 0 1 {name=l91 lab=gb5}
C {lab_pin.sym} 1020 290 0 1 {name=l92 lab=vss}
C {lab_pin.sym} 1020 260 0 1 {name=l93 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 -140 0 0 {name=MU5 W=5 L=0.15 nf=2 mult=32 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 -140 0 0 {name=l94 lab=gb5}
C {lab_pin.sym} 920 -110 0 1 {name=l95 lab=ud5}
C {lab_pin.sym} 920 -170 0 1 {name=l96 lab=vddq}
C {lab_pin.sym} 920 -140 0 1 {name=l97 lab=vddq}
C {sky130_fd_pr/res_high_po.sym} 920 0 0 0 {name=RU5 W=0.35 L=1.0 model=res_high_po spiceprefix=X mult=32}
C {lab_pin.sym} 920 -30 0 1 {name=l98 lab=ud5}
C {lab_pin.sym} 920 30 0 1 {name=l99 lab=node}
C {lab_pin.sym} 900 0 0 0 {name=l100 lab=vss}
C {devices/capa.sym} 1020 -80 0 0 {name=CU5 m=1 value=19.2f}
C {lab_pin.sym} 1020 -110 0 1 {name=l101 lab=ud5}
C {lab_pin.sym} 1020 -50 0 1 {name=l102 lab=vss}
T {wire} 1040 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 140 0 0 {name=MIP_gb6 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1240 140 0 0 {name=l103 lab=cnt6}
C {lab_pin.sym} 1280 170 0 1 {name=l104 lab=gb6}
C {lab_pin.sym} 1280 110 0 1 {name=l105 lab=vddq}
C {lab_pin.sym} 1280 140 0 1 {name=l106 lab=vddq}
C {sky130_fd_pr/nfet_01v8.sym} 1260 260 0 0 {name=MIN_gb6 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1240 260 0 0 {name=l107 lab=cnt6}
C {lab_pin.sym} 1280 230 0 1 {name=l108 lab=gb6}
C {lab_pin.sym} 1280 290 0 1 {name=l109 lab=vss}
C {lab_pin.sym} 1280 260 0 1 {name=l110 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1160 -140 0 0 {name=MU6 W=5 L=0.15 nf=2 mult=64 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 -140 0 0 {name=l111 lab=gb6}
C {lab_pin.sym} 1180 -110 0 1 {name=l112 lab=ud6}
C {lab_pin.sym} 1180 -170 0 1 {name=l113 lab=vddq}
C {lab_pin.sym} 1180 -140 0 1 {name=l114 lab=vddq}
C {sky130_fd_pr/res_high_po.sym} 1180 0 0 0 {name=RU6 W=0.35 L=1.0 model=res_high_po spiceprefix=X mult=64}
C {lab_pin.sym} 1180 -30 0 1 {name=l115 lab=ud6}
C {lab_pin.sym} 1180 30 0 1 {name=l116 lab=node}
C {lab_pin.sym} 1160 0 0 0 {name=l117 lab=vss}
C {devices/capa.sym} 1280 -80 0 0 {name=CU6 m=1 value=38.4f}
C {lab_pin.sym} 1280 -110 0 1 {name=l118 lab=ud6}
C {lab_pin.sym} 1280 -50 0 1 {name=l119 lab=vss}
T {wire} 1300 -90 0 0 0.2 0.2 {}
T {mirror, k = 400: zq_ref's n unit and cascode} 1600 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 250 0 0 {name=MM W=16 L=2 nf=1 mult=400 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 250 0 0 {name=l120 lab=bias}
C {lab_pin.sym} 1620 220 0 1 {name=l121 lab=mc}
C {lab_pin.sym} 1620 280 0 1 {name=l122 lab=vss}
C {lab_pin.sym} 1620 250 0 1 {name=l123 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 130 0 0 {name=MC W=16 L=0.5 nf=1 mult=400 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 130 0 0 {name=l124 lab=cas}
C {lab_pin.sym} 1620 100 0 1 {name=l125 lab=node}
C {lab_pin.sym} 1620 160 0 1 {name=l126 lab=mc}
C {lab_pin.sym} 1620 130 0 1 {name=l127 lab=vss}
C {devices/capa.sym} 1800 0 0 0 {name=CNODE m=1 value=100f}
C {lab_pin.sym} 1800 -30 0 1 {name=l128 lab=node}
C {lab_pin.sym} 1800 30 0 1 {name=l129 lab=vss}
T {wire} 1820 -10 0 0 0.2 0.2 {}
T {precharge, divider on only while pre is high} 2100 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -360 0 0 {name=MIP_preb W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2080 -360 0 0 {name=l130 lab=pre}
C {lab_pin.sym} 2120 -330 0 1 {name=l131 lab=preb}
C {lab_pin.sym} 2120 -390 0 1 {name=l132 lab=vddq}
C {lab_pin.sym} 2120 -360 0 1 {name=l133 lab=vddq}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -240 0 0 {name=MIN_preb W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2080 -240 0 0 {name=l134 lab=pre}
C {lab_pin.sym} 2120 -270 0 1 {name=l135 lab=preb}
C {lab_pin.sym} 2120 -210 0 1 {name=l136 lab=vss}
C {lab_pin.sym} 2120 -240 0 1 {name=l137 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2300 -330 0 0 {name=MPT W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2280 -330 0 0 {name=l138 lab=preb}
C {lab_pin.sym} 2320 -300 0 1 {name=l139 lab=dt}
C {lab_pin.sym} 2320 -360 0 1 {name=l140 lab=vddq}
C {lab_pin.sym} 2320 -330 0 1 {name=l141 lab=vddq}
C {sky130_fd_pr/res_high_po.sym} 2320 -220 0 0 {name=RPT W=0.69 L=3.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2320 -250 0 1 {name=l142 lab=dt}
C {lab_pin.sym} 2320 -190 0 1 {name=l143 lab=mid}
C {lab_pin.sym} 2300 -220 0 0 {name=l144 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2320 -60 0 0 {name=RPB W=0.69 L=3.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2320 -90 0 1 {name=l145 lab=mid}
C {lab_pin.sym} 2320 -30 0 1 {name=l146 lab=db}
C {lab_pin.sym} 2300 -60 0 0 {name=l147 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2300 50 0 0 {name=MPB W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2280 50 0 0 {name=l148 lab=pre}
C {lab_pin.sym} 2320 20 0 1 {name=l149 lab=db}
C {lab_pin.sym} 2320 80 0 1 {name=l150 lab=vss}
C {lab_pin.sym} 2320 50 0 1 {name=l151 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2500 -200 0 0 {name=MTN W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2480 -200 0 0 {name=l152 lab=pre}
C {lab_pin.sym} 2520 -230 0 1 {name=l153 lab=node}
C {lab_pin.sym} 2520 -170 0 1 {name=l154 lab=mid}
C {lab_pin.sym} 2520 -200 0 1 {name=l155 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2500 -60 0 0 {name=MTP W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2480 -60 0 0 {name=l156 lab=preb}
C {lab_pin.sym} 2520 -30 0 1 {name=l157 lab=mid}
C {lab_pin.sym} 2520 -90 0 1 {name=l158 lab=node}
C {lab_pin.sym} 2520 -60 0 1 {name=l159 lab=vddq}
