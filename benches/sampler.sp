sampler resolution and offset

.param vcm='vddq/2'
.param span=60m
.param tramp=75n

vdd vdd 0 {vdd}

* strobe through a series resistor, 50 ps edges, 800 MHz
vck ckx 0 pulse(0 {vdd} 500p 50p 50p 575p 1250p)
rck ckx clk 100

* reference and data input through equal source impedances, so that kickback cancels
vref vrx 0 {vcm}
rref vrx vref 200
vin inx 0 pwl(0 {vcm-25m} 2.7n {vcm-25m} 2.75n {vcm+25m} 3.95n {vcm+25m} 4n {vcm-25m}
+ 5.9n {vcm-25m} 6n {vcm-span} {6n+tramp} {vcm+span} {10n+tramp} {vcm+span} {10n+2*tramp} {vcm-span})
rin inx in 200

xdut vdd 0 in vref clk q qb sampler

* next stage, des4 on the same strobe, and its route
xdes vdd 0 q clk 0 w3 w2 w1 w0 ck4 des4
cwq q 0 5f
cwqb qb 0 5f

.tran 2p {12n+2*tramp} 0 50p

* resolution after an opposite decision, both ways
.meas tran res_up trig v(clk) val='vdd/2' rise=3 targ v(q) val='vdd/2' td=2.9n rise=1
.meas tran res_down trig v(clk) val='vdd/2' rise=4 targ v(q) val='vdd/2' td=4.1n fall=1
.meas tran resolve_ps param='1e12*max(res_up, res_down)'

* offset, input at the flip on a rising and a falling ramp
.meas tran flip_up find v(inx) when v(q)='vdd/2' td=6n rise=1
.meas tran flip_down find v(inx) when v(q)='vdd/2' td='8n+tramp' fall=1
.meas tran offset_up_mv param='1e3*(flip_up-vcm)'
.meas tran offset_down_mv param='1e3*(flip_down-vcm)'
.meas tran offset_mv param='1e3*((flip_up+flip_down)/2-vcm)'

.end
