v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=in}
C {ipin.sym} -400 -340 0 0 {name=p4 lab=vref}
C {ipin.sym} -400 -320 0 0 {name=p5 lab=clk}
C {opin.sym} -400 -300 0 0 {name=p6 lab=q}
C {opin.sym} -400 -280 0 0 {name=p7 lab=qb}
T {strongarm latch, evaluates on clk high} -60 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M1 W=16 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 200 0 0 {name=l1 lab=clk}
C {lab_pin.sym} 20 170 0 1 {name=l2 lab=tail}
C {lab_pin.sym} 20 230 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 200 0 1 {name=l4 lab=vss}
T {w: integration current for ss timing} -60 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 220 200 0 0 {name=M2 W=18 L=0.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 200 200 0 0 {name=l5 lab=in}
C {lab_pin.sym} 240 170 0 1 {name=l6 lab=xa}
C {lab_pin.sym} 240 230 0 1 {name=l7 lab=tail}
C {lab_pin.sym} 240 200 0 1 {name=l8 lab=vss}
T {lvt for ss timing, area for offset} 160 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 440 200 0 0 {name=M3 W=18 L=0.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 200 0 0 {name=l9 lab=vref}
C {lab_pin.sym} 460 170 0 1 {name=l10 lab=xb}
C {lab_pin.sym} 460 230 0 1 {name=l11 lab=tail}
C {lab_pin.sym} 460 200 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 660 200 0 0 {name=M4 W=5 L=0.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 640 200 0 0 {name=l13 lab=ob}
C {lab_pin.sym} 680 170 0 1 {name=l14 lab=oa}
C {lab_pin.sym} 680 230 0 1 {name=l15 lab=xa}
C {lab_pin.sym} 680 200 0 1 {name=l16 lab=vss}
T {lvt, l 0.2: regeneration at ss} 600 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 880 200 0 0 {name=M5 W=5 L=0.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 860 200 0 0 {name=l17 lab=oa}
C {lab_pin.sym} 900 170 0 1 {name=l18 lab=ob}
C {lab_pin.sym} 900 230 0 1 {name=l19 lab=xb}
C {lab_pin.sym} 900 200 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1100 200 0 0 {name=M6 W=2 L=0.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1080 200 0 0 {name=l21 lab=ob}
C {lab_pin.sym} 1120 170 0 1 {name=l22 lab=vdd}
C {lab_pin.sym} 1120 230 0 1 {name=l23 lab=oa}
C {lab_pin.sym} 1120 200 0 1 {name=l24 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1320 200 0 0 {name=M7 W=2 L=0.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 200 0 0 {name=l25 lab=oa}
C {lab_pin.sym} 1340 170 0 1 {name=l26 lab=vdd}
C {lab_pin.sym} 1340 230 0 1 {name=l27 lab=ob}
C {lab_pin.sym} 1340 200 0 1 {name=l28 lab=vdd}
T {reset to vdd while clk is low} -60 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=M8 W=2.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 400 0 0 {name=l29 lab=clk}
C {lab_pin.sym} 20 370 0 1 {name=l30 lab=vdd}
C {lab_pin.sym} 20 430 0 1 {name=l31 lab=oa}
C {lab_pin.sym} 20 400 0 1 {name=l32 lab=vdd}
T {w: full reset of the drawn oa, ob in half a period} -60 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 220 400 0 0 {name=M9 W=2.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 200 400 0 0 {name=l33 lab=clk}
C {lab_pin.sym} 240 370 0 1 {name=l34 lab=vdd}
C {lab_pin.sym} 240 430 0 1 {name=l35 lab=ob}
C {lab_pin.sym} 240 400 0 1 {name=l36 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 440 400 0 0 {name=M10 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 400 0 0 {name=l37 lab=clk}
C {lab_pin.sym} 460 370 0 1 {name=l38 lab=vdd}
C {lab_pin.sym} 460 430 0 1 {name=l39 lab=xa}
C {lab_pin.sym} 460 400 0 1 {name=l40 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 660 400 0 0 {name=M11 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 400 0 0 {name=l41 lab=clk}
C {lab_pin.sym} 680 370 0 1 {name=l42 lab=vdd}
C {lab_pin.sym} 680 430 0 1 {name=l43 lab=xb}
C {lab_pin.sym} 680 400 0 1 {name=l44 lab=vdd}
T {output latch, set and reset by oa and ob} -60 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=M12 W=1.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 600 0 0 {name=l49 lab=oa}
C {lab_pin.sym} 20 570 0 1 {name=l50 lab=vdd}
C {lab_pin.sym} 20 630 0 1 {name=l51 lab=sa}
C {lab_pin.sym} 20 600 0 1 {name=l52 lab=vdd}
T {buffered so the latch state loads oa, ob equally} -60 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 220 600 0 0 {name=M13 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 200 600 0 0 {name=l53 lab=oa}
C {lab_pin.sym} 240 570 0 1 {name=l54 lab=sa}
C {lab_pin.sym} 240 630 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 240 600 0 1 {name=l56 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 440 600 0 0 {name=M14 W=1.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 600 0 0 {name=l57 lab=ob}
C {lab_pin.sym} 460 570 0 1 {name=l58 lab=vdd}
C {lab_pin.sym} 460 630 0 1 {name=l59 lab=sb}
C {lab_pin.sym} 460 600 0 1 {name=l60 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 660 600 0 0 {name=M15 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 600 0 0 {name=l61 lab=ob}
C {lab_pin.sym} 680 570 0 1 {name=l62 lab=sb}
C {lab_pin.sym} 680 630 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 680 600 0 1 {name=l64 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 880 600 0 0 {name=M16 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 600 0 0 {name=l65 lab=oa}
C {lab_pin.sym} 900 570 0 1 {name=l66 lab=vdd}
C {lab_pin.sym} 900 630 0 1 {name=l67 lab=q}
C {lab_pin.sym} 900 600 0 1 {name=l68 lab=vdd}
T {w: drives des4 and wire} 820 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 600 0 0 {name=M17 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1080 600 0 0 {name=l69 lab=sb}
C {lab_pin.sym} 1120 570 0 1 {name=l70 lab=q}
C {lab_pin.sym} 1120 630 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 1120 600 0 1 {name=l72 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1320 600 0 0 {name=M18 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 600 0 0 {name=l73 lab=ob}
C {lab_pin.sym} 1340 570 0 1 {name=l74 lab=vdd}
C {lab_pin.sym} 1340 630 0 1 {name=l75 lab=qb}
C {lab_pin.sym} 1340 600 0 1 {name=l76 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1540 600 0 0 {name=M19 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 600 0 0 {name=l77 lab=sa}
C {lab_pin.sym} 1560 570 0 1 {name=l78 lab=qb}
C {lab_pin.sym} 1560 630 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 1560 600 0 1 {name=l80 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=M20 W=0.42 L=0.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 800 0 0 {name=l81 lab=q}
C {lab_pin.sym} 20 770 0 1 {name=l82 lab=vdd}
C {lab_pin.sym} 20 830 0 1 {name=l83 lab=qb}
C {lab_pin.sym} 20 800 0 1 {name=l84 lab=vdd}
T {l: weak keeper, overdriven} -60 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 220 800 0 0 {name=M21 W=0.42 L=0.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 200 800 0 0 {name=l85 lab=q}
C {lab_pin.sym} 240 770 0 1 {name=l86 lab=qb}
C {lab_pin.sym} 240 830 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 240 800 0 1 {name=l88 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 440 800 0 0 {name=M22 W=0.42 L=0.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 800 0 0 {name=l89 lab=qb}
C {lab_pin.sym} 460 770 0 1 {name=l90 lab=vdd}
C {lab_pin.sym} 460 830 0 1 {name=l91 lab=q}
C {lab_pin.sym} 460 800 0 1 {name=l92 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 660 800 0 0 {name=M23 W=0.42 L=0.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 800 0 0 {name=l93 lab=qb}
C {lab_pin.sym} 680 770 0 1 {name=l94 lab=q}
C {lab_pin.sym} 680 830 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 680 800 0 1 {name=l96 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 200 0 0 {name=CK1 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 1400 170 0 0 {name=l101 lab=clk}
C {lab_pin.sym} 1400 230 0 0 {name=l102 lab=in}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1620 200 0 0 {name=CK2 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 1620 170 0 0 {name=l103 lab=clk}
C {lab_pin.sym} 1620 230 0 0 {name=l104 lab=vref}
T {clock feedthrough cancels the kick of the tail on both inputs} 1400 260 0 0 0.2 0.2 {}
