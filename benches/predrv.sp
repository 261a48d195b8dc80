predrv testbench: group skew, break before make, pad edges and delays

* supplies
vvddq vddq 0 {vddq}
vvtt vtt 0 {vddq/2}

* data through 100 ohm, 50 ps 20-80 % edges, 1.25 ns runs
vdata data_src 0 pwl(0 0 1958.3p {0*vddq} 2041.7p {1*vddq} 3208.3p {1*vddq} 3291.7p {0*vddq} 4458.3p {0*vddq} 4541.7p {1*vddq} 5708.3p {1*vddq} 5791.7p {0*vddq} 6958.3p {0*vddq} 7041.7p {1*vddq} 8208.3p {1*vddq} 8291.7p {0*vddq})
rdata data_src data 100

* 34 ohm codes for the slow corner's counts of 86 and 96 (pull-up 96,
* pull-down 107) into the line stand-in, 50 ohm to vtt and 1 pF
xprea vddq 0 data vddq 0 0 vddq vddq 0 0 0 0 0 0 vddq vddq 0 vddq 0 vddq vddq puba7 puba6 puba5 puba4 puba3 puba2 puba1 puba0 pdga7 pdga6 pdga5 pdga4 pdga3 pdga2 pdga1 pdga0 predrv
xdrva vddq 0 puba7 puba6 puba5 puba4 puba3 puba2 puba1 puba0 pdga7 pdga6 pdga5 pdga4 pdga3 pdga2 pdga1 pdga0 pada drv
xesda vddq 0 pada corea pad_esd
rterma pada vtt 50
clinea pada 0 1p

* code 255 into the same load
xpreb vddq 0 data vddq 0 vddq vddq vddq vddq vddq vddq vddq vddq vddq vddq vddq vddq vddq vddq vddq vddq pubb7 pubb6 pubb5 pubb4 pubb3 pubb2 pubb1 pubb0 pdgb7 pdgb6 pdgb5 pdgb4 pdgb3 pdgb2 pdgb1 pdgb0 predrv
xdrvb vddq 0 pubb7 pubb6 pubb5 pubb4 pubb3 pubb2 pubb1 pubb0 pdgb7 pdgb6 pdgb5 pdgb4 pdgb3 pdgb2 pdgb1 pdgb0 padb drv
xesdb vddq 0 padb coreb pad_esd
rtermb padb vtt 50
clineb padb 0 1p

* code 85, about 38 ohm at the slow corner, into the same load
xprec vddq 0 data vddq 0 0 vddq 0 vddq 0 vddq 0 vddq 0 vddq 0 vddq 0 vddq 0 vddq pubc7 pubc6 pubc5 pubc4 pubc3 pubc2 pubc1 pubc0 pdgc7 pdgc6 pdgc5 pdgc4 pdgc3 pdgc2 pdgc1 pdgc0 predrv
xdrvc vddq 0 pubc7 pubc6 pubc5 pubc4 pubc3 pubc2 pubc1 pubc0 pdgc7 pdgc6 pdgc5 pdgc4 pdgc3 pdgc2 pdgc1 pdgc0 padc drv
xesdc vddq 0 padc corec pad_esd
rtermc padc vtt 50
clinec padc 0 1p

.tran 2p 9500p

.control
set num_threads=1
run
rusage trantime tranpoints traniter
meas tran vsup avg v(vddq) from=0 to=1n
let half = vsup / 2
let lo20 = vsup * 0.2
let hi80 = vsup * 0.8

* data edges after two settling bits, rising first
compose edge_time values 4500p 5750p 7000p 8250p

* groups in use, group 0 first
compose usepuba values 0 0 0 0 0 1 1 0
compose usepdga values 1 1 0 1 0 1 1 0
compose usepubb values 1 1 1 1 1 1 1 1
compose usepdgb values 1 1 1 1 1 1 1 1
compose usepubc values 1 0 1 0 1 0 1 0
compose usepdgc values 1 0 1 0 1 0 1 0

* a measure that finds nothing keeps its sentinel of -1, and a run with any
* such measure prints no figure
let failures = 0

* gate timing of every group in use
let skew_on = 0
let skew_off = 0
let gap = 1e6
let gate_edge = 0
foreach copy a b c
  let edge = 0
  while edge < 4
    let t_edge = edge_time[edge]
    let t_from = t_edge - 300p
    let parity = edge - 2 * floor(edge / 2)
    if parity < 0.5
      set on_gate = pub
      set off_gate = pdg
      set dir = fall
      let make_level = hi80
      let break_level = lo20
    else
      set on_gate = pdg
      set off_gate = pub
      set dir = rise
      let make_level = lo20
      let break_level = hi80
    end
    let on_used = use$on_gate$copy
    let off_used = use$off_gate$copy
    let on_min = 1
    let on_max = -1
    let off_min = 1
    let off_max = -1
    let make_first = 1
    let break_last = -1
    let group = 0
    while group < 8
      set g = "$&group"
      if on_used[group] > 0.5
        let ton = -1
        let tmake = -1
        let ton_end = -1
        meas tran ton when v($on_gate$copy$g)=$&half $dir=1 from=$&t_from
        meas tran tmake when v($on_gate$copy$g)=$&make_level $dir=1 from=$&t_from
        meas tran ton_end when v($on_gate$copy$g)=$&break_level $dir=1 from=$&t_from
        if ton < 0 | tmake < 0 | ton_end < 0
          let failures = failures + 1
          echo "gate measure failed: $on_gate$copy$g at $&t_edge"
        end
        let on_min = min(on_min, ton)
        let on_max = max(on_max, ton)
        let make_first = min(make_first, tmake)
        let gate_edge = max(gate_edge, (ton_end - tmake) * 1e12)
      end
      if off_used[group] > 0.5
        let toff = -1
        let tbreak = -1
        let toff_start = -1
        meas tran toff when v($off_gate$copy$g)=$&half $dir=1 from=$&t_from
        meas tran tbreak when v($off_gate$copy$g)=$&break_level $dir=1 from=$&t_from
        meas tran toff_start when v($off_gate$copy$g)=$&make_level $dir=1 from=$&t_from
        if toff < 0 | tbreak < 0 | toff_start < 0
          let failures = failures + 1
          echo "gate measure failed: $off_gate$copy$g at $&t_edge"
        end
        let off_min = min(off_min, toff)
        let off_max = max(off_max, toff)
        let break_last = max(break_last, tbreak)
        let gate_edge = max(gate_edge, (tbreak - toff_start) * 1e12)
      end
      let group = group + 1
    end
    let skew_on = max(skew_on, (on_max - on_min) * 1e12)
    let skew_off = max(skew_off, (off_max - off_min) * 1e12)
    let edge_gap = (make_first - break_last) * 1e12
    let gap = min(gap, edge_gap)
    echo "copy $copy, gates $dir at $&t_edge: gap $&edge_gap ps"
    let edge = edge + 1
  end
end

* pad edges, 20-80 % of each step between settled levels
let rise_max = 0
let fall_max = 0
let rise_weak = 0
let fall_weak = 0
let delay_rise = 0
let delay_fall = 0
let delay_skew = 0
let copy_index = 0
foreach copy a b c
  let copy_rise = 0
  let copy_fall = 0
  let edge = 0
  while edge < 4
    let t_edge = edge_time[edge]
    let t_from = t_edge - 300p
    let t_before = t_edge - 20p
    let t_after = t_edge + 1200p
    let parity = edge - 2 * floor(edge / 2)
    let rising = 0
    if parity < 0.5
      let rising = 1
      set dir = rise
    else
      set dir = fall
    end
    let v_before = -1
    let v_after = -1
    let t20 = -1
    let t80 = -1
    let t50 = -1
    meas tran v_before find v(pad$copy) at=$&t_before
    meas tran v_after find v(pad$copy) at=$&t_after
    let p20 = v_before + 0.2 * (v_after - v_before)
    let p80 = v_before + 0.8 * (v_after - v_before)
    meas tran t20 when v(pad$copy)=$&p20 $dir=1 from=$&t_from
    meas tran t80 when v(pad$copy)=$&p80 $dir=1 from=$&t_from
    meas tran t50 when v(pad$copy)=$&half $dir=1 from=$&t_from
    if v_before < 0 | v_after < 0 | t20 < 0 | t80 < 0 | t50 < 0
      let failures = failures + 1
      echo "pad measure failed: copy $copy, edge at $&t_edge"
    end
    let width = (t80 - t20) * 1e12
    let delay = (t50 - t_edge) * 1e12
    echo "copy $copy, $dir at $&t_edge: 20-80 % in $&width ps, delay $&delay ps, from $&v_before V"
    if copy_index > 1.5
      if rising > 0.5
        let rise_weak = max(rise_weak, width)
      else
        let fall_weak = max(fall_weak, width)
      end
    else
      if rising > 0.5
        let rise_max = max(rise_max, width)
        let delay_rise = max(delay_rise, delay)
        let copy_rise = copy_rise + delay / 2
      else
        let fall_max = max(fall_max, width)
        let delay_fall = max(delay_fall, delay)
        let copy_fall = copy_fall + delay / 2
      end
      if copy_index < 0.5
        if rising > 0.5
          let low_v = v_before
        else
          let high_v = v_before
        end
      end
    end
    let edge = edge + 1
  end
  * rising against falling delay to vref, two edges of each
  if copy_index < 1.5
    let copy_skew = copy_fall - copy_rise
    echo "copy $copy, falling less rising delay $&copy_skew ps"
    let delay_skew = max(delay_skew, abs(copy_skew))
  end
  let copy_index = copy_index + 1
end

if failures > 0
  echo "$&failures measures found nothing, so no figure is printed"
else
  let edge_max = max(rise_max, fall_max)
  let skew = max(skew_on, skew_off)
  echo "group_skew_ps = $&skew"
  echo "group_skew_on_ps = $&skew_on"
  echo "group_skew_off_ps = $&skew_off"
  echo "bbm_gap_min_ps = $&gap"
  echo "gate_edge_2080_ps = $&gate_edge"
  echo "pad_edge_2080_ps = $&edge_max"
  echo "pad_rise_2080_ps = $&rise_max"
  echo "pad_fall_2080_ps = $&fall_max"
  echo "pad_weak_rise_2080_ps = $&rise_weak"
  echo "pad_weak_fall_2080_ps = $&fall_weak"
  echo "pad_delay_rise_ps = $&delay_rise"
  echo "pad_delay_fall_ps = $&delay_fall"
  echo "pad_delay_skew_ps = $&delay_skew"
  echo "pad_low_v = $&low_v"
  echo "pad_high_v = $&high_v"
end
.endc

.end
