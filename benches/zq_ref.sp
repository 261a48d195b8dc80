zq_ref: reference current, start-up, shorted ZQ, loop margin and array mirrors
.param k=400
.param tstep=100n

.subckt punit d g c vq
xa s g vq vq sky130_fd_pr__pfet_01v8 L=2 W=32 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
xb d c s vq sky130_fd_pr__pfet_01v8 L=0.5 W=32 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
.ends

.subckt nunit d g c vs
xa s g vs vs sky130_fd_pr__nfet_01v8 L=2 W=16 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
xb d c s vs sky130_fd_pr__nfet_01v8 L=0.5 W=16 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
.ends

vq vddq 0 {vddq}

* en_ref steps high at tstep, en_cal is high throughout; the hold sources turn the steps
* into constant levels for the ac runs and the en_cal step run
vstep st 0 pwl(0 0 {tstep} 0 {tstep+100p} 1)
ven_hold hold 0 dc 0
ben en_ref 0 v={vddq}*min(v(st)+v(hold), 1)
vcal_hold calhold 0 dc 1
ben_cal en_cal 0 v={vddq}*min(v(st)+v(calhold), 1)

xdut vddq 0 zq en_ref en_cal pbias pcas nbias ncas dbias zq_ref

* ZQ pin: ammeter, 15 kOhm bench resistor, 0.25 pF pin and 5 pF board
vzq zq zqx 0
rzq zqx 0 15k
cpin zqx 0 0.25p
cboard zqx 0 5p
rshort zqx 0 1e12
iac 0 zqx dc 0 ac 1

* array stand-ins at balance: k units into 15k/k, so the node sits at zq
xpu pnode pbias pcas vddq punit m={k}
vpm pnode pload 0
rpl pload 0 {15k/k}
xnu nnode nbias ncas 0 nunit m={k}
vnm nload nnode 0
rnl vddq nload {15k/k}

* guesses at balance for the loop, the array stand-ins and two nodes the loop reaches slowly
.nodeset v(zq)={vddq/2} v(pnode)={vddq/2} v(nnode)={vddq/2}
.nodeset v(xdut.r1_s)={0.764*vddq} v(xdut.nci)={0.602*vddq}

.control
* loop margin at the ZQ port: impedance on against impedance off
alter ven_hold dc=1
ac dec 40 1k 1G
let zon = v(zqx)
alter ven_hold dc=0
ac dec 40 1k 1G
let zoff = v(zqx)
let ret = zoff/ac1.zon - 1
let retmag = abs(ret)
let retph = 180/pi*cph(ret)
meas ac fu_hz when retmag=1
meas ac ph_u find retph when retmag=1
let pm_deg = 180 + ph_u
let ugf_mhz = fu_hz/1e6
print pm_deg ugf_mhz

* start-up and balance
tran 1n 3u
let k = 400
let zf = v(zqx)[length(v(zqx))-1]
let outside = abs(v(zqx) - zf) gt 0.01*zf
let tlast = vecmax(time*outside)
let startup_ns = (tlast - 100e-9)*1e9
let last = length(time) - 1
let iz = i(vzq)
let ip = i(vpm)
let ineg = i(vnm)
let db = v(dbias)
let iref_ua = iz[last]*1e6
let zq_mv = zf*1000
let mirror_p_err_pct = 100*(ip[last]/(k*iz[last]) - 1)
let mirror_n_err_pct = 100*(ineg[last]/(k*iz[last]) - 1)
let dbias_mv = db[last]*1000
print iref_ua zq_mv startup_ns mirror_p_err_pct mirror_n_err_pct dbias_mv

* en_cal steps high with en_ref already settled: array currents and zq back within 1%
alter ven_hold dc=1
alter vcal_hold dc=0
tran 2n 1.5u
let last = length(time) - 1
let ip = i(vpm)
let ineg = i(vnm)
let zc = v(zqx)
let outp = abs(ip - ip[last]) gt 0.01*abs(ip[last])
let outn = abs(ineg - ineg[last]) gt 0.01*abs(ineg[last])
let outz = abs(zc - zc[last]) gt 0.01*zc[last]
let cal_settle_p_ns = (vecmax(time*outp) - 100e-9)*1e9
let cal_settle_n_ns = (vecmax(time*outn) - 100e-9)*1e9
let cal_settle_zq_ns = (vecmax(time*outz) - 100e-9)*1e9
print cal_settle_p_ns cal_settle_n_ns cal_settle_zq_ns

* shorted ZQ
alter ven_hold dc=0
alter vcal_hold dc=1
alter rshort 0.1
tran 1n 1.5u
meas tran ishort_a avg i(vzq) from=1u to=1.5u
let ishort_ua = ishort_a*1e6
print ishort_ua
.endc
.end
