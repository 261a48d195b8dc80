predrv testbench: group skew, break before make and pad edges

* supplies
vvddq vddq 0 {vddq}
vvtt vtt 0 {vddq/2}

* data through 100 ohm, 50 ps 20-80 % edges, 1.25 ns runs
vdata data_src 0 pwl(0 0 1958.3p {0*vddq} 2041.7p {1*vddq} 3208.3p {1*vddq} 3291.7p {0*vddq} 4458.3p {0*vddq} 4541.7p {1*vddq} 5708.3p {1*vddq} 5791.7p {0*vddq} 6958.3p {0*vddq} 7041.7p {1*vddq} 8208.3p {1*vddq} 8291.7p {0*vddq})
rdata data_src data 100

* code 85
xprea vddq 0 data vddq 0 0 vddq 0 vddq 0 vddq 0 vddq 0 vddq 0 vddq 0 vddq 0 vddq puba7 puba6 puba5 puba4 puba3 puba2 puba1 puba0 pdga7 pdga6 pdga5 pdga4 pdga3 pdga2 pdga1 pdga0 predrv
xdrva vddq 0 puba7 puba6 puba5 puba4 puba3 puba2 puba1 puba0 pdga7 pdga6 pdga5 pdga4 pdga3 pdga2 pdga1 pdga0 pada drv
xesda vddq 0 pada corea pad_esd
* line stand-in, 50 ohm to vtt and 1 pF
rterma pada vtt 50
clinea pada 0 1p

* code 255
xpreb vddq 0 data vddq 0 vddq vddq vddq vddq vddq vddq vddq vddq vddq vddq vddq vddq vddq vddq vddq vddq pubb7 pubb6 pubb5 pubb4 pubb3 pubb2 pubb1 pubb0 pdgb7 pdgb6 pdgb5 pdgb4 pdgb3 pdgb2 pdgb1 pdgb0 predrv
xdrvb vddq 0 pubb7 pubb6 pubb5 pubb4 pubb3 pubb2 pubb1 pubb0 pdgb7 pdgb6 pdgb5 pdgb4 pdgb3 pdgb2 pdgb1 pdgb0 padb drv
xesdb vddq 0 padb coreb pad_esd
* line stand-in, 50 ohm to vtt and 1 pF
rtermb padb vtt 50
clineb padb 0 1p

* code 85
xprec vddq 0 data vddq 0 0 vddq 0 vddq 0 vddq 0 vddq 0 vddq 0 vddq 0 vddq 0 vddq pubc7 pubc6 pubc5 pubc4 pubc3 pubc2 pubc1 pubc0 pdgc7 pdgc6 pdgc5 pdgc4 pdgc3 pdgc2 pdgc1 pdgc0 predrv
xdrvc vddq 0 pubc7 pubc6 pubc5 pubc4 pubc3 pubc2 pubc1 pubc0 pdgc7 pdgc6 pdgc5 pdgc4 pdgc3 pdgc2 pdgc1 pdgc0 padc drv
xesdc vddq 0 padc corec pad_esd
* line alone, 50 ohm to vtt
rtermc padc vtt 50

.tran 2p 9500p

.control
set num_threads=1
run
meas tran vsup avg v(vddq) from=0 to=1n
let half = vsup / 2
let lo20 = vsup * 0.2
let hi80 = vsup * 0.8
let skew_on = 0
let skew_off = 0
let gap = 1e6
let tr_max = 0
let tf_max = 0
let tr_max_line = 0
let tf_max_line = 0
* a: data rise at 4500 ps
let on_min = 1e6
let on_max = -1e6
let off_min = 1e6
let off_max = -1e6
meas tran ton when v(puba0)=$&half fall=1 from=4200p
meas tran toff when v(pdga0)=$&half fall=1 from=4200p
meas tran tmake when v(puba0)=$&hi80 fall=1 from=4200p
meas tran tbreak when v(pdga0)=$&lo20 fall=1 from=4200p
let g1 = (tmake - tbreak) * 1e12
if g1 < gap
  let gap = g1
end
if ton < on_min
  let on_min = ton
end
if ton > on_max
  let on_max = ton
end
if toff < off_min
  let off_min = toff
end
if toff > off_max
  let off_max = toff
end
meas tran ton when v(puba2)=$&half fall=1 from=4200p
meas tran toff when v(pdga2)=$&half fall=1 from=4200p
meas tran tmake when v(puba2)=$&hi80 fall=1 from=4200p
meas tran tbreak when v(pdga2)=$&lo20 fall=1 from=4200p
let g1 = (tmake - tbreak) * 1e12
if g1 < gap
  let gap = g1
end
if ton < on_min
  let on_min = ton
end
if ton > on_max
  let on_max = ton
end
if toff < off_min
  let off_min = toff
end
if toff > off_max
  let off_max = toff
end
meas tran ton when v(puba4)=$&half fall=1 from=4200p
meas tran toff when v(pdga4)=$&half fall=1 from=4200p
meas tran tmake when v(puba4)=$&hi80 fall=1 from=4200p
meas tran tbreak when v(pdga4)=$&lo20 fall=1 from=4200p
let g1 = (tmake - tbreak) * 1e12
if g1 < gap
  let gap = g1
end
if ton < on_min
  let on_min = ton
end
if ton > on_max
  let on_max = ton
end
if toff < off_min
  let off_min = toff
end
if toff > off_max
  let off_max = toff
end
meas tran ton when v(puba6)=$&half fall=1 from=4200p
meas tran toff when v(pdga6)=$&half fall=1 from=4200p
meas tran tmake when v(puba6)=$&hi80 fall=1 from=4200p
meas tran tbreak when v(pdga6)=$&lo20 fall=1 from=4200p
let g1 = (tmake - tbreak) * 1e12
if g1 < gap
  let gap = g1
end
if ton < on_min
  let on_min = ton
end
if ton > on_max
  let on_max = ton
end
if toff < off_min
  let off_min = toff
end
if toff > off_max
  let off_max = toff
end
let s1 = (on_max - on_min) * 1e12
let s2 = (off_max - off_min) * 1e12
if s1 > skew_on
  let skew_on = s1
end
if s2 > skew_off
  let skew_off = s2
end
meas tran vbefore find v(pada) at=4480p
meas tran vafter find v(pada) at=5700p
let p20 = vbefore + 0.2 * (vafter - vbefore)
let p80 = vbefore + 0.8 * (vafter - vbefore)
meas tran t20 when v(pada)=$&p20 rise=1 from=4200p
meas tran t80 when v(pada)=$&p80 rise=1 from=4200p
meas tran t50 when v(pada)=$&half rise=1 from=4200p
let te = (t80 - t20) * 1e12
if te > tr_max
  let tr_max = te
end
let dl = (t50 - 4500e-12) * 1e12
let dly_rise = dl
let v_low = vbefore
* a: data fall at 5750 ps
let on_min = 1e6
let on_max = -1e6
let off_min = 1e6
let off_max = -1e6
meas tran ton when v(pdga0)=$&half rise=1 from=5450p
meas tran toff when v(puba0)=$&half rise=1 from=5450p
meas tran tmake when v(pdga0)=$&lo20 rise=1 from=5450p
meas tran tbreak when v(puba0)=$&hi80 rise=1 from=5450p
let g1 = (tmake - tbreak) * 1e12
if g1 < gap
  let gap = g1
end
if ton < on_min
  let on_min = ton
end
if ton > on_max
  let on_max = ton
end
if toff < off_min
  let off_min = toff
end
if toff > off_max
  let off_max = toff
end
meas tran ton when v(pdga2)=$&half rise=1 from=5450p
meas tran toff when v(puba2)=$&half rise=1 from=5450p
meas tran tmake when v(pdga2)=$&lo20 rise=1 from=5450p
meas tran tbreak when v(puba2)=$&hi80 rise=1 from=5450p
let g1 = (tmake - tbreak) * 1e12
if g1 < gap
  let gap = g1
end
if ton < on_min
  let on_min = ton
end
if ton > on_max
  let on_max = ton
end
if toff < off_min
  let off_min = toff
end
if toff > off_max
  let off_max = toff
end
meas tran ton when v(pdga4)=$&half rise=1 from=5450p
meas tran toff when v(puba4)=$&half rise=1 from=5450p
meas tran tmake when v(pdga4)=$&lo20 rise=1 from=5450p
meas tran tbreak when v(puba4)=$&hi80 rise=1 from=5450p
let g1 = (tmake - tbreak) * 1e12
if g1 < gap
  let gap = g1
end
if ton < on_min
  let on_min = ton
end
if ton > on_max
  let on_max = ton
end
if toff < off_min
  let off_min = toff
end
if toff > off_max
  let off_max = toff
end
meas tran ton when v(pdga6)=$&half rise=1 from=5450p
meas tran toff when v(puba6)=$&half rise=1 from=5450p
meas tran tmake when v(pdga6)=$&lo20 rise=1 from=5450p
meas tran tbreak when v(puba6)=$&hi80 rise=1 from=5450p
let g1 = (tmake - tbreak) * 1e12
if g1 < gap
  let gap = g1
end
if ton < on_min
  let on_min = ton
end
if ton > on_max
  let on_max = ton
end
if toff < off_min
  let off_min = toff
end
if toff > off_max
  let off_max = toff
end
let s1 = (on_max - on_min) * 1e12
let s2 = (off_max - off_min) * 1e12
if s1 > skew_on
  let skew_on = s1
end
if s2 > skew_off
  let skew_off = s2
end
meas tran vbefore find v(pada) at=5730p
meas tran vafter find v(pada) at=6950p
let p20 = vbefore + 0.2 * (vafter - vbefore)
let p80 = vbefore + 0.8 * (vafter - vbefore)
meas tran t20 when v(pada)=$&p20 fall=1 from=5450p
meas tran t80 when v(pada)=$&p80 fall=1 from=5450p
meas tran t50 when v(pada)=$&half fall=1 from=5450p
let te = (t80 - t20) * 1e12
if te > tf_max
  let tf_max = te
end
let dl = (t50 - 5750e-12) * 1e12
let dly_fall = dl
let v_high = vbefore
* a: data rise at 7000 ps
let on_min = 1e6
let on_max = -1e6
let off_min = 1e6
let off_max = -1e6
meas tran ton when v(puba0)=$&half fall=1 from=6700p
meas tran toff when v(pdga0)=$&half fall=1 from=6700p
meas tran tmake when v(puba0)=$&hi80 fall=1 from=6700p
meas tran tbreak when v(pdga0)=$&lo20 fall=1 from=6700p
let g1 = (tmake - tbreak) * 1e12
if g1 < gap
  let gap = g1
end
if ton < on_min
  let on_min = ton
end
if ton > on_max
  let on_max = ton
end
if toff < off_min
  let off_min = toff
end
if toff > off_max
  let off_max = toff
end
meas tran ton when v(puba2)=$&half fall=1 from=6700p
meas tran toff when v(pdga2)=$&half fall=1 from=6700p
meas tran tmake when v(puba2)=$&hi80 fall=1 from=6700p
meas tran tbreak when v(pdga2)=$&lo20 fall=1 from=6700p
let g1 = (tmake - tbreak) * 1e12
if g1 < gap
  let gap = g1
end
if ton < on_min
  let on_min = ton
end
if ton > on_max
  let on_max = ton
end
if toff < off_min
  let off_min = toff
end
if toff > off_max
  let off_max = toff
end
meas tran ton when v(puba4)=$&half fall=1 from=6700p
meas tran toff when v(pdga4)=$&half fall=1 from=6700p
meas tran tmake when v(puba4)=$&hi80 fall=1 from=6700p
meas tran tbreak when v(pdga4)=$&lo20 fall=1 from=6700p
let g1 = (tmake - tbreak) * 1e12
if g1 < gap
  let gap = g1
end
if ton < on_min
  let on_min = ton
end
if ton > on_max
  let on_max = ton
end
if toff < off_min
  let off_min = toff
end
if toff > off_max
  let off_max = toff
end
meas tran ton when v(puba6)=$&half fall=1 from=6700p
meas tran toff when v(pdga6)=$&half fall=1 from=6700p
meas tran tmake when v(puba6)=$&hi80 fall=1 from=6700p
meas tran tbreak when v(pdga6)=$&lo20 fall=1 from=6700p
let g1 = (tmake - tbreak) * 1e12
if g1 < gap
  let gap = g1
end
if ton < on_min
  let on_min = ton
end
if ton > on_max
  let on_max = ton
end
if toff < off_min
  let off_min = toff
end
if toff > off_max
  let off_max = toff
end
let s1 = (on_max - on_min) * 1e12
let s2 = (off_max - off_min) * 1e12
if s1 > skew_on
  let skew_on = s1
end
if s2 > skew_off
  let skew_off = s2
end
meas tran vbefore find v(pada) at=6980p
meas tran vafter find v(pada) at=8200p
let p20 = vbefore + 0.2 * (vafter - vbefore)
let p80 = vbefore + 0.8 * (vafter - vbefore)
meas tran t20 when v(pada)=$&p20 rise=1 from=6700p
meas tran t80 when v(pada)=$&p80 rise=1 from=6700p
meas tran t50 when v(pada)=$&half rise=1 from=6700p
let te = (t80 - t20) * 1e12
if te > tr_max
  let tr_max = te
end
let dl = (t50 - 7000e-12) * 1e12
let dly_rise = dl
let v_low = vbefore
* a: data fall at 8250 ps
let on_min = 1e6
let on_max = -1e6
let off_min = 1e6
let off_max = -1e6
meas tran ton when v(pdga0)=$&half rise=1 from=7950p
meas tran toff when v(puba0)=$&half rise=1 from=7950p
meas tran tmake when v(pdga0)=$&lo20 rise=1 from=7950p
meas tran tbreak when v(puba0)=$&hi80 rise=1 from=7950p
let g1 = (tmake - tbreak) * 1e12
if g1 < gap
  let gap = g1
end
if ton < on_min
  let on_min = ton
end
if ton > on_max
  let on_max = ton
end
if toff < off_min
  let off_min = toff
end
if toff > off_max
  let off_max = toff
end
meas tran ton when v(pdga2)=$&half rise=1 from=7950p
meas tran toff when v(puba2)=$&half rise=1 from=7950p
meas tran tmake when v(pdga2)=$&lo20 rise=1 from=7950p
meas tran tbreak when v(puba2)=$&hi80 rise=1 from=7950p
let g1 = (tmake - tbreak) * 1e12
if g1 < gap
  let gap = g1
end
if ton < on_min
  let on_min = ton
end
if ton > on_max
  let on_max = ton
end
if toff < off_min
  let off_min = toff
end
if toff > off_max
  let off_max = toff
end
meas tran ton when v(pdga4)=$&half rise=1 from=7950p
meas tran toff when v(puba4)=$&half rise=1 from=7950p
meas tran tmake when v(pdga4)=$&lo20 rise=1 from=7950p
meas tran tbreak when v(puba4)=$&hi80 rise=1 from=7950p
let g1 = (tmake - tbreak) * 1e12
if g1 < gap
  let gap = g1
end
if ton < on_min
  let on_min = ton
end
if ton > on_max
  let on_max = ton
end
if toff < off_min
  let off_min = toff
end
if toff > off_max
  let off_max = toff
end
meas tran ton when v(pdga6)=$&half rise=1 from=7950p
meas tran toff when v(puba6)=$&half rise=1 from=7950p
meas tran tmake when v(pdga6)=$&lo20 rise=1 from=7950p
meas tran tbreak when v(puba6)=$&hi80 rise=1 from=7950p
let g1 = (tmake - tbreak) * 1e12
if g1 < gap
  let gap = g1
end
if ton < on_min
  let on_min = ton
end
if ton > on_max
  let on_max = ton
end
if toff < off_min
  let off_min = toff
end
if toff > off_max
  let off_max = toff
end
let s1 = (on_max - on_min) * 1e12
let s2 = (off_max - off_min) * 1e12
if s1 > skew_on
  let skew_on = s1
end
if s2 > skew_off
  let skew_off = s2
end
meas tran vbefore find v(pada) at=8230p
meas tran vafter find v(pada) at=9450p
let p20 = vbefore + 0.2 * (vafter - vbefore)
let p80 = vbefore + 0.8 * (vafter - vbefore)
meas tran t20 when v(pada)=$&p20 fall=1 from=7950p
meas tran t80 when v(pada)=$&p80 fall=1 from=7950p
meas tran t50 when v(pada)=$&half fall=1 from=7950p
let te = (t80 - t20) * 1e12
if te > tf_max
  let tf_max = te
end
let dl = (t50 - 8250e-12) * 1e12
let dly_fall = dl
let v_high = vbefore
* b: data rise at 4500 ps
let on_min = 1e6
let on_max = -1e6
let off_min = 1e6
let off_max = -1e6
meas tran ton when v(pubb0)=$&half fall=1 from=4200p
meas tran toff when v(pdgb0)=$&half fall=1 from=4200p
meas tran tmake when v(pubb0)=$&hi80 fall=1 from=4200p
meas tran tbreak when v(pdgb0)=$&lo20 fall=1 from=4200p
let g1 = (tmake - tbreak) * 1e12
if g1 < gap
  let gap = g1
end
if ton < on_min
  let on_min = ton
end
if ton > on_max
  let on_max = ton
end
if toff < off_min
  let off_min = toff
end
if toff > off_max
  let off_max = toff
end
meas tran ton when v(pubb1)=$&half fall=1 from=4200p
meas tran toff when v(pdgb1)=$&half fall=1 from=4200p
meas tran tmake when v(pubb1)=$&hi80 fall=1 from=4200p
meas tran tbreak when v(pdgb1)=$&lo20 fall=1 from=4200p
let g1 = (tmake - tbreak) * 1e12
if g1 < gap
  let gap = g1
end
if ton < on_min
  let on_min = ton
end
if ton > on_max
  let on_max = ton
end
if toff < off_min
  let off_min = toff
end
if toff > off_max
  let off_max = toff
end
meas tran ton when v(pubb2)=$&half fall=1 from=4200p
meas tran toff when v(pdgb2)=$&half fall=1 from=4200p
meas tran tmake when v(pubb2)=$&hi80 fall=1 from=4200p
meas tran tbreak when v(pdgb2)=$&lo20 fall=1 from=4200p
let g1 = (tmake - tbreak) * 1e12
if g1 < gap
  let gap = g1
end
if ton < on_min
  let on_min = ton
end
if ton > on_max
  let on_max = ton
end
if toff < off_min
  let off_min = toff
end
if toff > off_max
  let off_max = toff
end
meas tran ton when v(pubb3)=$&half fall=1 from=4200p
meas tran toff when v(pdgb3)=$&half fall=1 from=4200p
meas tran tmake when v(pubb3)=$&hi80 fall=1 from=4200p
meas tran tbreak when v(pdgb3)=$&lo20 fall=1 from=4200p
let g1 = (tmake - tbreak) * 1e12
if g1 < gap
  let gap = g1
end
if ton < on_min
  let on_min = ton
end
if ton > on_max
  let on_max = ton
end
if toff < off_min
  let off_min = toff
end
if toff > off_max
  let off_max = toff
end
meas tran ton when v(pubb4)=$&half fall=1 from=4200p
meas tran toff when v(pdgb4)=$&half fall=1 from=4200p
meas tran tmake when v(pubb4)=$&hi80 fall=1 from=4200p
meas tran tbreak when v(pdgb4)=$&lo20 fall=1 from=4200p
let g1 = (tmake - tbreak) * 1e12
if g1 < gap
  let gap = g1
end
if ton < on_min
  let on_min = ton
end
if ton > on_max
  let on_max = ton
end
if toff < off_min
  let off_min = toff
end
if toff > off_max
  let off_max = toff
end
meas tran ton when v(pubb5)=$&half fall=1 from=4200p
meas tran toff when v(pdgb5)=$&half fall=1 from=4200p
meas tran tmake when v(pubb5)=$&hi80 fall=1 from=4200p
meas tran tbreak when v(pdgb5)=$&lo20 fall=1 from=4200p
let g1 = (tmake - tbreak) * 1e12
if g1 < gap
  let gap = g1
end
if ton < on_min
  let on_min = ton
end
if ton > on_max
  let on_max = ton
end
if toff < off_min
  let off_min = toff
end
if toff > off_max
  let off_max = toff
end
meas tran ton when v(pubb6)=$&half fall=1 from=4200p
meas tran toff when v(pdgb6)=$&half fall=1 from=4200p
meas tran tmake when v(pubb6)=$&hi80 fall=1 from=4200p
meas tran tbreak when v(pdgb6)=$&lo20 fall=1 from=4200p
let g1 = (tmake - tbreak) * 1e12
if g1 < gap
  let gap = g1
end
if ton < on_min
  let on_min = ton
end
if ton > on_max
  let on_max = ton
end
if toff < off_min
  let off_min = toff
end
if toff > off_max
  let off_max = toff
end
meas tran ton when v(pubb7)=$&half fall=1 from=4200p
meas tran toff when v(pdgb7)=$&half fall=1 from=4200p
meas tran tmake when v(pubb7)=$&hi80 fall=1 from=4200p
meas tran tbreak when v(pdgb7)=$&lo20 fall=1 from=4200p
let g1 = (tmake - tbreak) * 1e12
if g1 < gap
  let gap = g1
end
if ton < on_min
  let on_min = ton
end
if ton > on_max
  let on_max = ton
end
if toff < off_min
  let off_min = toff
end
if toff > off_max
  let off_max = toff
end
let s1 = (on_max - on_min) * 1e12
let s2 = (off_max - off_min) * 1e12
if s1 > skew_on
  let skew_on = s1
end
if s2 > skew_off
  let skew_off = s2
end
* b: data fall at 5750 ps
let on_min = 1e6
let on_max = -1e6
let off_min = 1e6
let off_max = -1e6
meas tran ton when v(pdgb0)=$&half rise=1 from=5450p
meas tran toff when v(pubb0)=$&half rise=1 from=5450p
meas tran tmake when v(pdgb0)=$&lo20 rise=1 from=5450p
meas tran tbreak when v(pubb0)=$&hi80 rise=1 from=5450p
let g1 = (tmake - tbreak) * 1e12
if g1 < gap
  let gap = g1
end
if ton < on_min
  let on_min = ton
end
if ton > on_max
  let on_max = ton
end
if toff < off_min
  let off_min = toff
end
if toff > off_max
  let off_max = toff
end
meas tran ton when v(pdgb1)=$&half rise=1 from=5450p
meas tran toff when v(pubb1)=$&half rise=1 from=5450p
meas tran tmake when v(pdgb1)=$&lo20 rise=1 from=5450p
meas tran tbreak when v(pubb1)=$&hi80 rise=1 from=5450p
let g1 = (tmake - tbreak) * 1e12
if g1 < gap
  let gap = g1
end
if ton < on_min
  let on_min = ton
end
if ton > on_max
  let on_max = ton
end
if toff < off_min
  let off_min = toff
end
if toff > off_max
  let off_max = toff
end
meas tran ton when v(pdgb2)=$&half rise=1 from=5450p
meas tran toff when v(pubb2)=$&half rise=1 from=5450p
meas tran tmake when v(pdgb2)=$&lo20 rise=1 from=5450p
meas tran tbreak when v(pubb2)=$&hi80 rise=1 from=5450p
let g1 = (tmake - tbreak) * 1e12
if g1 < gap
  let gap = g1
end
if ton < on_min
  let on_min = ton
end
if ton > on_max
  let on_max = ton
end
if toff < off_min
  let off_min = toff
end
if toff > off_max
  let off_max = toff
end
meas tran ton when v(pdgb3)=$&half rise=1 from=5450p
meas tran toff when v(pubb3)=$&half rise=1 from=5450p
meas tran tmake when v(pdgb3)=$&lo20 rise=1 from=5450p
meas tran tbreak when v(pubb3)=$&hi80 rise=1 from=5450p
let g1 = (tmake - tbreak) * 1e12
if g1 < gap
  let gap = g1
end
if ton < on_min
  let on_min = ton
end
if ton > on_max
  let on_max = ton
end
if toff < off_min
  let off_min = toff
end
if toff > off_max
  let off_max = toff
end
meas tran ton when v(pdgb4)=$&half rise=1 from=5450p
meas tran toff when v(pubb4)=$&half rise=1 from=5450p
meas tran tmake when v(pdgb4)=$&lo20 rise=1 from=5450p
meas tran tbreak when v(pubb4)=$&hi80 rise=1 from=5450p
let g1 = (tmake - tbreak) * 1e12
if g1 < gap
  let gap = g1
end
if ton < on_min
  let on_min = ton
end
if ton > on_max
  let on_max = ton
end
if toff < off_min
  let off_min = toff
end
if toff > off_max
  let off_max = toff
end
meas tran ton when v(pdgb5)=$&half rise=1 from=5450p
meas tran toff when v(pubb5)=$&half rise=1 from=5450p
meas tran tmake when v(pdgb5)=$&lo20 rise=1 from=5450p
meas tran tbreak when v(pubb5)=$&hi80 rise=1 from=5450p
let g1 = (tmake - tbreak) * 1e12
if g1 < gap
  let gap = g1
end
if ton < on_min
  let on_min = ton
end
if ton > on_max
  let on_max = ton
end
if toff < off_min
  let off_min = toff
end
if toff > off_max
  let off_max = toff
end
meas tran ton when v(pdgb6)=$&half rise=1 from=5450p
meas tran toff when v(pubb6)=$&half rise=1 from=5450p
meas tran tmake when v(pdgb6)=$&lo20 rise=1 from=5450p
meas tran tbreak when v(pubb6)=$&hi80 rise=1 from=5450p
let g1 = (tmake - tbreak) * 1e12
if g1 < gap
  let gap = g1
end
if ton < on_min
  let on_min = ton
end
if ton > on_max
  let on_max = ton
end
if toff < off_min
  let off_min = toff
end
if toff > off_max
  let off_max = toff
end
meas tran ton when v(pdgb7)=$&half rise=1 from=5450p
meas tran toff when v(pubb7)=$&half rise=1 from=5450p
meas tran tmake when v(pdgb7)=$&lo20 rise=1 from=5450p
meas tran tbreak when v(pubb7)=$&hi80 rise=1 from=5450p
let g1 = (tmake - tbreak) * 1e12
if g1 < gap
  let gap = g1
end
if ton < on_min
  let on_min = ton
end
if ton > on_max
  let on_max = ton
end
if toff < off_min
  let off_min = toff
end
if toff > off_max
  let off_max = toff
end
let s1 = (on_max - on_min) * 1e12
let s2 = (off_max - off_min) * 1e12
if s1 > skew_on
  let skew_on = s1
end
if s2 > skew_off
  let skew_off = s2
end
* b: data rise at 7000 ps
let on_min = 1e6
let on_max = -1e6
let off_min = 1e6
let off_max = -1e6
meas tran ton when v(pubb0)=$&half fall=1 from=6700p
meas tran toff when v(pdgb0)=$&half fall=1 from=6700p
meas tran tmake when v(pubb0)=$&hi80 fall=1 from=6700p
meas tran tbreak when v(pdgb0)=$&lo20 fall=1 from=6700p
let g1 = (tmake - tbreak) * 1e12
if g1 < gap
  let gap = g1
end
if ton < on_min
  let on_min = ton
end
if ton > on_max
  let on_max = ton
end
if toff < off_min
  let off_min = toff
end
if toff > off_max
  let off_max = toff
end
meas tran ton when v(pubb1)=$&half fall=1 from=6700p
meas tran toff when v(pdgb1)=$&half fall=1 from=6700p
meas tran tmake when v(pubb1)=$&hi80 fall=1 from=6700p
meas tran tbreak when v(pdgb1)=$&lo20 fall=1 from=6700p
let g1 = (tmake - tbreak) * 1e12
if g1 < gap
  let gap = g1
end
if ton < on_min
  let on_min = ton
end
if ton > on_max
  let on_max = ton
end
if toff < off_min
  let off_min = toff
end
if toff > off_max
  let off_max = toff
end
meas tran ton when v(pubb2)=$&half fall=1 from=6700p
meas tran toff when v(pdgb2)=$&half fall=1 from=6700p
meas tran tmake when v(pubb2)=$&hi80 fall=1 from=6700p
meas tran tbreak when v(pdgb2)=$&lo20 fall=1 from=6700p
let g1 = (tmake - tbreak) * 1e12
if g1 < gap
  let gap = g1
end
if ton < on_min
  let on_min = ton
end
if ton > on_max
  let on_max = ton
end
if toff < off_min
  let off_min = toff
end
if toff > off_max
  let off_max = toff
end
meas tran ton when v(pubb3)=$&half fall=1 from=6700p
meas tran toff when v(pdgb3)=$&half fall=1 from=6700p
meas tran tmake when v(pubb3)=$&hi80 fall=1 from=6700p
meas tran tbreak when v(pdgb3)=$&lo20 fall=1 from=6700p
let g1 = (tmake - tbreak) * 1e12
if g1 < gap
  let gap = g1
end
if ton < on_min
  let on_min = ton
end
if ton > on_max
  let on_max = ton
end
if toff < off_min
  let off_min = toff
end
if toff > off_max
  let off_max = toff
end
meas tran ton when v(pubb4)=$&half fall=1 from=6700p
meas tran toff when v(pdgb4)=$&half fall=1 from=6700p
meas tran tmake when v(pubb4)=$&hi80 fall=1 from=6700p
meas tran tbreak when v(pdgb4)=$&lo20 fall=1 from=6700p
let g1 = (tmake - tbreak) * 1e12
if g1 < gap
  let gap = g1
end
if ton < on_min
  let on_min = ton
end
if ton > on_max
  let on_max = ton
end
if toff < off_min
  let off_min = toff
end
if toff > off_max
  let off_max = toff
end
meas tran ton when v(pubb5)=$&half fall=1 from=6700p
meas tran toff when v(pdgb5)=$&half fall=1 from=6700p
meas tran tmake when v(pubb5)=$&hi80 fall=1 from=6700p
meas tran tbreak when v(pdgb5)=$&lo20 fall=1 from=6700p
let g1 = (tmake - tbreak) * 1e12
if g1 < gap
  let gap = g1
end
if ton < on_min
  let on_min = ton
end
if ton > on_max
  let on_max = ton
end
if toff < off_min
  let off_min = toff
end
if toff > off_max
  let off_max = toff
end
meas tran ton when v(pubb6)=$&half fall=1 from=6700p
meas tran toff when v(pdgb6)=$&half fall=1 from=6700p
meas tran tmake when v(pubb6)=$&hi80 fall=1 from=6700p
meas tran tbreak when v(pdgb6)=$&lo20 fall=1 from=6700p
let g1 = (tmake - tbreak) * 1e12
if g1 < gap
  let gap = g1
end
if ton < on_min
  let on_min = ton
end
if ton > on_max
  let on_max = ton
end
if toff < off_min
  let off_min = toff
end
if toff > off_max
  let off_max = toff
end
meas tran ton when v(pubb7)=$&half fall=1 from=6700p
meas tran toff when v(pdgb7)=$&half fall=1 from=6700p
meas tran tmake when v(pubb7)=$&hi80 fall=1 from=6700p
meas tran tbreak when v(pdgb7)=$&lo20 fall=1 from=6700p
let g1 = (tmake - tbreak) * 1e12
if g1 < gap
  let gap = g1
end
if ton < on_min
  let on_min = ton
end
if ton > on_max
  let on_max = ton
end
if toff < off_min
  let off_min = toff
end
if toff > off_max
  let off_max = toff
end
let s1 = (on_max - on_min) * 1e12
let s2 = (off_max - off_min) * 1e12
if s1 > skew_on
  let skew_on = s1
end
if s2 > skew_off
  let skew_off = s2
end
* b: data fall at 8250 ps
let on_min = 1e6
let on_max = -1e6
let off_min = 1e6
let off_max = -1e6
meas tran ton when v(pdgb0)=$&half rise=1 from=7950p
meas tran toff when v(pubb0)=$&half rise=1 from=7950p
meas tran tmake when v(pdgb0)=$&lo20 rise=1 from=7950p
meas tran tbreak when v(pubb0)=$&hi80 rise=1 from=7950p
let g1 = (tmake - tbreak) * 1e12
if g1 < gap
  let gap = g1
end
if ton < on_min
  let on_min = ton
end
if ton > on_max
  let on_max = ton
end
if toff < off_min
  let off_min = toff
end
if toff > off_max
  let off_max = toff
end
meas tran ton when v(pdgb1)=$&half rise=1 from=7950p
meas tran toff when v(pubb1)=$&half rise=1 from=7950p
meas tran tmake when v(pdgb1)=$&lo20 rise=1 from=7950p
meas tran tbreak when v(pubb1)=$&hi80 rise=1 from=7950p
let g1 = (tmake - tbreak) * 1e12
if g1 < gap
  let gap = g1
end
if ton < on_min
  let on_min = ton
end
if ton > on_max
  let on_max = ton
end
if toff < off_min
  let off_min = toff
end
if toff > off_max
  let off_max = toff
end
meas tran ton when v(pdgb2)=$&half rise=1 from=7950p
meas tran toff when v(pubb2)=$&half rise=1 from=7950p
meas tran tmake when v(pdgb2)=$&lo20 rise=1 from=7950p
meas tran tbreak when v(pubb2)=$&hi80 rise=1 from=7950p
let g1 = (tmake - tbreak) * 1e12
if g1 < gap
  let gap = g1
end
if ton < on_min
  let on_min = ton
end
if ton > on_max
  let on_max = ton
end
if toff < off_min
  let off_min = toff
end
if toff > off_max
  let off_max = toff
end
meas tran ton when v(pdgb3)=$&half rise=1 from=7950p
meas tran toff when v(pubb3)=$&half rise=1 from=7950p
meas tran tmake when v(pdgb3)=$&lo20 rise=1 from=7950p
meas tran tbreak when v(pubb3)=$&hi80 rise=1 from=7950p
let g1 = (tmake - tbreak) * 1e12
if g1 < gap
  let gap = g1
end
if ton < on_min
  let on_min = ton
end
if ton > on_max
  let on_max = ton
end
if toff < off_min
  let off_min = toff
end
if toff > off_max
  let off_max = toff
end
meas tran ton when v(pdgb4)=$&half rise=1 from=7950p
meas tran toff when v(pubb4)=$&half rise=1 from=7950p
meas tran tmake when v(pdgb4)=$&lo20 rise=1 from=7950p
meas tran tbreak when v(pubb4)=$&hi80 rise=1 from=7950p
let g1 = (tmake - tbreak) * 1e12
if g1 < gap
  let gap = g1
end
if ton < on_min
  let on_min = ton
end
if ton > on_max
  let on_max = ton
end
if toff < off_min
  let off_min = toff
end
if toff > off_max
  let off_max = toff
end
meas tran ton when v(pdgb5)=$&half rise=1 from=7950p
meas tran toff when v(pubb5)=$&half rise=1 from=7950p
meas tran tmake when v(pdgb5)=$&lo20 rise=1 from=7950p
meas tran tbreak when v(pubb5)=$&hi80 rise=1 from=7950p
let g1 = (tmake - tbreak) * 1e12
if g1 < gap
  let gap = g1
end
if ton < on_min
  let on_min = ton
end
if ton > on_max
  let on_max = ton
end
if toff < off_min
  let off_min = toff
end
if toff > off_max
  let off_max = toff
end
meas tran ton when v(pdgb6)=$&half rise=1 from=7950p
meas tran toff when v(pubb6)=$&half rise=1 from=7950p
meas tran tmake when v(pdgb6)=$&lo20 rise=1 from=7950p
meas tran tbreak when v(pubb6)=$&hi80 rise=1 from=7950p
let g1 = (tmake - tbreak) * 1e12
if g1 < gap
  let gap = g1
end
if ton < on_min
  let on_min = ton
end
if ton > on_max
  let on_max = ton
end
if toff < off_min
  let off_min = toff
end
if toff > off_max
  let off_max = toff
end
meas tran ton when v(pdgb7)=$&half rise=1 from=7950p
meas tran toff when v(pubb7)=$&half rise=1 from=7950p
meas tran tmake when v(pdgb7)=$&lo20 rise=1 from=7950p
meas tran tbreak when v(pubb7)=$&hi80 rise=1 from=7950p
let g1 = (tmake - tbreak) * 1e12
if g1 < gap
  let gap = g1
end
if ton < on_min
  let on_min = ton
end
if ton > on_max
  let on_max = ton
end
if toff < off_min
  let off_min = toff
end
if toff > off_max
  let off_max = toff
end
let s1 = (on_max - on_min) * 1e12
let s2 = (off_max - off_min) * 1e12
if s1 > skew_on
  let skew_on = s1
end
if s2 > skew_off
  let skew_off = s2
end
* c: data rise at 4500 ps
let on_min = 1e6
let on_max = -1e6
let off_min = 1e6
let off_max = -1e6
let s1 = (on_max - on_min) * 1e12
let s2 = (off_max - off_min) * 1e12
if s1 > skew_on
  let skew_on = s1
end
if s2 > skew_off
  let skew_off = s2
end
meas tran vbefore find v(padc) at=4480p
meas tran vafter find v(padc) at=5700p
let p20 = vbefore + 0.2 * (vafter - vbefore)
let p80 = vbefore + 0.8 * (vafter - vbefore)
meas tran t20 when v(padc)=$&p20 rise=1 from=4200p
meas tran t80 when v(padc)=$&p80 rise=1 from=4200p
meas tran t50 when v(padc)=$&half rise=1 from=4200p
let te = (t80 - t20) * 1e12
if te > tr_max_line
  let tr_max_line = te
end
let dl = (t50 - 4500e-12) * 1e12
* c: data fall at 5750 ps
let on_min = 1e6
let on_max = -1e6
let off_min = 1e6
let off_max = -1e6
let s1 = (on_max - on_min) * 1e12
let s2 = (off_max - off_min) * 1e12
if s1 > skew_on
  let skew_on = s1
end
if s2 > skew_off
  let skew_off = s2
end
meas tran vbefore find v(padc) at=5730p
meas tran vafter find v(padc) at=6950p
let p20 = vbefore + 0.2 * (vafter - vbefore)
let p80 = vbefore + 0.8 * (vafter - vbefore)
meas tran t20 when v(padc)=$&p20 fall=1 from=5450p
meas tran t80 when v(padc)=$&p80 fall=1 from=5450p
meas tran t50 when v(padc)=$&half fall=1 from=5450p
let te = (t80 - t20) * 1e12
if te > tf_max_line
  let tf_max_line = te
end
let dl = (t50 - 5750e-12) * 1e12
* c: data rise at 7000 ps
let on_min = 1e6
let on_max = -1e6
let off_min = 1e6
let off_max = -1e6
let s1 = (on_max - on_min) * 1e12
let s2 = (off_max - off_min) * 1e12
if s1 > skew_on
  let skew_on = s1
end
if s2 > skew_off
  let skew_off = s2
end
meas tran vbefore find v(padc) at=6980p
meas tran vafter find v(padc) at=8200p
let p20 = vbefore + 0.2 * (vafter - vbefore)
let p80 = vbefore + 0.8 * (vafter - vbefore)
meas tran t20 when v(padc)=$&p20 rise=1 from=6700p
meas tran t80 when v(padc)=$&p80 rise=1 from=6700p
meas tran t50 when v(padc)=$&half rise=1 from=6700p
let te = (t80 - t20) * 1e12
if te > tr_max_line
  let tr_max_line = te
end
let dl = (t50 - 7000e-12) * 1e12
* c: data fall at 8250 ps
let on_min = 1e6
let on_max = -1e6
let off_min = 1e6
let off_max = -1e6
let s1 = (on_max - on_min) * 1e12
let s2 = (off_max - off_min) * 1e12
if s1 > skew_on
  let skew_on = s1
end
if s2 > skew_off
  let skew_off = s2
end
meas tran vbefore find v(padc) at=8230p
meas tran vafter find v(padc) at=9450p
let p20 = vbefore + 0.2 * (vafter - vbefore)
let p80 = vbefore + 0.8 * (vafter - vbefore)
meas tran t20 when v(padc)=$&p20 fall=1 from=7950p
meas tran t80 when v(padc)=$&p80 fall=1 from=7950p
meas tran t50 when v(padc)=$&half fall=1 from=7950p
let te = (t80 - t20) * 1e12
if te > tf_max_line
  let tf_max_line = te
end
let dl = (t50 - 8250e-12) * 1e12
echo "group_skew_on_ps = $&skew_on"
echo "group_skew_off_ps = $&skew_off"
echo "bbm_gap_min_ps = $&gap"
echo "pad_rise_2080_ps = $&tr_max"
echo "pad_fall_2080_ps = $&tf_max"
echo "pad_line_rise_2080_ps = $&tr_max_line"
echo "pad_line_fall_2080_ps = $&tf_max_line"
echo "pad_delay_rise_ps = $&dly_rise"
echo "pad_delay_fall_ps = $&dly_fall"
echo "pad_low_v = $&v_low"
echo "pad_high_v = $&v_high"
.endc

.end
