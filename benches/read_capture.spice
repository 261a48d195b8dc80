* read capture stimulus and loads, shared by the capture and strobe buffer decks

* five bursts, 0x2d, 0xb4, 0x96, 0x3c and 0xa5, lsb first, first strobe rise at 11.9, 21.9, 31.9, 41.9 and 46.9 ns
* the first three are isolated, the last two seamless; the gate word opens each run in its preamble
* and the strobe buffer closes itself after each run
.param tdq=200p

* supplies and bias
vdd vdd 0 {vdd}
vddq vddq 0 {vddq}
ven en 0 {vddq}
rzq zq 0 15k
cpin zq 0 0.25p
cboard zq 0 5p
xzq vddq 0 zq en 0 pbias pcas nbias ncas dbias zq_ref

* serialiser clocks through 100 ohm, as the write path
vck800 ck800_src 0 pulse(0 {vdd} 958.3p 83.3p 83.3p 541.7p 1250p)
rck800 ck800_src ck800 100
vck400 ck400_src 0 pulse(0 {vdd} 1583.3p 83.3p 83.3p 1166.7p 2500p)
rck400 ck400_src ck400 100
vck200 ck200_src 0 pulse(0 {vdd} 2833.3p 83.3p 83.3p 2416.7p 5000p)
rck200 ck200_src ck200 100

* gate word: bits 2 to 5 of words 0, 2 and 4 give 4 ui of gate from about 11.3, 21.3 and 31.3 ns;
* bits 2 to 7 of word 6 and 0 to 5 of word 7 hold it 12 ui from 41.3 ns, past the fourth fall of
* the first seamless burst and short of the second's
vgw gwx 0 pwl(0p 0 5350p 0 5400p {vdd} 10350p {vdd} 10400p 0 15350p 0 15400p {vdd} 20350p {vdd} 20400p 0
+ 25350p 0 25400p {vdd} 30350p {vdd} 30400p 0 35350p 0 35400p {vdd} 45350p {vdd} 45400p 0)
vgh ghx 0 pwl(0p 0 35350p 0 35400p {vdd} 40350p {vdd} 40400p 0)
vgl glx 0 pwl(0p 0 40350p 0 40400p {vdd} 45350p {vdd} 45400p 0)
rg2 gwx g2 100
rg3 gwx g3 100
rg4 gwx g4 100
rg5 gwx g5 100
rg6 ghx g6 100
rg7 ghx g7 100
rg0 glx g0 100
rg1 glx g1 100
xgser vdd 0 g0 g1 g2 g3 g4 g5 g6 g7 ck200 gck200b ck400 gck400b ck800 gck800b gate ser8
cgate gate 0 10f

* strobe at the buffer input: 2 ui preamble, 8 edges a burst, 1 ui postamble, then undriven at
* mid-rail, ringing from the release
vdqs dqsa 0 pwl(0p 0 5975p 0 6025p {vdd/2} 10625p {vdd/2} 10675p 0 11875p 0 11925p {vdd} 12500p {vdd} 12550p 0
+ 13125p 0 13175p {vdd} 13750p {vdd} 13800p 0 14375p 0 14425p {vdd} 15000p {vdd} 15050p 0 15625p 0
+ 15675p {vdd} 16250p {vdd} 16300p 0 16875p 0 16925p {vdd/2} 20625p {vdd/2} 20675p 0 21875p 0 21925p {vdd}
+ 22500p {vdd} 22550p 0 23125p 0 23175p {vdd} 23750p {vdd} 23800p 0 24375p 0 24425p {vdd} 25000p {vdd}
+ 25050p 0 25625p 0 25675p {vdd} 26250p {vdd} 26300p 0 26875p 0 26925p {vdd/2} 30625p {vdd/2} 30675p 0
+ 31875p 0 31925p {vdd} 32500p {vdd} 32550p 0 33125p 0 33175p {vdd} 33750p {vdd} 33800p 0 34375p 0
+ 34425p {vdd} 35000p {vdd} 35050p 0 35625p 0 35675p {vdd} 36250p {vdd} 36300p 0 36875p 0 36925p {vdd/2}
+ 40625p {vdd/2} 40675p 0 41875p 0 41925p {vdd} 42500p {vdd} 42550p 0 43125p 0 43175p {vdd} 43750p {vdd}
+ 43800p 0 44375p 0 44425p {vdd} 45000p {vdd} 45050p 0 45625p 0 45675p {vdd} 46250p {vdd} 46300p 0 46875p 0
+ 46925p {vdd} 47500p {vdd} 47550p 0 48125p 0 48175p {vdd} 48750p {vdd} 48800p 0 49375p 0 49425p {vdd}
+ 50000p {vdd} 50050p 0 50625p 0 50675p {vdd} 51250p {vdd} 51300p 0 51875p 0 51925p {vdd/2})
vring1 dqsb dqsa sin(0 0.6 1.2g 16925p 1e9)
vring2 dqsc dqsb sin(0 0.6 1.2g 26925p 1e9)
vring3 dqsd dqsc sin(0 0.6 1.2g 36925p 1e9)
vring4 dqsx dqsd sin(0 0.6 1.2g 51925p 1e9)
rdqs dqsx dqs 300

* dq centred on each strobe edge plus the buffer's delay, then the complement of the last bit
vdq dqx 0 pwl(0p 0 11763p 0 11813p {vdd} 12388p {vdd} 12438p 0 13013p 0 13063p {vdd} 14263p {vdd} 14313p 0
+ 14888p 0 14938p {vdd} 15513p {vdd} 15563p 0 16763p 0 16813p {vdd} 18125p {vdd} 18175p 0 23013p 0
+ 23063p {vdd} 23638p {vdd} 23688p 0 24263p 0 24313p {vdd} 25513p {vdd} 25563p 0 26138p 0 26188p {vdd}
+ 26763p {vdd} 26813p 0 32388p 0 32438p {vdd} 33638p {vdd} 33688p 0 34263p 0 34313p {vdd} 34888p {vdd}
+ 34938p 0 36138p 0 36188p {vdd} 36763p {vdd} 36813p 0 43013p 0 43063p {vdd} 45513p {vdd} 45563p 0 46763p 0
+ 46813p {vdd} 47388p {vdd} 47438p 0 48013p 0 48063p {vdd} 48638p {vdd} 48688p 0 49888p 0 49938p {vdd}
+ 50513p {vdd} 50563p 0 51138p 0 51188p {vdd} 51763p {vdd} 51813p 0)
rdq dqx dq 300

vref vrefx 0 {vddq/2}
rref vrefx vref 50
cref vref 0 10p
* rst from the logic, held from power-up to before the first preamble
vrst rst 0 pwl(0 {vdd} 9000p {vdd} 9050p 0)

xstbuf vdd 0 dqs gate rst dbias st stb stbuf
xrise vdd 0 dq vref st qr qbr sampler
xfall vdd 0 dq vref stb qf qbf sampler
xdesr vdd 0 qr st rst r3 r2 r1 r0 ck4r des4
xdesf vdd 0 qf stb rst f3 f2 f1 f0 ck4f des4

* routes
cst st 0 15f
cstb stb 0 15f
cqr qr 0 5f
cqf qf 0 5f
cdq dq 0 10f

.include spice/ser8.spice
