v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -400 0 0 {name=p1 lab=vddq}
C {iopin.sym} -300 -380 0 0 {name=p2 lab=vss}
C {iopin.sym} -300 -360 0 0 {name=p3 lab=pad}
C {iopin.sym} -300 -340 0 0 {name=p4 lab=core}
C {devices/capa.sym} 400 0 0 0 {name=Cpad m=1 value=129f}
C {lab_pin.sym} 400 -30 0 1 {name=l1 lab=pad}
C {lab_pin.sym} 400 30 0 1 {name=l2 lab=vss}
T {wire} 420 -10 0 0 0.2 0.2 {}
T {pad metal and its route, sized so pad and esd are 250 ff} 1000 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 660 0 0 0 {name=D1 model=diode_pw2nd_05v5 area=90 perim=190 spiceprefix=X}
C {lab_pin.sym} 660 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 660 -30 0 1 {name=l4 lab=pad}
T {primary to vss, three 1 um stripes} 690 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 920 0 0 0 {name=M2 W=60 L=0.5 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 30 0 1 {name=l5 lab=pad}
C {lab_pin.sym} 940 -30 0 1 {name=l6 lab=vddq}
C {lab_pin.sym} 940 0 0 1 {name=l15 lab=vddq}
C {lab_pin.sym} 900 0 0 0 {name=l16 lab=vddq}
T {primary to vddq, gate tied off, its drain junction clamps} 970 40 0 0 0.2 0.2 {}
T {the kit's p+/nwell diode model needs tens of newton steps a time point in transient, so the clamp is a pmos} 970 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_po.sym} 1180 0 0 0 {name=R1 W=2 L=8.1 model=res_generic_po spiceprefix=X mult=1}
C {lab_pin.sym} 1180 -30 0 1 {name=l7 lab=pad}
C {lab_pin.sym} 1180 30 0 1 {name=l8 lab=core}
T {200 ohm, 2 um wide for the esd current} 1210 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 1440 0 0 0 {name=D3 model=diode_pw2nd_05v5 area=4 perim=8 spiceprefix=X}
C {lab_pin.sym} 1440 30 0 1 {name=l9 lab=vss}
C {lab_pin.sym} 1440 -30 0 1 {name=l10 lab=core}
T {secondary clamps for the receivers} 1470 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 0 0 0 {name=M4 W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 30 0 1 {name=l11 lab=core}
C {lab_pin.sym} 1720 -30 0 1 {name=l12 lab=vddq}
C {lab_pin.sym} 1720 0 0 1 {name=l17 lab=vddq}
C {lab_pin.sym} 1680 0 0 0 {name=l18 lab=vddq}
C {devices/capa.sym} 1960 0 0 0 {name=Ccore m=1 value=5f}
C {lab_pin.sym} 1960 -30 0 1 {name=l13 lab=core}
C {lab_pin.sym} 1960 30 0 1 {name=l14 lab=vss}
T {wire} 1980 -10 0 0 0.2 0.2 {}
