v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=in}
C {ipin.sym} -400 -340 0 0 {name=p4 lab=gate}
C {opin.sym} -400 -320 0 0 {name=p5 lab=st}
C {opin.sym} -400 -300 0 0 {name=p6 lab=stb}
T {true and complement of in} -60 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=M1 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 200 0 0 {name=l1 lab=in}
C {lab_pin.sym} 20 170 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 20 230 0 1 {name=l3 lab=inb}
C {lab_pin.sym} 20 200 0 1 {name=l4 lab=vdd}
T {w: matched to the pass gate} -60 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 220 200 0 0 {name=M2 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 200 200 0 0 {name=l5 lab=in}
C {lab_pin.sym} 240 170 0 1 {name=l6 lab=inb}
C {lab_pin.sym} 240 230 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 240 200 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 440 200 0 0 {name=M3 W=0.6 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 200 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 460 170 0 1 {name=l10 lab=ind}
C {lab_pin.sym} 460 230 0 1 {name=l11 lab=in}
C {lab_pin.sym} 460 200 0 1 {name=l12 lab=vss}
T {w: pass gate, one inverter of delay} 380 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 660 200 0 0 {name=M4 W=1.2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 200 0 0 {name=l13 lab=vss}
C {lab_pin.sym} 680 170 0 1 {name=l14 lab=in}
C {lab_pin.sym} 680 230 0 1 {name=l15 lab=ind}
C {lab_pin.sym} 680 200 0 1 {name=l16 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 880 200 0 0 {name=M5 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 200 0 0 {name=l17 lab=gate}
C {lab_pin.sym} 900 170 0 1 {name=l18 lab=vdd}
C {lab_pin.sym} 900 230 0 1 {name=l19 lab=gateb}
C {lab_pin.sym} 900 200 0 1 {name=l20 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1100 200 0 0 {name=M6 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1080 200 0 0 {name=l21 lab=gate}
C {lab_pin.sym} 1120 170 0 1 {name=l22 lab=gateb}
C {lab_pin.sym} 1120 230 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 1120 200 0 1 {name=l24 lab=vss}
T {falling strobe enabled from the first rising edge} -60 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=M7 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 400 0 0 {name=l25 lab=gate}
C {lab_pin.sym} 20 370 0 1 {name=l26 lab=vdd}
C {lab_pin.sym} 20 430 0 1 {name=l27 lab=enb}
C {lab_pin.sym} 20 400 0 1 {name=l28 lab=vdd}
T {oai: enb low once st rose with the gate open} -60 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 220 400 0 0 {name=M8 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 200 400 0 0 {name=l29 lab=st}
C {lab_pin.sym} 240 370 0 1 {name=l30 lab=vdd}
C {lab_pin.sym} 240 430 0 1 {name=l31 lab=eu}
C {lab_pin.sym} 240 400 0 1 {name=l32 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 440 400 0 0 {name=M9 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 400 0 0 {name=l33 lab=en}
C {lab_pin.sym} 460 370 0 1 {name=l34 lab=eu}
C {lab_pin.sym} 460 430 0 1 {name=l35 lab=enb}
C {lab_pin.sym} 460 400 0 1 {name=l36 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 660 400 0 0 {name=M10 W=0.6 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 400 0 0 {name=l37 lab=gate}
C {lab_pin.sym} 680 370 0 1 {name=l38 lab=enb}
C {lab_pin.sym} 680 430 0 1 {name=l39 lab=ed}
C {lab_pin.sym} 680 400 0 1 {name=l40 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 880 400 0 0 {name=M11 W=0.6 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 400 0 0 {name=l41 lab=st}
C {lab_pin.sym} 900 370 0 1 {name=l42 lab=ed}
C {lab_pin.sym} 900 430 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 900 400 0 1 {name=l44 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1100 400 0 0 {name=M12 W=0.6 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1080 400 0 0 {name=l45 lab=en}
C {lab_pin.sym} 1120 370 0 1 {name=l46 lab=ed}
C {lab_pin.sym} 1120 430 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 1120 400 0 1 {name=l48 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1320 400 0 0 {name=M13 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 400 0 0 {name=l49 lab=enb}
C {lab_pin.sym} 1340 370 0 1 {name=l50 lab=vdd}
C {lab_pin.sym} 1340 430 0 1 {name=l51 lab=en}
C {lab_pin.sym} 1340 400 0 1 {name=l52 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1540 400 0 0 {name=M14 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 400 0 0 {name=l53 lab=enb}
C {lab_pin.sym} 1560 370 0 1 {name=l54 lab=en}
C {lab_pin.sym} 1560 430 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 1560 400 0 1 {name=l56 lab=vss}
T {gated strobes} -60 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=M15 W=3 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 600 0 0 {name=l57 lab=gateb}
C {lab_pin.sym} 20 570 0 1 {name=l58 lab=vdd}
C {lab_pin.sym} 20 630 0 1 {name=l59 lab=px1}
C {lab_pin.sym} 20 600 0 1 {name=l60 lab=vdd}
T {same gate on both sides} -60 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 220 600 0 0 {name=M16 W=3 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 200 600 0 0 {name=l61 lab=inb}
C {lab_pin.sym} 240 570 0 1 {name=l62 lab=px1}
C {lab_pin.sym} 240 630 0 1 {name=l63 lab=st0}
C {lab_pin.sym} 240 600 0 1 {name=l64 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 440 600 0 0 {name=M17 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 600 0 0 {name=l65 lab=gateb}
C {lab_pin.sym} 460 570 0 1 {name=l66 lab=st0}
C {lab_pin.sym} 460 630 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 460 600 0 1 {name=l68 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 660 600 0 0 {name=M18 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 600 0 0 {name=l69 lab=inb}
C {lab_pin.sym} 680 570 0 1 {name=l70 lab=st0}
C {lab_pin.sym} 680 630 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 680 600 0 1 {name=l72 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 880 600 0 0 {name=M19 W=3 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 600 0 0 {name=l73 lab=enb}
C {lab_pin.sym} 900 570 0 1 {name=l74 lab=vdd}
C {lab_pin.sym} 900 630 0 1 {name=l75 lab=px2}
C {lab_pin.sym} 900 600 0 1 {name=l76 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1100 600 0 0 {name=M20 W=3 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1080 600 0 0 {name=l77 lab=ind}
C {lab_pin.sym} 1120 570 0 1 {name=l78 lab=px2}
C {lab_pin.sym} 1120 630 0 1 {name=l79 lab=stb0}
C {lab_pin.sym} 1120 600 0 1 {name=l80 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1320 600 0 0 {name=M21 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 600 0 0 {name=l81 lab=enb}
C {lab_pin.sym} 1340 570 0 1 {name=l82 lab=stb0}
C {lab_pin.sym} 1340 630 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 1340 600 0 1 {name=l84 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1540 600 0 0 {name=M22 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 600 0 0 {name=l85 lab=ind}
C {lab_pin.sym} 1560 570 0 1 {name=l86 lab=stb0}
C {lab_pin.sym} 1560 630 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 1560 600 0 1 {name=l88 lab=vss}
T {output buffers} -60 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=M23 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 800 0 0 {name=l89 lab=st0}
C {lab_pin.sym} 20 770 0 1 {name=l90 lab=vdd}
C {lab_pin.sym} 20 830 0 1 {name=l91 lab=st1}
C {lab_pin.sym} 20 800 0 1 {name=l92 lab=vdd}
T {fanout of about 4 a stage} -60 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 220 800 0 0 {name=M24 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 200 800 0 0 {name=l93 lab=st0}
C {lab_pin.sym} 240 770 0 1 {name=l94 lab=st1}
C {lab_pin.sym} 240 830 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 240 800 0 1 {name=l96 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 440 800 0 0 {name=M25 W=6 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 800 0 0 {name=l97 lab=st1}
C {lab_pin.sym} 460 770 0 1 {name=l98 lab=vdd}
C {lab_pin.sym} 460 830 0 1 {name=l99 lab=st}
C {lab_pin.sym} 460 800 0 1 {name=l100 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 660 800 0 0 {name=M26 W=3 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 800 0 0 {name=l101 lab=st1}
C {lab_pin.sym} 680 770 0 1 {name=l102 lab=st}
C {lab_pin.sym} 680 830 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 680 800 0 1 {name=l104 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 880 800 0 0 {name=M27 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 800 0 0 {name=l105 lab=stb0}
C {lab_pin.sym} 900 770 0 1 {name=l106 lab=vdd}
C {lab_pin.sym} 900 830 0 1 {name=l107 lab=stb1}
C {lab_pin.sym} 900 800 0 1 {name=l108 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1100 800 0 0 {name=M28 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1080 800 0 0 {name=l109 lab=stb0}
C {lab_pin.sym} 1120 770 0 1 {name=l110 lab=stb1}
C {lab_pin.sym} 1120 830 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 1120 800 0 1 {name=l112 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1320 800 0 0 {name=M29 W=6 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 800 0 0 {name=l113 lab=stb1}
C {lab_pin.sym} 1340 770 0 1 {name=l114 lab=vdd}
C {lab_pin.sym} 1340 830 0 1 {name=l115 lab=stb}
C {lab_pin.sym} 1340 800 0 1 {name=l116 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1540 800 0 0 {name=M30 W=3 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 800 0 0 {name=l117 lab=stb1}
C {lab_pin.sym} 1560 770 0 1 {name=l118 lab=stb}
C {lab_pin.sym} 1560 830 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 1560 800 0 1 {name=l120 lab=vss}
C {devices/capa.sym} 0 1000 0 0 {name=C1 m=1 value=2f}
C {lab_pin.sym} 0 970 0 0 {name=l121 lab=st}
C {lab_pin.sym} 0 1030 0 0 {name=l122 lab=vss}
T {wire} 20 990 0 0 0.2 0.2 {}
C {devices/capa.sym} 220 1000 0 0 {name=C2 m=1 value=2f}
C {lab_pin.sym} 220 970 0 0 {name=l123 lab=stb}
C {lab_pin.sym} 220 1030 0 0 {name=l124 lab=vss}
T {wire} 240 990 0 0 0.2 0.2 {}
