zcal_cmp: input offset by a slow ramp, decision time, disabled state
.param tclk=10n
.param span=10m
.param ncyc=100

vq vddq 0 {vddq}
vinn inn 0 {vddq/2}
ven en 0 {vddq}
vclk clk 0 pulse(0 {vddq} {tclk/2} 50p 50p {tclk/2-50p} {tclk})

* inp = inn + ramp + trim + pattern; the clock edges sample the ramp at odd multiples of 0.1 mV
vramp ramp inn pwl(0 {-span} {ncyc*tclk} {span})
vtrim trim ramp dc 0
vpat inp trim dc 0
vmid mid 0 {vddq/2}

xdut vddq 0 inp inn clk en out zcal_cmp

.control
let slope = 2*10e-3/(100*10e-9)

* offset: midway between the last edge that gave 0 and the first that gave 1
tran 50p 1u
meas tran tup when v(out)=v(mid) rise=1
let nedge = floor((tup - 5e-9)/10e-9)
let tedge = 5e-9 + nedge*10e-9
let offset_mv = (-10e-3 + slope*(tedge - 5e-9))*1000
print offset_mv

* decision time 1 mV either side of the threshold, from the 50% clock edge
alter vramp pwl = [ 0 0 1 0 ]
let trim_v = offset_mv/1000
alter vtrim dc = $&trim_v
alter vpat pwl = [ 0 -20e-3 20e-9 -20e-3 20.1e-9 1e-3 60e-9 1e-3 60.1e-9 -1e-3 ]
tran 10p 80n
meas tran trise when v(out)=v(mid) rise=1
meas tran tfall when v(out)=v(mid) fall=1 td=60n
let tdec_rise_ns = (trise - 25.025e-9)*1e9
let tdec_fall_ns = (tfall - 65.025e-9)*1e9
let tdec_ns = max(tdec_rise_ns, tdec_fall_ns)
print tdec_rise_ns tdec_fall_ns tdec_ns

* disabled: no static current, output low
alter ven dc = 0
op
let iq_off_na = -i(vq)*1e9
let out_off_mv = v(out)*1000
print iq_off_na out_off_mv
.endc
.end
