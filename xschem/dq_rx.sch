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
T {self-biased complementary pair, common mode from rail to rail} -400 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MN1 W=8.0 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=in}
C {lab_pin.sym} 20 -30 0 1 {name=l2 lab=vb}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=ns}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {w: 5 mV offset sigma} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 0 0 0 {name=MN2 W=8.0 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 240 0 0 0 {name=l5 lab=vref}
C {lab_pin.sym} 280 -30 0 1 {name=l6 lab=o1}
C {lab_pin.sym} 280 30 0 1 {name=l7 lab=ns}
C {lab_pin.sym} 280 0 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 520 0 0 0 {name=MP1 W=16.0 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 0 0 0 {name=l9 lab=in}
C {lab_pin.sym} 540 30 0 1 {name=l10 lab=vb}
C {lab_pin.sym} 540 -30 0 1 {name=l11 lab=ps}
C {lab_pin.sym} 540 0 0 1 {name=l12 lab=vddq}
C {sky130_fd_pr/pfet_01v8.sym} 780 0 0 0 {name=MP2 W=16.0 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 760 0 0 0 {name=l13 lab=vref}
C {lab_pin.sym} 800 30 0 1 {name=l14 lab=o1}
C {lab_pin.sym} 800 -30 0 1 {name=l15 lab=ps}
C {lab_pin.sym} 800 0 0 1 {name=l16 lab=vddq}
C {sky130_fd_pr/nfet_01v8.sym} 1040 0 0 0 {name=MN3 W=8.0 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 0 0 0 {name=l17 lab=vb}
C {lab_pin.sym} 1060 -30 0 1 {name=l18 lab=ns}
C {lab_pin.sym} 1060 30 0 1 {name=l19 lab=nt}
C {lab_pin.sym} 1060 0 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1300 0 0 0 {name=MN4 W=8.0 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 0 0 0 {name=l21 lab=en}
C {lab_pin.sym} 1320 -30 0 1 {name=l22 lab=nt}
C {lab_pin.sym} 1320 30 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 1320 0 0 1 {name=l24 lab=vss}
T {enable, no current when off} 1340 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 0 0 0 {name=MP3 W=16.0 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1540 0 0 0 {name=l25 lab=vb}
C {lab_pin.sym} 1580 30 0 1 {name=l26 lab=ps}
C {lab_pin.sym} 1580 -30 0 1 {name=l27 lab=pt}
C {lab_pin.sym} 1580 0 0 1 {name=l28 lab=vddq}
C {sky130_fd_pr/pfet_01v8.sym} 1820 0 0 0 {name=MP4 W=16.0 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1800 0 0 0 {name=l29 lab=enb}
C {lab_pin.sym} 1840 30 0 1 {name=l30 lab=pt}
C {lab_pin.sym} 1840 -30 0 1 {name=l31 lab=vddq}
C {lab_pin.sym} 1840 0 0 1 {name=l32 lab=vddq}
C {sky130_fd_pr/nfet_01v8.sym} 2080 0 0 0 {name=MN5 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2060 0 0 0 {name=l33 lab=enb}
C {lab_pin.sym} 2100 -30 0 1 {name=l34 lab=o1}
C {lab_pin.sym} 2100 30 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 2100 0 0 1 {name=l36 lab=vss}
T {holds out low while disabled} 2120 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2340 0 0 0 {name=MPE W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 0 0 0 {name=l37 lab=en}
C {lab_pin.sym} 2360 30 0 1 {name=l38 lab=enb}
C {lab_pin.sym} 2360 -30 0 1 {name=l39 lab=vddq}
C {lab_pin.sym} 2360 0 0 1 {name=l40 lab=vddq}
C {sky130_fd_pr/nfet_01v8.sym} 2600 0 0 0 {name=MNE W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2580 0 0 0 {name=l41 lab=en}
C {lab_pin.sym} 2620 -30 0 1 {name=l42 lab=enb}
C {lab_pin.sym} 2620 30 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 2620 0 0 1 {name=l44 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2860 0 0 0 {name=MPO1 W=1.0 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2840 0 0 0 {name=l45 lab=o1}
C {lab_pin.sym} 2880 30 0 1 {name=l46 lab=o2}
C {lab_pin.sym} 2880 -30 0 1 {name=l47 lab=vddq}
C {lab_pin.sym} 2880 0 0 1 {name=l48 lab=vddq}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MNO1 W=1.6 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 200 0 0 {name=l49 lab=o1}
C {lab_pin.sym} 20 170 0 1 {name=l50 lab=o2}
C {lab_pin.sym} 20 230 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 20 200 0 1 {name=l52 lab=vss}
T {first inverter skewed low: equal rise and fall from a single-ended input} -400 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 200 0 0 {name=MPO2 W=4.0 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 240 200 0 0 {name=l53 lab=o2}
C {lab_pin.sym} 280 230 0 1 {name=l54 lab=out}
C {lab_pin.sym} 280 170 0 1 {name=l55 lab=vddq}
C {lab_pin.sym} 280 200 0 1 {name=l56 lab=vddq}
C {sky130_fd_pr/nfet_01v8.sym} 520 200 0 0 {name=MNO2 W=2.0 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 200 0 0 {name=l57 lab=o2}
C {lab_pin.sym} 540 170 0 1 {name=l58 lab=out}
C {lab_pin.sym} 540 230 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 540 200 0 1 {name=l60 lab=vss}
C {devices/capa.sym} 780 200 0 0 {name=CW1 m=1 value=2f}
C {lab_pin.sym} 780 170 0 0 {name=l61 lab=out}
C {lab_pin.sym} 780 230 0 0 {name=l62 lab=vss}
T {wire} 800 190 0 0 0.2 0.2 {}
