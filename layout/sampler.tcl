# read sampler: strongarm latch, its sr latch and the two feedthrough caps, drawn with the kit's generators
# every mos is one finger with its gate contact on one end only, so the source and drain strips run
# straight out of the other end into a channel of horizontal met2 lanes; met3 risers join the
# channels. the devices carry no guard ring and stand close, with substrate and well taps at the
# ends of each row, to keep the wires short

set gds [lindex $argv end]
drc off
cellname create sampler
load sampler

# generator geometry with the gate contact on one end: the diffusion moves away from the contact
# (nfet 0.155, pfet 0.18) and the pad sits 0.16 or 0.205 past the diffusion
array set shift {n 0.155 p 0.18}
array set padgap {n 0.16 p 0.205}
set gap 0.27
set pitch 0.6
set clear 0.4
set split 0.7

proc um {value} { return "[format %.3f $value]um" }

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# one-finger device whose source and drain end lies on edge; dir is the way they leave the row
# (-1 down, gate contact on top; 1 up, gate contact at the bottom)
proc device {name model kind w l x edge dir} {
    global dev shift padgap
    if {$dir < 0} { set ends {topc 1 botc 0} } else { set ends {topc 0 botc 1} }
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__$model w $w l $l nf 1 {*}$ends guard 0]
    load sampler
    set y [expr {$edge - $dir * ($w / 2.0 + $shift($kind))}]
    box [um $x] [um $y] [um $x] [um $y]
    getcell $cell child 0 0 parent [um $x] [um $y]
    identify $name
    set strip [expr {$l / 2.0 + 0.145}]
    set dev($name,left) [expr {$x - $strip}]
    set dev($name,right) [expr {$x + $strip}]
    set dev($name,gate) $x
    set dev($name,end) [expr {$edge - $dir * 0.1}]
    set dev($name,pad) [expr {$edge - $dir * ($w + $padgap($kind) + 0.115)}]
}

proc half {l} { return [expr {$l / 2.0 + 0.415}] }

# extent of a device from its source and drain end to the far side of its gate pad
proc tall {kind w} {
    global padgap
    return [expr {$w + $padgap($kind) + 0.23}]
}

# a row left to right from x, gap apart; returns the right edge
proc row {edge dir x list} {
    global gap
    foreach item $list {
        lassign $item name model kind w l
        set x [expr {$x + [half $l]}]
        device $name $model $kind $w $l $x $edge $dir
        set x [expr {$x + [half $l] + $gap}]
    }
    return [expr {$x - $gap}]
}

proc width {list} {
    global gap
    set total [expr {-$gap}]
    foreach item $list {
        set total [expr {$total + 2.0 * [half [lindex $item 4]] + $gap}]
    }
    return $total
}

# a channel: lanes listed from the row outward; nets whose wires never overlap share a lane
# an a net and its b twin never run side by side: a rail or a shared net lies between them,
# so they couple to the same neighbours and not to each other. oa is nearer the row in one gate
# channel and ob in the other, so their gate stubs are equal in sum; q and qb take the outer lanes of
# the gate channels, apart from each other
proc channel {name first direction lanes} {
    global track pitch
    set y $first
    foreach lane $lanes {
        foreach net $lane {
            set track($name,$net) $y
            set track($name,$net,x) {}
        }
        set y [expr {$y + $direction * $pitch}]
    }
    return [expr {$y - $direction * $pitch}]
}

proc mark {chan net x} {
    global track
    lappend track($chan,$net,x) $x
}

proc via1 {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# metal1 from y0 to a lane, with its via
proc stub {chan net x y0 half} {
    global track
    set y $track($chan,$net)
    rect metal1 [expr {$x - $half}] [expr {min($y0, $y - 0.16)}] [expr {$x + $half}] [expr {max($y0, $y + 0.16)}]
    via1 $x $y
    mark $chan $net $x
}

proc sd {chan name side net} {
    global dev
    stub $chan $net $dev($name,$side) $dev($name,end) 0.115
}

# substrate or well tap beside a row, joined to its rail lane
proc welltap {chan net x edge dir kind} {
    set y [expr {$edge - $dir * 0.45}]
    if {$kind eq "n"} { set diff psd; set cont psc } else { set diff nsd; set cont nsc }
    rect $diff [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect locali [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    rect $cont [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    stub $chan $net $x [expr {$y + $dir * 0.145}] 0.145
    rect metal1 [expr {$x - 0.145}] [expr {$y - 0.145}] [expr {$x + 0.145}] [expr {$y + 0.145}]
}

proc gate {chan name net} {
    global dev
    stub $chan $net $dev($name,gate) $dev($name,pad) 0.13
}

# latch column: the nmos and pmos drains face each other and are joined straight across the channel
proc drains {chan nname pname side net} {
    global dev track
    set x $dev($nname,$side)
    rect metal1 [expr {$x - 0.115}] $dev($nname,end) [expr {$x + 0.115}] $dev($pname,end)
    via1 $x $track($chan,$net)
    mark $chan $net $x
}

# met3 riser at x through the lanes of net in the channels listed, extended to reach
proc riser {net x chans {reach {}}} {
    global track
    set ys $reach
    foreach chan $chans {
        set y $track($chan,$net)
        via2 $x $y
        mark $chan $net $x
        lappend ys $y
    }
    set ys [lsort -real $ys]
    rect metal3 [expr {$x - 0.2}] [expr {[lindex $ys 0] - 0.2}] [expr {$x + 0.2}] [expr {[lindex $ys end] + 0.2}]
}

# twins of the strongarm get lanes of equal extent, so neither side sees more wire
array set partner {xa xb xb xa oa ob ob oa in vref vref in}

proc lanes {} {
    global track partner
    foreach key [array names track *,x] {
        lassign [split $key ,] chan net
        set xs $track($chan,$net,x)
        if {[info exists partner($net)] && [info exists track($chan,$partner($net),x)]} {
            set xs [concat $xs $track($chan,$partner($net),x)]
        }
        set xs [lsort -real $xs]
        set y $track($chan,$net)
        rect metal2 [expr {[lindex $xs 0] - 0.3}] [expr {$y - 0.15}] [expr {[lindex $xs end] + 0.3}] [expr {$y + 0.15}]
    }
}

proc pin {net chan x} {
    global track
    set y [expr {$track($chan,$net) + 0.4}]
    box [um $x] [um $y] [um $x] [um $y]
    label $net c metal3
    port make
}

# floorplan, bottom to top: tail, input pair, nmos cross pair, pmos row, caps; the sr latch stands
# right of the cross pairs. the strongarm is mirrored about x = 0, every a device at -x and its
# b twin at +x, so each wire of a pair is the mirror image of the other.
# the input pair and the nmos cross pair are split in halves placed a b b a (common centroid),
# with a dummy at each end so that every half sees the same neighbours.
# the nmos cross pair is drawn upside down so that its drains and those of the pmos row meet in
# one channel, which keeps oa and ob short.

set nrow1 {{m1a nfet_01v8 n 8 0.15} {m1b nfet_01v8 n 8 0.15}}
set nrow2 {{d1 nfet_01v8_lvt n 9 0.3} {m2a nfet_01v8_lvt n 9 0.3} {m3a nfet_01v8_lvt n 9 0.3}
           {m3b nfet_01v8_lvt n 9 0.3} {m2b nfet_01v8_lvt n 9 0.3} {d2 nfet_01v8_lvt n 9 0.3}}
set nrow3 {{d3 nfet_01v8_lvt n 2.5 0.2} {m4a nfet_01v8_lvt n 2.5 0.2} {m5a nfet_01v8_lvt n 2.5 0.2}
           {m5b nfet_01v8_lvt n 2.5 0.2} {m4b nfet_01v8_lvt n 2.5 0.2} {d4 nfet_01v8_lvt n 2.5 0.2}}
set prow {{m10 pfet_01v8 p 1 0.15} {m8 pfet_01v8 p 2.5 0.15} {m6 pfet_01v8 p 2 0.2}
          {m7 pfet_01v8 p 2 0.2} {m9 pfet_01v8 p 2.5 0.15} {m11 pfet_01v8 p 1 0.15}}

# sr latch in six columns, nmos under pmos, mirrored about its own centre:
# sa inverter, qb driver, qb keeper | q keeper, q driver, sb inverter
set latch {{m13 m12 1 1.5 0.15} {m19 m18 2 4 0.15} {m21 m20 0.42 0.42 0.3}
           {m23 m22 0.42 0.42 0.3} {m17 m16 2 4 0.15} {m15 m14 1 1.5 0.15}}

set half [expr {max([width $prow], [width $nrow3], [width $nrow2]) / 2.0}]
set edge [expr {-$half - 2.0}]

# tail
set y [channel n1sd [expr {-$clear}] -1 {tail vss}]
set left [expr {-[width $nrow1] / 2.0}]
set right [row 0.0 -1 $left $nrow1]
foreach x [list [expr {$left - 0.8}] [expr {$right + 0.8}]] { welltap n1sd vss $x 0.0 -1 n }
set y [channel n1g [expr {[tall n 8] + $clear}] 1 {clk}]

# input pair upside down: its drains rise next to the cross pair's gates, which keeps xa and xb short
set y [expr {$y + $split + 2 * $pitch}]
channel n2g $y -1 {in vss vref}
set base [expr {$y + $clear + [tall n 9]}]
set left [expr {-[width $nrow2] / 2.0}]
set right [row $base 1 $left $nrow2]
set y [channel n2sd [expr {$base + $clear}] 1 {xa tail xb vss}]
foreach x [list [expr {$left - 0.8}] [expr {$right + 0.8}]] { welltap n2sd vss $x $base 1 n }

# nmos cross pair and the latch's nmos, gates down
set y [expr {$y + $split + 4 * $pitch}]
channel n3g $y -1 {qb oa vss ob q}
set base [expr {$y + $clear + [tall n 2.5]}]
set left [expr {-[width $nrow3] / 2.0}]
set right [row $base 1 $left $nrow3]
set x [expr {$half + 1.1}]
foreach column $latch {
    lassign $column n p wn wp l
    set x [expr {$x + [half $l]}]
    set latchx($n) $x
    set x [expr {$x + [half $l] + $gap}]
}
set last [expr {$x - $gap}]
set centre [expr {($latchx(m21) + $latchx(m23)) / 2.0}]
# the drivers' nmos stand upright, so sa and sb reach their gates inside the drain channel
foreach column $latch {
    lassign $column n p wn wp l
    if {$n in {m17 m19}} {
        device $n nfet_01v8 n $wn $l $latchx($n) [expr {$base - [tall n 2.5]}] -1
    } else {
        device $n nfet_01v8 n $wn $l $latchx($n) $base 1
    }
}

# drain channel: nmos lanes below, pmos lanes above, so no two stubs meet
set y [channel midn [expr {$base + $clear}] 1 {{xa sa sb} oa vss ob xb}]
foreach x [list [expr {$left - 0.8}] [expr {$right + 0.8}] [expr {$last + 0.8}]] { welltap midn vss $x $base 1 n }
set pbase [expr {$y + $split + 4 * $pitch + $clear}]
channel midp [expr {$pbase - $clear}] -1 {xa oa vdd ob {xb q qb}}

# pmos row and the latch's pmos, gates up, in one nwell with its taps
set left [expr {-[width $prow] / 2.0}]
set right [row $pbase -1 $left $prow]
foreach column $latch {
    lassign $column n p wn wp l
    device $p pfet_01v8 p $wp $l $latchx($n) $pbase -1
}
set ptop [expr {$pbase + [tall p 4]}]
rect nwell [expr {$left - 1.3}] [expr {$pbase - 0.31}] [expr {$last + 1.3}] [expr {$ptop + 0.2}]
foreach x [list [expr {$left - 0.8}] [expr {($right + $latchx(m13) - [half 0.15]) / 2.0}] [expr {$last + 0.8}]] {
    welltap midp vdd $x $pbase -1 p
}
channel pg [expr {$ptop + $clear}] 1 {q ob clk oa qb}

# wiring

# tail
foreach name {m1a m1b} { gate n1g $name clk }
sd n1sd m1a left vss; sd n1sd m1a right tail
sd n1sd m1b left tail; sd n1sd m1b right vss

# input pair
sd n2sd m2a left tail; sd n2sd m2a right xa; gate n2g m2a in
sd n2sd m3a left tail; sd n2sd m3a right xb; gate n2g m3a vref
sd n2sd m3b left xb; sd n2sd m3b right tail; gate n2g m3b vref
sd n2sd m2b left xa; sd n2sd m2b right tail; gate n2g m2b in

# nmos cross pair
sd midn m4a left xa; sd midn m4a right oa; gate n3g m4a ob
sd midn m5a left xb; sd midn m5a right ob; gate n3g m5a oa
sd midn m5b left ob; sd midn m5b right xb; gate n3g m5b oa
sd midn m4b left oa; sd midn m4b right xa; gate n3g m4b ob

# dummies, every terminal on the rail
foreach {chan gchan names} {n2sd n2g {d1 d2} midn n3g {d3 d4}} {
    foreach name $names {
        sd $chan $name left vss; sd $chan $name right vss; gate $gchan $name vss
    }
}

# pmos row: reset switches outside, cross pair inside
sd midp m10 left vdd; sd midp m10 right xa; gate pg m10 clk
sd midp m8 left vdd; sd midp m8 right oa; gate pg m8 clk
sd midp m6 left vdd; sd midp m6 right oa; gate pg m6 ob
sd midp m7 left ob; sd midp m7 right vdd; gate pg m7 oa
sd midp m9 left ob; sd midp m9 right vdd; gate pg m9 clk
sd midp m11 left xb; sd midp m11 right vdd; gate pg m11 clk

# sr latch, sources outward from its centre as in the strongarm
foreach {n p out ngate pgate} {m13 m12 sa oa oa m19 m18 qb sa ob m21 m20 qb q q
                                m23 m22 q qb qb m17 m16 q sb oa m15 m14 sb ob ob} {
    if {$latchx($n) > $centre} { lassign {right left} source drain } else { lassign {left right} source drain }
    sd midp $p $source vdd
    gate pg $p $pgate
    if {$n in {m17 m19}} {
        sd n3g $n $source vss; sd n3g $n $drain $out; gate midn $n $ngate
        sd midp $p $drain $out
        continue
    }
    sd midn $n $source vss
    if {$out in {sa sb}} { drains midn $n $p $drain $out } else { drains midp $n $p $drain $out }
    gate n3g $n $ngate
}

# risers, a and b at mirrored x
riser vss $edge {n1sd n2sd n2g n3g midn}
riser vdd $edge {midp} [expr {$track(midp,vdd) + 1.0}]
riser tail 0 {n1sd n2sd}
riser xa -1.2 {n2sd midn midp}
riser xb 1.2 {n2sd midn midp}
riser oa -2.4 {n3g midn midp pg}
riser ob 2.4 {n3g midn midp pg}
riser qb [expr {($latchx(m19) + $latchx(m21)) / 2.0}] {n3g midp pg}
riser q [expr {($latchx(m23) + $latchx(m17)) / 2.0}] {n3g midp pg}

# feedthrough caps over the pmos row, mirrored; the bottom plate (met3) takes in or vref
# straight from its riser, the top plate (met4) takes clk by a met4 strap up from the clock lane,
# so unrelated met3 keeps its 1.34 from the cap
set capy [expr {$track(pg,qb) + 3.5}]
set cap [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 3 l 3]
load sampler
foreach {name side net} {ck1 -1 in ck2 1 vref} {
    set x [expr {$side * 4.0}]
    box [um $x] [um $capy] [um $x] [um $capy]
    getcell $cap child 0 0 parent [um $x] [um $capy]
    identify $name
    if {$side > 0} { sideways }
    riser $net [expr {$side * 3.6}] {n2g} [expr {$capy - 1.5}]
    set pad [expr {$side * 5.0}]
    set y $track(pg,clk)
    riser clk $pad {n1g pg}
    rect metal4 [expr {$pad - 0.2}] [expr {$y - 0.2}] [expr {$pad + 0.2}] $capy
    rect via3 [expr {$pad - 0.16}] [expr {$y - 0.16}] [expr {$pad + 0.16}] [expr {$y + 0.16}]
}

lanes

# ports on their risers, in the order of the schematic
pin vdd midp $edge
pin vss n1sd $edge
pin in n2g -3.6
pin vref n2g 3.6
pin clk n1g -5.0
pin q n3g [expr {($latchx(m23) + $latchx(m17)) / 2.0}]
pin qb n3g [expr {($latchx(m19) + $latchx(m21)) / 2.0}]

select top cell
gds write $gds
quit -noprompt
