# read sampler: strongarm latch, its sr latch and the two feedthrough caps, drawn with the kit's generators
# every mos is one finger with its own guard ring and its gate contact on top only, so the
# source and drain strips run straight down into the channel below the row and the gate runs up
# into the channel above; channels carry horizontal met2 tracks, met3 risers join the channels

set gds [lindex $argv end]
drc off
cellname create sampler
load sampler

# device geometry of the generators, gate contact on top only
# nfet: diffusion lowered by 0.155, gate pad 0.16 above it, ring 0.715 beyond the gate width
# pfet: 0.18, 0.205, 0.74
array set shift {n 0.155 p 0.18}
array set padgap {n 0.16 p 0.205}
array set ringgap {n 0.715 p 0.74}
set gap 0.5

proc um {value} { return "[format %.3f $value]um" }

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# place a one-finger device with the bottom of its guard ring at base
proc device {name model kind w l x base} {
    global dev shift padgap ringgap
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__$model w $w l $l nf 1 \
        topc 1 botc 0 viagl 100 viagr 0 viagt 0 viagb 0 guard 1]
    load sampler
    set ring [expr {$w / 2.0 + $ringgap($kind)}]
    set y [expr {$base + $ring}]
    box [um $x] [um $y] [um $x] [um $y]
    getcell $cell child 0 0 parent [um $x] [um $y]
    identify $name
    set strip [expr {$l / 2.0 + 0.145}]
    set dev($name,left) [expr {$x - $strip}]
    set dev($name,right) [expr {$x + $strip}]
    set dev($name,gate) $x
    set dev($name,ring) [expr {$x - $l / 2.0 - 0.715}]
    set dev($name,bottom) [expr {$y - $w / 2.0 - $shift($kind) + 0.1}]
    set dev($name,pad) [expr {$y + $w / 2.0 - $shift($kind) + $padgap($kind) + 0.115}]
    set dev($name,ringbottom) [expr {$base + 0.3}]
    set dev($name,top) [expr {$base + 2.0 * $ring}]
    set dev($name,half) [expr {$l / 2.0 + 0.98}]
}

# a row of devices left to right from x, gap apart; returns the right edge
proc row {base x list} {
    global dev gap
    foreach item $list {
        lassign $item name model kind w l
        set half [expr {$l / 2.0 + 0.98}]
        set x [expr {$x + $half}]
        device $name $model $kind $w $l $x $base
        set x [expr {$x + $half + $gap}]
    }
    return [expr {$x - $gap}]
}

proc width {list} {
    global gap
    set total [expr {-$gap}]
    foreach item $list {
        set total [expr {$total + [lindex $item 4] + 1.96 + $gap}]
    }
    return $total
}

# tracks: one met2 line a net in each channel, pitch 0.8
proc channel {name top direction nets} {
    global track
    set y $top
    foreach net $nets {
        set track($name,$net) $y
        set track($name,$net,x) {}
        set y [expr {$y + $direction * 0.8}]
    }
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

# source or drain strip down to its track
proc sd {chan name side net} {
    global dev track
    set x $dev($name,$side)
    set y $track($chan,$net)
    rect metal1 [expr {$x - 0.115}] [expr {$y - 0.16}] [expr {$x + 0.115}] $dev($name,bottom)
    via1 $x $y
    mark $chan $net $x
}

# guard ring, from its metal1 side down to the supply track
proc tap {chan name net} {
    global dev track
    set x $dev($name,ring)
    set y $track($chan,$net)
    rect metal1 [expr {$x - 0.115}] [expr {$y - 0.16}] [expr {$x + 0.115}] $dev($name,ringbottom)
    via1 $x $y
    mark $chan $net $x
}

# gate pad up to its track
proc gate {chan name net} {
    global dev track
    set x $dev($name,gate)
    set y $track($chan,$net)
    rect metal1 [expr {$x - 0.13}] $dev($name,pad) [expr {$x + 0.13}] [expr {$y + 0.16}]
    via1 $x $y
    mark $chan $net $x
}

# met3 riser at x through the tracks of net in the channels listed, extended to reach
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

# paired nets get tracks of equal extent, so neither side of the latch sees more wire
array set partner {xa xb xb xa oa ob ob oa sa sb sb sa q qb qb q in vref vref in}

proc tracks {} {
    global track partner
    foreach key [array names track *,x] {
        lassign [split $key ,] chan net
        set xs $track($chan,$net,x)
        if {[info exists partner($net)] && [info exists track($chan,$partner($net),x)]} {
            set xs [concat $xs $track($chan,$partner($net),x)]
        }
        set xs [lsort -real $xs]
        set y $track($chan,$net)
        rect metal2 [expr {[lindex $xs 0] - 0.3}] [expr {$y - 0.2}] [expr {[lindex $xs end] + 0.3}] [expr {$y + 0.2}]
    }
}

proc pin {net chan x} {
    global track
    set y $track($chan,$net)
    set y [expr {$y + 0.4}]
    box [um $x] [um $y] [um $x] [um $y]
    label $net c metal3
    port make
}

# floorplan, bottom to top: tail, input pair, nmos cross pair with the latch's nmos, pmos row with
# the latch's pmos, then the caps; the strongarm is mirrored about x = 0, with every a device at -x
# and its b twin at +x, so each pair of wires is the mirror image of the other

# the input pair and the nmos cross pair are split in halves, placed a b b a (common centroid),
# with a dummy at each end so that every half sees the same neighbours

set nrow1 {{m1a nfet_01v8 n 8 0.15} {m1b nfet_01v8 n 8 0.15}}
set nrow2 {{d1 nfet_01v8_lvt n 6 0.3} {m2a nfet_01v8_lvt n 6 0.3} {m3a nfet_01v8_lvt n 6 0.3}
           {m3b nfet_01v8_lvt n 6 0.3} {m2b nfet_01v8_lvt n 6 0.3} {d2 nfet_01v8_lvt n 6 0.3}}
set nrow3 {{d3 nfet_01v8_lvt n 2.5 0.2} {m4a nfet_01v8_lvt n 2.5 0.2} {m5a nfet_01v8_lvt n 2.5 0.2}
           {m5b nfet_01v8_lvt n 2.5 0.2} {m4b nfet_01v8_lvt n 2.5 0.2} {d4 nfet_01v8_lvt n 2.5 0.2}}
set prow {{m10 pfet_01v8 p 1 0.15} {m8 pfet_01v8 p 1.5 0.15} {d5 pfet_01v8 p 1 0.2}
          {m6a pfet_01v8 p 1 0.2} {m7a pfet_01v8 p 1 0.2} {m7b pfet_01v8 p 1 0.2} {m6b pfet_01v8 p 1 0.2}
          {d6 pfet_01v8 p 1 0.2} {m9 pfet_01v8 p 1.5 0.15} {m11 pfet_01v8 p 1 0.15}}

# the sr latch stands right of the strongarm, its nmos under its pmos in columns
set lrown {{m13 nfet_01v8 n 1 0.15} {m15 nfet_01v8 n 1 0.15} {m17 nfet_01v8 n 2 0.15}
           {m19 nfet_01v8 n 2 0.15} {m21 nfet_01v8 n 0.42 0.3} {m23 nfet_01v8 n 0.42 0.3}}
set lrowp {{m12 pfet_01v8 p 1.5 0.15} {m14 pfet_01v8 p 1.5 0.15} {m16 pfet_01v8 p 4 0.15}
           {m18 pfet_01v8 p 4 0.15} {m20 pfet_01v8 p 0.42 0.3} {m22 pfet_01v8 p 0.42 0.3}}

set half [expr {[width $prow] / 2.0}]
set latch [expr {$half + 3.0}]

# row bases and channels
channel n1sd -0.6 -1 {tail vss}
set base 0.0
set right [row $base [expr {-[width $nrow1] / 2.0}] $nrow1]
set top [expr {$base + 2 * (8 / 2.0 + 0.715)}]
channel n1g [expr {$top + 0.6}] 1 {clk}

set base [expr {$top + 0.6 + 0.8 * 0 + 1.0 + 0.8 * 3 + 0.6}]
channel n2sd [expr {$base - 0.6}] -1 {tail xa xb vss}
row $base [expr {-[width $nrow2] / 2.0}] $nrow2
set top [expr {$base + 2 * (6 / 2.0 + 0.715)}]
channel n2g [expr {$top + 0.6}] 1 {in vref vss}

set base [expr {$top + 0.6 + 0.8 * 2 + 1.0 + 0.8 * 8 + 0.6}]
channel n3sd [expr {$base - 0.6}] -1 {vss xa xb oa ob sa sb q qb}
row $base [expr {-[width $nrow3] / 2.0}] $nrow3
set x $latch
foreach n $lrown p $lrowp {
    set column($n) [expr {max([lindex $n 4], [lindex $p 4]) / 2.0 + 0.98}]
}
foreach item $lrown {
    set name [lindex $item 0]
    set x [expr {$x + $column($item)}]
    set latchx($name) $x
    device $name [lindex $item 1] n [lindex $item 3] [lindex $item 4] $x $base
    set x [expr {$x + $column($item) + $gap}]
}
set top [expr {$base + 2 * (2.5 / 2.0 + 0.715)}]
channel n3g [expr {$top + 0.6}] 1 {vss oa ob sa sb q qb}

set base [expr {$top + 0.6 + 0.8 * 6 + 1.0 + 0.8 * 8 + 0.6}]
channel psd [expr {$base - 0.6}] -1 {vdd xa xb oa ob sa sb q qb}
row $base [expr {-$half}] $prow
foreach n $lrown p $lrowp {
    set name [lindex $p 0]
    device $name [lindex $p 1] p [lindex $p 3] [lindex $p 4] $latchx([lindex $n 0]) $base
}
set ptop [expr {$base + 2 * (4 / 2.0 + 0.74)}]
channel pg [expr {$ptop + 0.6}] 1 {vdd clk oa ob q qb}

# one nwell over the whole pmos row
rect nwell [expr {-$half - 0.2}] [expr {$base - 0.18}] [expr {$x + 0.2}] [expr {$ptop + 0.18}]

# tail
foreach name {m1a m1b} { gate n1g $name clk; tap n1sd $name vss }
sd n1sd m1a left vss; sd n1sd m1a right tail
sd n1sd m1b left tail; sd n1sd m1b right vss

# input pair
sd n2sd m2a left tail; sd n2sd m2a right xa; gate n2g m2a in
sd n2sd m3a left xb; sd n2sd m3a right tail; gate n2g m3a vref
sd n2sd m3b left tail; sd n2sd m3b right xb; gate n2g m3b vref
sd n2sd m2b left xa; sd n2sd m2b right tail; gate n2g m2b in

# nmos cross pair
sd n3sd m4a left xa; sd n3sd m4a right oa; gate n3g m4a ob
sd n3sd m5a left ob; sd n3sd m5a right xb; gate n3g m5a oa
sd n3sd m5b left xb; sd n3sd m5b right ob; gate n3g m5b oa
sd n3sd m4b left oa; sd n3sd m4b right xa; gate n3g m4b ob

# dummies, every terminal on the rail
foreach {chan gchan names} {n2sd n2g {d1 d2} n3sd n3g {d3 d4}} {
    foreach name $names {
        sd $chan $name left vss; sd $chan $name right vss; gate $gchan $name vss
    }
}
foreach name {d5 d6} { sd psd $name left vdd; sd psd $name right vdd; gate pg $name vdd }

foreach name {d1 m2a m3a m3b m2b d2} { tap n2sd $name vss }
foreach name {d3 m4a m5a m5b m4b d4 m13 m15 m17 m19 m21 m23} { tap n3sd $name vss }
foreach name {m10 m8 d5 m6a m7a m7b m6b d6 m9 m11 m12 m14 m16 m18 m20 m22} { tap psd $name vdd }

# pmos row: reset switches outside, cross pair inside
sd psd m10 left vdd; sd psd m10 right xa; gate pg m10 clk
sd psd m8 left vdd; sd psd m8 right oa; gate pg m8 clk
sd psd m6a left oa; sd psd m6a right vdd; gate pg m6a ob
sd psd m7a left vdd; sd psd m7a right ob; gate pg m7a oa
sd psd m7b left ob; sd psd m7b right vdd; gate pg m7b oa
sd psd m6b left vdd; sd psd m6b right oa; gate pg m6b ob
sd psd m9 left ob; sd psd m9 right vdd; gate pg m9 clk
sd psd m11 left xb; sd psd m11 right vdd; gate pg m11 clk

# sr latch
foreach {name out in} {m13 sa oa m15 sb ob m17 q sb m19 qb sa m21 qb q m23 q qb} {
    sd n3sd $name left vss; sd n3sd $name right $out; gate n3g $name $in
}
foreach {name out in} {m12 sa oa m14 sb ob m16 q oa m18 qb ob m20 qb q m22 q qb} {
    sd psd $name left vdd; sd psd $name right $out
    gate pg $name $in
}

# risers, a and b at mirrored x
set edge [expr {-$half - 1.0}]
riser vss $edge {n1sd n2sd n2g n3sd n3g}
riser vdd $edge {psd pg}
riser tail 0 {n1sd n2sd}
riser xa -1.2 {n2sd n3sd psd}
riser xb 1.2 {n2sd n3sd psd}
riser oa -3.6 {n3sd n3g psd pg}
riser ob 3.6 {n3sd n3g psd pg}
riser sa $latchx(m13) {n3sd n3g psd}
riser sb $latchx(m15) {n3sd n3g psd}
riser q $latchx(m17) {n3sd n3g psd pg}
riser qb $latchx(m19) {n3sd n3g psd pg}

# feedthrough caps over the pmos row, mirrored; the bottom plate (met3) takes in or vref
# straight from its riser, the top plate (met4) reaches clk through a via3 beside the cap;
# unrelated met3 keeps 1.34 from the cap
set capy [expr {$track(pg,qb) + 3.5}]
set cap [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 3 l 3]
load sampler
foreach {name side net} {ck1 -1 in ck2 1 vref} {
    set x [expr {$side * 5.0}]
    box [um $x] [um $capy] [um $x] [um $capy]
    getcell $cap child 0 0 parent [um $x] [um $capy]
    identify $name
    if {$side > 0} { sideways }
    riser $net [expr {$side * 4.8}] {n2g} [expr {$capy - 1.5}]
    set pad [expr {$side * 9.0}]
    riser clk $pad {n1g pg} $capy
    rect metal4 [expr {min($pad, $x + $side * 1.0) - 0.2}] [expr {$capy - 0.2}] [expr {max($pad, $x + $side * 1.0) + 0.2}] [expr {$capy + 0.2}]
    rect via3 [expr {$pad - 0.16}] [expr {$capy - 0.16}] [expr {$pad + 0.16}] [expr {$capy + 0.16}]
}

tracks

# ports on their risers, in the order of the schematic
pin vdd psd $edge
pin vss n1sd $edge
pin in n2g -4.8
pin vref n2g 4.8
pin clk n1g -9.0
pin q n3sd $latchx(m17)
pin qb n3sd $latchx(m19)

select top cell
gds write $gds
quit -noprompt
