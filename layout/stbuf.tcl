# strobe buffer, drawn with the kit's device generators
#
# Four device rows, each with its source/drain channel of metal2 tracks below it and its gate
# channel above it. Every terminal drops a straight metal1 stub onto its net's track, and a net
# that sits in more than one channel is joined by a vertical metal3 trunk. Nothing else routes.
#
# Rows A (nmos) and B (pmos) hold the strobe paths, st on the left and stb on the right, drawn as
# mirror images about the centre line. The gate latch and the enable latch sit in the middle, each
# beside the gating devices that its output drives (opb on the st side, enb on the stb side), so
# both gating nets are short. enb is the critical one: the enable latch must set within half a UI
# of the first st rise, and wire on enb delays the first stb rise of a burst. The input inverter
# and the pass gate sit beside the gates they drive, because wire on ind slows stb more than the
# same wire on inb slows st; the input crosses the two latches to reach both.
# Each strobe node's loads sit beside its driver, mirrored by the matching loads of the other
# strobe (st0's dummy pair and stb0's close, st1's idle timer and stb1's counter). st's enable
# transistors sit on the enable latch's side of the centre, and stb's dummy pair in the mirrored
# place beside the gate latch, so both output nets cross the centre by the same length.
# The close's stack and inverters sit beside its stb0 transistors, because its delay is the
# charge on kd, kx1 and kx2 over a starved current; the rest of the idle timer sits in the
# mirrored place on the st side, with a tap to even the two lengths. Rows C (nmos) and D (pmos)
# hold the counter.

set cell stbuf

# name type w l drain gate source
set devices {
  M1    p 2    0.15 inb    in     vdd
  M2    n 1    0.15 inb    in     vss
  M3    n 0.6  0.15 ind    vdd    in
  M4    p 1.2  0.15 ind    vss    in
  M5    p 2    0.15 ou     gate   vdd
  M6    p 2    0.15 opb    op     ou
  M7    p 2    0.15 opb    kb     ou
  M8    p 2    0.15 opb    idb    ou
  M9    n 1    0.15 opb    gate   vss
  M10   n 1    0.15 opb    op     od1
  M11   n 1    0.15 od1    kb     od2
  M12   n 1    0.15 od2    idb    vss
  M13   p 1    0.15 op     opb    vdd
  M14   n 0.5  0.15 op     opb    vss
  M15   p 1    0.15 enb    op     vdd
  M16   p 1    0.15 eu     st     vdd
  M17   p 1    0.15 enb    en     eu
  M43   p 1    0.15 enb    kb     vdd
  M18   n 1.2  0.15 enb    op     ee
  M44   n 1.2  0.15 ee     kb     ed
  M19   n 1.2  0.15 ed     st     vss
  M20   n 1.2  0.15 ed     en     vss
  M21   p 0.84 0.15 en     enb    vdd
  M22   n 0.42 0.15 en     enb    vss
  M23   p 3    0.15 px1    opb    vdd
  M24   p 3    0.15 st0    inb    px1
  M25   n 1    0.15 st0    opb    vss
  M26   n 1    0.15 st0    inb    vss
  M27   p 3    0.15 px2    enb    vdd
  M28   p 3    0.15 stb0   ind    px2
  M29   n 1    0.15 stb0   enb    vss
  M30   n 1    0.15 stb0   ind    vss
  M31   p 2.7  0.15 st1    st0    vdd
  M32   n 2.7  0.15 st1    st0    vss
  M33   p 3.5  0.15 st     st1    vdd
  M34   n 2.5  0.15 st     st1    vss
  M35   p 2.7  0.15 stb1   stb0   vdd
  M36   n 2.7  0.15 stb1   stb0   vss
  M37   p 3.5  0.15 stb    stb1   vdd
  M38   n 2.5  0.15 stb    stb1   vss
  M39   p 1    0.15 vdd    st0    vdd
  M40   n 1    0.15 vss    st0    vss
  M41   p 1    0.15 vdd    stb    vdd
  M42   n 1.2  0.15 vss    stb    vss
  MC1P  p 0.84 0.15 cc     stb1   vdd
  MC1N  n 0.42 0.15 cc     stb1   vss
  MC2P  p 0.84 0.15 ccb    cc     vdd
  MC2N  n 0.42 0.15 ccb    cc     vss
  MA1   n 0.42 0.15 ma_m   cc     nbq
  MA2   p 0.42 0.15 ma_m   ccb    nbq
  MA3   p 0.42 0.15 ma_mb  ma_m   vdd
  MA4   p 0.42 0.15 ma_mb  op     vdd
  MA5   n 0.6  0.15 ma_mb  ma_m   ma_x
  MA6   n 0.6  0.15 ma_x   op     vss
  MA7   p 0.42 0.15 ma_mf  ma_mb  vdd
  MA8   n 0.42 0.15 ma_mf  ma_mb  vss
  MA9   n 0.42 0.15 ma_m   ccb    ma_mf
  MA10  p 0.42 0.15 ma_m   cc     ma_mf
  MA11  n 0.42 0.15 ma_s   ccb    ma_mb
  MA12  p 0.42 0.15 ma_s   cc     ma_mb
  MA13  p 0.84 0.15 ma_y   ma_s   vdd
  MA14  p 0.84 0.15 qa     opb    ma_y
  MA15  n 0.42 0.15 qa     ma_s   vss
  MA16  n 0.42 0.15 qa     opb    vss
  MA17  p 0.42 0.15 ma_sf  qa     vdd
  MA18  n 0.42 0.15 ma_sf  qa     vss
  MA19  n 0.42 0.15 ma_s   cc     ma_sf
  MA20  p 0.42 0.15 ma_s   ccb    ma_sf
  MB1   n 0.42 0.15 mb_m   cc     qa
  MB2   p 0.42 0.15 mb_m   ccb    qa
  MB3   p 0.42 0.15 mb_mb  mb_m   vdd
  MB4   p 0.42 0.15 mb_mb  op     vdd
  MB5   n 0.6  0.15 mb_mb  mb_m   mb_x
  MB6   n 0.6  0.15 mb_x   op     vss
  MB7   p 0.42 0.15 mb_mf  mb_mb  vdd
  MB8   n 0.42 0.15 mb_mf  mb_mb  vss
  MB9   n 0.42 0.15 mb_m   ccb    mb_mf
  MB10  p 0.42 0.15 mb_m   cc     mb_mf
  MB11  n 0.42 0.15 mb_s   ccb    mb_mb
  MB12  p 0.42 0.15 mb_s   cc     mb_mb
  MB13  p 0.84 0.15 mb_y   mb_s   vdd
  MB14  p 0.84 0.15 qb     opb    mb_y
  MB15  n 0.42 0.15 qb     mb_s   vss
  MB16  n 0.42 0.15 qb     opb    vss
  MB17  p 0.42 0.15 mb_sf  qb     vdd
  MB18  n 0.42 0.15 mb_sf  qb     vss
  MB19  n 0.42 0.15 mb_s   cc     mb_sf
  MB20  p 0.42 0.15 mb_s   ccb    mb_sf
  MD1P  p 0.84 0.15 nbq    qb     vdd
  MD1N  n 0.42 0.15 nbq    qb     vss
  MD3   p 0.84 0.15 au     qa     vdd
  MD4   p 0.84 0.15 arm    nbq    au
  MD5   n 0.42 0.15 arm    qa     vss
  MD6   n 0.42 0.15 arm    nbq    vss
  MK1   p 1    0.15 kd     arm    vdd
  MK2   p 1    0.15 kd     stb0   vdd
  MK3   n 1    0.15 kd     arm    kx1
  MK4   n 1    0.15 kx1    stb0   kx2
  MK5   n 1.5  1    kx2    dbias  vss
  MK6P  p 2    0.15 k      kd     vdd
  MK6N  n 0.42 0.15 k      kd     vss
  MK7P  p 2    0.15 kb     k      vdd
  MK7N  n 1    0.15 kb     k      vss
  MI1   p 0.84 0.15 tb     st1    vdd
  MI2   n 0.42 0.15 tb     st1    ix1
  MI3   n 0.42 1    ix1    dbias  vss
  MI4P  p 0.84 0.15 tbb    tb     vdd
  MI4N  n 0.42 0.15 tbb    tb     vss
  MI5P  p 0.84 0.15 idb    tbb    vdd
  MI5N  n 0.42 0.15 idb    tbb    vss
}

# the 28 um and 10 um output devices are eight and four copies, the 5.4 um second stage two
# copies, so that no row is taller than 3.5 um; each copy has its own place below
set rows {
  A n {tap M34 M34 tap M34 M34 tap MI5N MI4N MI3 tap M32 MI2 M40 tap M25 M26 M2 tap M9 M10 M11 M12 M14 M42 tap M19 M20 M44 M18 M22 tap M3 M30 M29 tap MK4 MC1N M36 MK3 MK5 MK6N MK7N tap M38 M38 tap M38 M38 tap}
  B p {tap M33 M33 M33 M33 tap M33 M33 M33 M33 tap MI5P MI4P tap M31 M31 MI1 M39 tap M23 M24 M1 tap M8 M7 M6 M5 M13 M41 tap M16 M17 M21 M15 M43 tap M4 M28 M27 tap MK2 MC1P M35 M35 MK1 MK6P MK7P tap M37 M37 M37 M37 tap M37 M37 M37 M37 tap}
  C n {tap MA6 MA5 MA8 MA9 MA1 MA11 tap MA15 MA16 MA18 MA19 tap MB1 MB5 MB6 MB8 tap MB9 MB11 MB15 MB16 tap MB18 MB19 MD1N MD5 MD6 tap MC2N tap}
  D p {tap MA4 MA3 MA7 MA10 MA2 MA12 tap MA20 MA13 MA14 MA17 tap MB2 MB3 MB4 MB7 tap MB10 MB12 MB20 MB13 MB14 MB17 tap MD1P MD3 MD4 tap MC2P tap}
}

set ports {vdd vss in gate dbias st stb}
set power {vdd vss}
# strobe nets whose trunks are drawn to equal length, the pairs whose trunks mirror, and those
# with empty or grounded slots beside their trunks
set matched {{st stb} {st1 stb1} {st0 stb0}}
set mirrored {{st stb} {st1 stb1} {st0 stb0} {inb ind} {opb enb} {tb cc}}
set spaced {st st1 st0 inb}
set shielded {st st1 st0}
set shields {}

# rules in use, um
set gap 0.6
set tapw 0.41
set track_space 0.3
set signal_width 0.3
set power_width 0.8
set trunk_pitch 0.8
set trunk_width 0.4
set power_trunk_width 1.6

proc ongrid {v} {return [format %.3f [expr {round($v * 200.0) / 200.0}]]}
proc boxum {x0 y0 x1 y1} {
    box [ongrid $x0]um [ongrid $y0]um [ongrid $x1]um [ongrid $y1]um
}
proc rect {layer x0 y0 x1 y1} {
    boxum $x0 $y0 $x1 $y1
    paint $layer
}
proc square {layer x y half} {rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]}

foreach {name type w l d g s} $devices {
    set dev($name) [list $type $w $l $d $g $s]
}

drc off
snap internal
file delete -force $cell.mag
load $cell -silent
box 0 0 0 0

# row widths, every row centred on x = 0 so that the two strobe halves mirror
set widest 0
foreach {row type items} $rows {
    set width 0
    foreach item $items {
        if {$item eq "tap"} {set iw $tapw} else {set iw [expr {[lindex $dev($item) 2] + 0.58}]}
        set width [expr {$width + $iw + $gap}]
    }
    set rowwidth($row) [expr {$width - $gap}]
    if {$rowwidth($row) > $widest} {set widest $rowwidth($row)}
}

# terminals: channel net x, per row
set channels {}
foreach {row type items} $rows {
    set x [expr {-$rowwidth($row) / 2.0}]
    set count($row) {}
    set placed($row) {}
    foreach item $items {
        if {$item eq "tap"} {
            set xc [expr {$x + $tapw / 2.0}]
            lappend placed($row) [list tap $xc]
            lappend term($row,sd) [list [expr {$type eq "n" ? "vss" : "vdd"}] $xc]
            set x [expr {$x + $tapw + $gap}]
            continue
        }
        lassign $dev($item) t w l d g s
        set dw [expr {$l + 0.58}]
        set xl [expr {$x + 0.145}]
        set xr [expr {$x + $dw - 0.145}]
        set xc [expr {$x + $dw / 2.0}]
        # right of the centre line the drain goes right, as the mirror image of the left half
        if {$xc > 0} {lassign [list $s $d] d s}
        set index [expr {[llength [lsearch -all $count($row) $item]] + 1}]
        lappend count($row) $item
        set inst [expr {$index == 1 ? $item : "${item}_$index"}]
        lappend placed($row) [list $inst $item $x]
        lappend term($row,sd) [list $d $xl] [list $s $xr]
        lappend term($row,g) [list $g $xc]
        set x [expr {$x + $dw + $gap}]
    }
    lappend channels $row,sd $row,g
}

# tracks: one per net and channel, in order of the net's mean x
foreach ch $channels {
    set nets {}
    foreach t $term($ch) {
        lassign $t net x
        lappend at($ch,$net) $x
        if {[lsearch $nets $net] < 0} {lappend nets $net}
    }
    set keyed {}
    foreach net $nets {
        set sum 0
        foreach x $at($ch,$net) {set sum [expr {$sum + $x}]}
        lappend keyed [list $net [expr {$sum / [llength $at($ch,$net)]}]]
    }
    set tracks($ch) {}
    foreach k [lsort -real -index 1 $keyed] {lappend tracks($ch) [lindex $k 0]}
    foreach net $tracks($ch) {lappend present($net) $ch}
}

# trunks: power at both sides, every other net with more than one channel (or a port) in
# the free slot nearest its mean x
set edge [expr {$widest / 2.0}]
set trunks(vss) [list [expr {-$edge - 1.5}] [expr {$edge + 1.5}]]
set trunks(vdd) [list [expr {-$edge - 3.7}] [expr {$edge + 3.7}]]
set wanted {}
foreach net [array names present] {
    if {[lsearch $power $net] >= 0} continue
    if {[llength $present($net)] < 2 && [lsearch $ports $net] < 0} continue
    set sum 0
    set n 0
    foreach ch $present($net) {
        foreach x $at($ch,$net) {set sum [expr {$sum + $x}]; incr n}
    }
    lappend wanted [list $net [expr {$sum / $n}]]
}

# the strobe pairs take mirrored slots first, with the slots beside them left empty (or grounded)
# so that no other net's trunk couples into one side only
set slots [list [ongrid 0]]
for {set x $trunk_pitch} {$x < $edge - 0.3} {set x [expr {$x + $trunk_pitch}]} {
    lappend slots [ongrid $x] [ongrid [expr {-$x}]]
}

# the input sits on the centre line, between its two paths
set trunks(in) [list [ongrid 0]]
set slots [lreplace $slots 0 0]
foreach pair $mirrored {
    lassign $pair left right
    set entry [lsearch -exact -inline -index 0 $wanted $left]
    if {$entry eq ""} continue
    set mean [lindex $entry 1]
    set best ""
    foreach x $slots {
        if {$x >= 0} continue
        set m [ongrid [expr {-$x}]]
        set near [list [ongrid [expr {$x - $trunk_pitch}]] [ongrid [expr {$x + $trunk_pitch}]] \
            [ongrid [expr {$m - $trunk_pitch}]] [ongrid [expr {$m + $trunk_pitch}]]]
        set free 1
        if {[lsearch $spaced $left] < 0} {set near {}}
        foreach n [concat $x $m $near] {if {[lsearch $slots $n] < 0} {set free 0}}
        if {!$free} continue
        if {$best eq "" || abs($x - $mean) < abs($best - $mean)} {set best $x}
    }
    if {$best eq ""} {error "no mirrored trunk slots left for $left and $right"}
    set m [ongrid [expr {-$best}]]
    set trunks($left) [list $best]
    set trunks($right) [list $m]
    if {[lsearch $shielded $left] >= 0} {
        lappend shields [list [ongrid [expr {$best - $trunk_pitch}]] $left] [list [ongrid [expr {$best + $trunk_pitch}]] $left]
        lappend shields [list [ongrid [expr {$m - $trunk_pitch}]] $right] [list [ongrid [expr {$m + $trunk_pitch}]] $right]
    }
    set taken [list $best $m]
    if {[lsearch $spaced $left] >= 0} {
        lappend taken [ongrid [expr {$best - $trunk_pitch}]] [ongrid [expr {$best + $trunk_pitch}]] \
            [ongrid [expr {$m - $trunk_pitch}]] [ongrid [expr {$m + $trunk_pitch}]]
    }
    foreach n $taken {
        set i [lsearch $slots $n]
        if {$i >= 0} {set slots [lreplace $slots $i $i]}
    }
}
foreach w [lsort -real -index 1 $wanted] {
    lassign $w net mean
    if {[info exists trunks($net)]} continue
    set best -1
    set bestd 1e9
    for {set i 0} {$i < [llength $slots]} {incr i} {
        set d [expr {abs([lindex $slots $i] - $mean)}]
        if {$d < $bestd} {set bestd $d; set best $i}
    }
    if {$best < 0} {error "no trunk slot left for $net"}
    set trunks($net) [list [lindex $slots $best]]
    set slots [lreplace $slots $best $best]
}

# tracks share a height where their spans leave 0.8 um between them
foreach ch $channels {
    set spans {}
    foreach net $tracks($ch) {
        set xs $at($ch,$net)
        if {[info exists trunks($net)]} {set xs [concat $xs $trunks($net)]}
        lappend spans [list $net [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
    }
    set lanes {}
    foreach segment [lsort -real -index 1 $spans] {
        lassign $segment net x0 x1
        set power_net [expr {[lsearch $power $net] >= 0}]
        set found -1
        for {set i 0} {$i < [llength $lanes]} {incr i} {
            lassign [lindex $lanes $i] end kind
            if {!$power_net && $kind eq "s" && $end + 0.8 < $x0} {set found $i; break}
        }
        if {$found < 0} {
            lappend lanes [list $x1 [expr {$power_net ? "p" : "s"}] $net]
            set lane($ch,$net) [expr {[llength $lanes] - 1}]
        } else {
            lset lanes $found [list $x1 s]
            set lane($ch,$net) $found
        }
        set nlanes($ch) [llength $lanes]
        set lanekind($ch,$lane($ch,$net)) [expr {$power_net ? "p" : "s"}]
    }
}

# vertical stack: channel, row, channel, ... from the bottom
set y 0.0
foreach {row type items} $rows {
    foreach part {sd g} {
        set ch $row,$part
        if {$part eq "g"} {
            set wmax 0
            foreach p $placed($row) {
                if {[lindex $p 0] ne "tap"} {
                    set w [lindex $dev([lindex $p 1]) 1]
                    if {$w > $wmax} {set wmax $w}
                }
            }
            set yb($row) [expr {$y + 0.9}]
            set y [expr {$yb($row) + $wmax + 0.32 + 0.085 + 0.6}]
        }
        set y [expr {$y + 0.3}]
        for {set i 0} {$i < $nlanes($ch)} {incr i} {
            set tw [expr {$lanekind($ch,$i) eq "p" ? $power_width : $signal_width}]
            set laney($i) [expr {$y + $tw / 2.0}]
            set y [expr {$y + $tw + $track_space}]
        }
        foreach net $tracks($ch) {
            set ty($ch,$net) $laney($lane($ch,$net))
            set twidth($ch,$net) [expr {[lsearch $power $net] >= 0 ? $power_width : $signal_width}]
        }
    }
}
set ytop $y

# devices
foreach {row type items} $rows {
    foreach p $placed($row) {
        if {[lindex $p 0] eq "tap"} continue
        lassign $p inst item x
        lassign $dev($item) t w l
        if {$t eq "n"} {
            boxum $x [expr {$yb($row) - 0.13}] $x [expr {$yb($row) - 0.13}]
            magic::gencell sky130::sky130_fd_pr__nfet_01v8 $inst w $w l $l nf 1 m 1 guard 0 \
                topc 1 botc 0 full_metal 1 viasrc 0 viadrn 0 viagate 0
        } else {
            boxum [expr {$x - 0.18}] [expr {$yb($row) - 0.31}] [expr {$x - 0.18}] [expr {$yb($row) - 0.31}]
            magic::gencell sky130::sky130_fd_pr__pfet_01v8 $inst w $w l $l nf 1 m 1 guard 0 \
                topc 1 botc 0 full_metal 1 viasrc 0 viadrn 0 viagate 0
        }
    }
}

# stubs and taps
foreach {row type items} $rows {
    set sd $row,sd
    set gc $row,g
    set ybr $yb($row)
    foreach p $placed($row) {
        if {[lindex $p 0] eq "tap"} {
            set xc [lindex $p 1]
            set net [expr {$type eq "n" ? "vss" : "vdd"}]
            set tapdiff [expr {$type eq "n" ? "psd" : "nsd"}]
            set tapcont [expr {$type eq "n" ? "psc" : "nsc"}]
            rect $tapdiff [expr {$xc - $tapw / 2.0}] $ybr [expr {$xc + $tapw / 2.0}] [expr {$ybr + 0.5}]
            rect $tapcont [expr {$xc - 0.085}] [expr {$ybr + 0.165}] [expr {$xc + 0.085}] [expr {$ybr + 0.335}]
            rect locali [expr {$xc - 0.085}] [expr {$ybr - 0.285}] [expr {$xc + 0.085}] [expr {$ybr + 0.415}]
            square mcon $xc [expr {$ybr - 0.2}] 0.085
            rect metal1 [expr {$xc - 0.13}] [expr {$ty($sd,$net) - 0.16}] [expr {$xc + 0.13}] [expr {$ybr - 0.055}]
            square via1 $xc $ty($sd,$net) 0.13
            continue
        }
        lassign $p inst item x
        lassign $dev($item) t w l d g s
        set dw [expr {$l + 0.58}]
        set xl [expr {$x + 0.145}]
        set xr [expr {$x + $dw - 0.145}]
        set xc [expr {$x + $dw / 2.0}]
        if {$xc > 0} {lassign [list $s $d] d s}
        foreach {net xs} [list $d $xl $s $xr] {
            square mcon $xs [expr {$ybr + 0.2}] 0.085
            rect metal1 [expr {$xs - 0.13}] [expr {$ty($sd,$net) - 0.16}] [expr {$xs + 0.13}] [expr {$ybr + 0.345}]
            square via1 $xs $ty($sd,$net) 0.13
        }
        set yg [expr {$ybr + $w + ($t eq "n" ? 0.275 : 0.32)}]
        square mcon $xc $yg 0.085
        rect metal1 [expr {$xc - 0.13}] [expr {$yg - 0.145}] [expr {$xc + 0.13}] [expr {$ty($gc,$g) + 0.16}]
        square via1 $xc $ty($gc,$g) 0.13
    }
    if {$type eq "p"} {
        set wmax 0
        foreach p $placed($row) {
            if {[lindex $p 0] ne "tap"} {
                set w [lindex $dev([lindex $p 1]) 1]
                if {$w > $wmax} {set wmax $w}
            }
        }
        rect nwell [expr {-$rowwidth($row) / 2.0 - 0.4}] [expr {$ybr - 0.4}] \
            [expr {$rowwidth($row) / 2.0 + 0.4}] [expr {$ybr + $wmax + 0.65}]
    }
}

# tracks and their trunk vias
foreach ch $channels {
    foreach net $tracks($ch) {
        set xs $at($ch,$net)
        if {[info exists trunks($net)]} {set xs [concat $xs $trunks($net)]}
        set x0 [tcl::mathfunc::min {*}$xs]
        set x1 [tcl::mathfunc::max {*}$xs]
        set h [expr {$twidth($ch,$net) / 2.0}]
        set extra [expr {[lsearch $power $net] >= 0 ? 0.8 : 0.25}]
        rect metal2 [expr {$x0 - $extra}] [expr {$ty($ch,$net) - $h}] [expr {$x1 + $extra}] [expr {$ty($ch,$net) + $h}]
        if {[info exists trunks($net)]} {
            foreach tx $trunks($net) {
                if {[lsearch $power $net] >= 0} {
                    rect via2 [expr {$tx - 0.6}] [expr {$ty($ch,$net) - 0.3}] [expr {$tx + 0.6}] [expr {$ty($ch,$net) + 0.3}]
                } else {
                    square via2 $tx $ty($ch,$net) 0.14
                }
                lappend span($net) $ty($ch,$net)
            }
        }
    }
}

# matched strobe trunks span the union of both
foreach pair $matched {
    lassign $pair a b
    set both [concat $span($a) $span($b)]
    set span($a) $both
    set span($b) $both
}

# idle timer capacitor above the top channel on the st side, bottom plate on the left vss trunk
set mimx [expr {[lindex $trunks(vss) 0] - $power_trunk_width / 2.0}]
set mimy [expr {$ytop + 1.5}]
boxum $mimx $mimy $mimx $mimy
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 CI w 4 l 4
lappend span(vss) [expr {$mimy + 2.2}]

# its top plate reaches the tb trunk on metal4
set tbx [lindex $trunks(tb) 0]
set tbv [expr {[tcl::mathfunc::max {*}$span(tb)] + 0.6}]
lappend span(tb) $tbv
square via3 $tbx $tbv 0.16
rect metal4 [expr {min($tbx, $mimx + 1.8) - 0.2}] [expr {$tbv - 0.2}] [expr {max($tbx, $mimx + 2.2) + 0.2}] [expr {$tbv + 0.2}]
rect metal4 [expr {$mimx + 1.8}] [expr {$tbv - 0.2}] [expr {$mimx + 2.2}] [expr {$mimy + 2.2}]

# trunks
foreach net [array names trunks] {
    set ys $span($net)
    set y0 [expr {[tcl::mathfunc::min {*}$ys] - 0.4}]
    set y1 [expr {[tcl::mathfunc::max {*}$ys] + 0.4}]
    set hw [expr {([lsearch $power $net] >= 0 ? $power_trunk_width : $trunk_width) / 2.0}]
    foreach tx $trunks($net) {
        rect metal3 [expr {$tx - $hw}] $y0 [expr {$tx + $hw}] $y1
    }
    set mid($net) [expr {($y0 + $y1) / 2.0}]
}

# grounded metal3 beside each strobe trunk, tied to the vss track of row A's channel, keeps the
# logic's trunks from coupling into one path only
foreach shield $shields {
    lassign $shield x net
    set y0 [expr {min([tcl::mathfunc::min {*}$span($net)], $ty(A,sd,vss)) - 0.4}]
    set y1 [expr {[tcl::mathfunc::max {*}$span($net)] + 0.4}]
    rect metal3 [expr {$x - $trunk_width / 2.0}] $y0 [expr {$x + $trunk_width / 2.0}] $y1
    square via2 $x $ty(A,sd,vss) 0.14
}

# ports on the trunks
set index 1
foreach net $ports {
    set tx [lindex $trunks($net) 0]
    square metal3 $tx $mid($net) 0.15
    label $net c metal3
    port make $index
    incr index
}

select top cell
drc on
drc catchup
set errors [drc list count total]
puts "drc errors: $errors"
save $cell
gds write $cell.gds
quit -noprompt
