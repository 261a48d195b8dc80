# strobe buffer, drawn with the kit's device generators
#
# Three rows of cmos pairs in the manner of a cell row. Each column holds an nmos and a pmos, one
# above the other; where both take the same gate the poly runs straight through from one to the
# other, so a stage's input needs one contact. The sources and drains of both devices face a
# channel between them, where an output joins nmos to pmos on one metal1 strip and leaves on a
# short metal2 track. Gate contacts face the channels above and below the row, which the next row
# shares. Nets that change channel take a short metal3 trunk across one device row.
#
# Row 1 holds the two strobe paths as mirror images about x = 0, st on the left and stb on the
# right. The input's inverter and pass gate sit on either side of the centre line, so the input is
# a few microns long and couples into both first stages alike. Every strobe node's loads sit in the
# column beside its driver, mirrored by the other strobe's matching load (st0's dummy pairs and
# stb0's close and latch inputs, the hold-down pairs of both, st1's idle timer and stb1's counter
# inverter).
# Row 2 holds the latches, turned over so that its pmos share the well of row 1. st's enable
# transistors and stb's dummy pair stand side by side at the centre line, so both output nets run
# about the same length. The enable latch follows them to the right, above the stb gating devices
# that enb drives, because enb must fall within half a ui of the first st rise after power-up.
# The gate latch lies on the left above the st gating devices. The close's delay stack sits at the
# right end near its stb0 transistors, since its delay is the charge on kd over a starved current,
# and the idle timer in the mirrored place on the left with its capacitor outside the rails. Row 3
# holds the counter, a stage to each side of its clock inverter, then the early arm, which reads
# the counter's master latches, and the close latch.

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
  M31   p 5.4  0.15 st1    st0    vdd
  M32   n 2.7  0.15 st1    st0    vss
  M33   p 7    0.15 st     st1    vdd
  M34   n 2.5  0.15 st     st1    vss
  M35   p 5.4  0.15 stb1   stb0   vdd
  M36   n 2.7  0.15 stb1   stb0   vss
  M37   p 7    0.15 stb    stb1   vdd
  M38   n 2.5  0.15 stb    stb1   vss
  M39   p 0.6  0.15 vdd    st0    vdd
  M40   n 0.6  0.15 vss    st0    vss
  M41   p 1    0.15 vdd    stb    vdd
  M42   n 1.2  0.15 vss    stb    vss
  M45   n 1.75 0.15 st0    k      xs
  M47   n 1.75 0.15 xs     gb     vss
  M46   n 1.75 0.15 stb0   k      xsb
  M48   n 1.75 0.15 xsb    gb     vss
  MC1P  p 2.5  0.15 cc     stb1   vdd
  MC1N  n 1.26 0.15 cc     stb1   vss
  MC2P  p 1.25 0.15 ccb    cc     vdd
  MC2N  n 0.63 0.15 ccb    cc     vss
  MA1   n 0.84 0.15 ma_m   cc     nbq
  MA2   p 0.84 0.15 ma_m   ccb    nbq
  MA3   p 0.84 0.15 ma_mb  ma_m   vdd
  MA4   p 0.84 0.15 ma_mb  op     vdd
  MA5   n 1.2  0.15 ma_mb  ma_m   ma_x
  MA6   n 1.2  0.15 ma_x   op     vss
  MA7   p 0.84 0.15 ma_mf  ma_mb  vdd
  MA8   n 0.84 0.15 ma_mf  ma_mb  vss
  MA9   n 0.84 0.15 ma_m   ccb    ma_mf
  MA10  p 0.84 0.15 ma_m   cc     ma_mf
  MA11  n 0.84 0.15 ma_s   ccb    ma_mb
  MA12  p 0.84 0.15 ma_s   cc     ma_mb
  MA13  p 1.68 0.15 ma_y   ma_s   vdd
  MA14  p 1.68 0.15 qa     opb    ma_y
  MA15  n 0.84 0.15 qa     ma_s   vss
  MA16  n 0.84 0.15 qa     opb    vss
  MA17  p 0.84 0.15 ma_sf  qa     vdd
  MA18  n 0.84 0.15 ma_sf  qa     vss
  MA19  n 0.84 0.15 ma_s   cc     ma_sf
  MA20  p 0.84 0.15 ma_s   ccb    ma_sf
  MB1   n 0.84 0.15 mb_m   cc     qa
  MB2   p 0.84 0.15 mb_m   ccb    qa
  MB3   p 0.84 0.15 mb_mb  mb_m   vdd
  MB4   p 0.84 0.15 mb_mb  op     vdd
  MB5   n 1.2  0.15 mb_mb  mb_m   mb_x
  MB6   n 1.2  0.15 mb_x   op     vss
  MB7   p 0.84 0.15 mb_mf  mb_mb  vdd
  MB8   n 0.84 0.15 mb_mf  mb_mb  vss
  MB9   n 0.84 0.15 mb_m   ccb    mb_mf
  MB10  p 0.84 0.15 mb_m   cc     mb_mf
  MB11  n 0.84 0.15 mb_s   ccb    mb_mb
  MB12  p 0.84 0.15 mb_s   cc     mb_mb
  MB13  p 1.68 0.15 mb_y   mb_s   vdd
  MB14  p 1.68 0.15 qb     opb    mb_y
  MB15  n 0.84 0.15 qb     mb_s   vss
  MB16  n 0.84 0.15 qb     opb    vss
  MB17  p 0.84 0.15 mb_sf  qb     vdd
  MB18  n 0.84 0.15 mb_sf  qb     vss
  MB19  n 0.84 0.15 mb_s   cc     mb_sf
  MB20  p 0.84 0.15 mb_s   ccb    mb_sf
  MD1P  p 1.68 0.15 nbq    qb     vdd
  MD1N  n 0.84 0.15 nbq    qb     vss
  MD3   p 1.68 0.15 au     qa     vdd
  MD4   p 1.68 0.15 arm    nbq    au
  MD5   n 0.84 0.15 arm    qa     vss
  MD6   n 0.84 0.15 arm    nbq    vss
  MD7N  n 0.84 0.15 early  cc     vss
  MD8N  n 0.84 0.15 early  ma_m   vss
  MD9N  n 0.84 0.15 early  mb_mb  vss
  MD7P  p 1.68 0.15 ea1    mb_mb  vdd
  MD8P  p 1.68 0.15 ea2    ma_m   ea1
  MD9P  p 1.68 0.15 early  cc     ea2
  ML1   n 0.5  0.15 clb    stb0   ls
  ML2   n 1    0.15 ls     early  vss
  ML3   n 1    0.15 ls     arm    vss
  ML4   n 0.84 0.15 clb    cl     vss
  ML5   p 1    0.15 lp     cl     vdd
  ML6   p 0.5  0.15 clb    stb0   lp
  ML9   n 0.84 0.15 cl     clb    vss
  ML10  n 0.84 0.15 cl     gate   vss
  ML11  n 0.84 0.15 cl     rst    vss
  ML12  p 2    0.15 cl1    rst    vdd
  ML13  p 2    0.15 cl2    gate   cl1
  ML14  p 2    0.15 cl     clb    cl2
  MK4   n 0.5  0.15 kd     stb0   kx1
  MK3   n 1    0.15 kx1    early  kx3
  MK13  n 1    0.15 kx1    arm    kx3
  MK9   n 1    0.15 kx3    gb     kx2
  MK10  n 1    0.15 kd     cl     kx2
  MK1   p 1    0.15 kq     cl     vdd
  MK2   p 0.5  0.15 kd     stb0   kq
  MK12  p 1    0.15 kd     gb     vdd
  MK5   n 1.5  1    kx2    dbias  vss
  MG1N  n 1    0.15 gb     gate   vss
  MG1P  p 2    0.15 gb     gate   vdd
  MK6P  p 2    0.15 k      kd     vdd
  MK6N  n 0.42 0.15 k      kd     vss
  MK7P  p 2    0.15 kb     k      kp
  MK7N  n 1    0.15 kb     k      vss
  MK8P  p 2    0.15 kp     rst    vdd
  MK8N  n 1    0.15 kb     rst    vss
  MI1   p 2.5  0.15 tb     st1    vdd
  MI2   n 1.26 0.15 tb     st1    ix1
  MI3   n 0.42 1    ix1    dbias  vss
  MI4P  p 0.84 0.15 tbb    tb     vdd
  MI4N  n 0.42 0.15 tbb    tb     vss
  MI5P  p 0.84 0.15 idb    tbb    vdd
  MI5N  n 0.42 0.15 idb    tbb    vss
}

# rows from the bottom: lower and upper device type, then the columns from left to right, each
# {lower upper flags} with - for no device; flag u puts a shared gate's contact on the upper
# device, l and r swap source and drain of the lower or upper device. The output devices are
# four copies in parallel, 7 um over 2.5 um, the counter clock's and the close's inverters two or
# three, and the starved device three.
set rows {
  1 n p {
    {tap tap} {M34 M33} {M34 M33} {tap tap} {M34 M33} {M34 M33} {MI2 MI1} {M32 M31} {tap tap} {M40 M39}
    {M40 M39} {M47 -} {M47 -} {M45 -} {M45 -} {M25 M23 u} {M26 M24} {M2 M1} {M3 M4} {M30 M28}
    {M29 M27 u} {M46 -} {M46 -} {M48 -} {M48 -} {MK4 MK2} {ML1 ML6} {tap tap} {M36 M35} {MC1N MC1P} {M38 M37} {M38 M37} {tap tap} {M38 M37} {M38 M37} {tap tap}
  }
  2 p n {
    {tap tap} {- MI3} {MI4P MI4N} {MI5P MI5N} {tap tap} {M8 M12} {M7 M11} {M6 M10 u} {M5 M9} {M13 M14}
    {M41 M42} {M16 M19} {M17 M20} {M15 M18 u} {M43 M44} {M21 M22} {tap tap} {- MK3} {- MK13}
    {MK12 MK9} {MK1 MK10} {- MK5} {- MK5} {- MK5} {MK6P MK6N} {MK6P MK6N} {MK6P -} {MK7P MK7N} {MK7P MK7N} {MK8P MK8N} {MK8P -}
    {tap tap}
  }
  3 n p {
    {tap tap} {MB1 MB2} {MB5 MB3} {MB6 MB4} {MB8 MB7} {MB9 MB10} {MB11 MB12} {MB15 MB13} {MB16 MB14}
    {MB18 MB17} {MB19 MB20} {MC2N MC2P} {MC2N MC2P} {tap tap} {MD1N MD1P} {MA1 MA2} {MA5 MA3} {MA6 MA4}
    {MA8 MA7} {MA9 MA10} {MA11 MA12} {MA15 MA13} {MA16 MA14} {MA18 MA17} {MA19 MA20} {MD5 MD3} {MD6 MD4}
    {MD9N MD7P} {MD8N MD8P} {MD7N MD9P} {tap tap} {ML4 ML5} {ML2 -} {ML3 -} {ML9 ML14} {ML10 ML13}
    {ML11 ML12} {MG1N MG1P} {MG1N MG1P} {tap tap}
  }
}

set ports {vdd vss in gate rst dbias st stb}
set power {vdd vss}
# strobe nets whose trunks mirror about the centre line
set mirrored {{st stb} {st1 stb1} {st0 stb0} {inb ind}}
set centred {in}
set direct {kd ix1}

# rules in use, um
set gap 0.3
set tapgap 0.6
set tapw 0.41
set pitch 0.6
set signal_width 0.3
set trunk_pitch 0.7
set trunk_width 0.4
set power_trunk_width 1.0
set clear 0.4

proc ongrid {v} {return [format %.3f [expr {round($v * 200.0) / 200.0}]]}
proc boxum {x0 y0 x1 y1} {
    box [ongrid $x0]um [ongrid $y0]um [ongrid $x1]um [ongrid $y1]um
}
proc rect {layer x0 y0 x1 y1} {
    boxum [expr {min($x0, $x1)}] [expr {min($y0, $y1)}] [expr {max($x0, $x1)}] [expr {max($y0, $y1)}]
    paint $layer
}
proc square {layer x y half} {rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]}
proc vstub {x y0 y1} {rect metal1 [expr {$x - 0.13}] $y0 [expr {$x + 0.13}] $y1}

foreach {name type w l d g s} $devices {
    set dev($name) [list $type $w $l $d $g $s]
}
proc devwidth {item} {
    global dev tapw
    if {$item eq "tap"} {return $tapw}
    if {$item eq "-"} {return 0}
    return [expr {[lindex $dev($item) 2] + 0.58}]
}

drc off
snap internal
file delete -force $cell.mag
load $cell -silent
box 0 0 0 0

# channels from the bottom: g0 below row 1, m1 inside it, g1 between rows 1 and 2, ...
set nrows [expr {[llength $rows] / 4}]
set channels {}
for {set r 0} {$r <= $nrows} {incr r} {
    if {$r > 0} {lappend channels m$r}
    lappend channels g$r
}
foreach ch $channels {set term($ch) {}}

# columns, each row centred on x = 0 so that the two strobe halves mirror
set widest 0
foreach {row lower upper columns} $rows {
    set width 0
    set last ""
    foreach column $columns {
        lassign $column a b
        set w [expr {max([devwidth $a], [devwidth $b])}]
        if {$last ne ""} {
            set width [expr {$width + (($a eq "tap" || $last eq "tap") ? $tapgap : $gap)}]
        }
        set width [expr {$width + $w}]
        set last $a
    }
    set rowwidth($row) $width
    set widest [expr {max($widest, $width)}]
}

# terminals: {net x side}, side b for a stub from below the channel, a from above
set placed {}
foreach {row lower upper columns} $rows {
    set x [expr {-$rowwidth($row) / 2.0}]
    set last ""
    set rowtypes($row) [list $lower $upper]
    set hmax($row,lower) 0
    set hmax($row,upper) 0
    foreach column $columns {
        lassign $column a b flags
        if {$last ne ""} {set x [expr {$x + (($a eq "tap" || $last eq "tap") ? $tapgap : $gap)}]}
        set last $a
        set cw [expr {max([devwidth $a], [devwidth $b])}]
        set xc [expr {$x + $cw / 2.0}]
        if {$a eq "tap"} {
            lappend term(m$row) [list [expr {$lower eq "n" ? "vss" : "vdd"}] $xc b] \
                [list [expr {$upper eq "n" ? "vss" : "vdd"}] $xc a]
            lappend placed [list tap $row $xc]
            set x [expr {$x + $cw}]
            continue
        }
        set shared [expr {$a ne "-" && $b ne "-" && [lindex $dev($a) 4] eq [lindex $dev($b) 4]}]
        foreach item [list $a $b] side {lower upper} {
            if {$item eq "-"} continue
            lassign $dev($item) t w l d g s
            if {$t ne [expr {$side eq "lower" ? $lower : $upper}]} {error "$item is not in a $t row"}
            set hmax($row,$side) [expr {max($hmax($row,$side), $w)}]
            set dw [expr {$l + 0.58}]
            set dl [expr {$xc - $dw / 2.0}]
            set xl [expr {$dl + 0.145}]
            set xr [expr {$dl + $dw - 0.145}]
            # right of the centre line the drain goes right, as the mirror image of the left half
            if {$xc > 0} {lassign [list $s $d] d s}
            if {[string first [expr {$side eq "lower" ? "l" : "r"}] $flags] >= 0} {lassign [list $s $d] d s}
            set contact 1
            if {$shared} {
                set onupper [expr {[string first u $flags] >= 0}]
                set contact [expr {($side eq "upper") == $onupper}]
            }
            set n [incr copies($item)]
            set inst [expr {$n == 1 ? $item : "${item}_$n"}]
            set sdside [expr {$side eq "lower" ? "b" : "a"}]
            lappend term(m$row) [list $d $xl $sdside] [list $s $xr $sdside]
            # a gate on a rail reaches the rail's track in this row's own channel
            set gnet $g
            if {[lsearch $power $g] >= 0} {
                set gnet "$g@$inst"
                set tie($gnet) [list $g m$row]
            }
            if {$contact} {
                if {$side eq "lower"} {
                    lappend term(g[expr {$row - 1}]) [list $gnet $xc a]
                } else {
                    lappend term(g$row) [list $gnet $xc b]
                }
            }
            lappend placed [list dev $row $side $inst $item $dl $contact $xc]
        }
        if {$shared} {lappend placed [list bridge $row $xc [lindex $dev($a) 2]]}
        set x [expr {$x + $cw}]
    }
}

# nets in each channel, with their terminal xs
foreach ch $channels {
    set nets($ch) {}
    foreach t $term($ch) {
        lassign $t net x
        lappend at($ch,$net) $x
        if {[lsearch -exact $nets($ch) $net] < 0} {lappend nets($ch) $net}
    }
    foreach net $nets($ch) {lappend present($net) [lsearch $channels $ch]}
}
foreach net [array names tie] {lappend present($net) [lsearch $channels [lindex $tie($net) 1]]}

# trunks: power at both sides, every other net that changes channel (or is a port) in a slot near
# its mean x, those of row 1's channel first; two trunks share a slot where their channel ranges
# do not meet
set edge [expr {$widest / 2.0 + 0.8}]
set sidex(vdd) [expr {$edge + 0.2 + $power_trunk_width / 2.0}]
set sidex(vss) [expr {$sidex(vdd) + $power_trunk_width + 0.6}]
set slots {}
for {set x 0.0} {$x < $edge - 0.6} {set x [expr {$x + $trunk_pitch}]} {
    lappend slots [ongrid $x]
    if {$x > 0} {lappend slots [ongrid [expr {-$x}]]}
}
set wanted {}
foreach net [array names present] {
    if {[lsearch $power $net] >= 0} continue
    set chans [lsort -integer -unique $present($net)]
    if {[llength $chans] < 2 && [lsearch $ports $net] < 0} continue
    set sum 0
    set count 0
    foreach c $chans {
        if {![info exists at([lindex $channels $c],$net)]} continue
        foreach x $at([lindex $channels $c],$net) {set sum [expr {$sum + $x}]; incr count}
    }
    set lo($net) [lindex $chans 0]
    set hi($net) [lindex $chans end]
    set reach($net) {}
    foreach c $chans {
        if {![info exists at([lindex $channels $c],$net)]} continue
        set xs $at([lindex $channels $c],$net)
        lappend reach($net) [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] [expr {[lindex $channels $c] eq "m1" ? 10 : 1}]]
    }
    lappend wanted [list $net [expr {$sum / $count}]]
}

# the track length that a trunk at x adds, weighted to keep the strobe row's channel short
proc cost {net x} {
    global reach
    set total 0.0
    foreach r $reach($net) {
        lassign $r x0 x1 weight
        set total [expr {$total + $weight * max(0.0, $x0 - $x, $x - $x1)}]
    }
    return $total
}
proc better {net x best mean} {
    if {$best eq ""} {return 1}
    set a [cost $net $x]
    set b [cost $net $best]
    if {$a < $b - 1e-6} {return 1}
    if {$a > $b + 1e-6} {return 0}
    return [expr {abs($x - $mean) < abs($best - $mean)}]
}
proc slot_free {x net} {
    global taken lo hi trunk_pitch
    foreach entry $taken {
        lassign $entry tx other
        if {abs($tx - $x) > $trunk_pitch - 0.001} continue
        if {$lo($net) <= $hi($other) + 1 && $lo($other) <= $hi($net) + 1} {return 0}
    }
    return 1
}
proc take {x net} {
    global taken trunk
    lappend taken [list $x $net]
    set trunk($net) $x
}
set taken {}

# a net that leaves row 1's channel from one strip of one device rises from that strip's contact
# on stacked vias, so it needs no lane there
foreach net $direct {
    set ch m1
    set xs [lsort -unique -real $at($ch,$net)]
    if {[llength $xs] != 1} {error "$net leaves $ch from more than one strip"}
    if {![slot_free [lindex $xs 0] $net]} {error "no room for $net's trunk at its strip"}
    take [lindex $xs 0] $net
    set isdirect($ch,$net) 1
}
foreach net $centred {
    take [ongrid 0] $net
}
foreach pair $mirrored {
    lassign $pair left right
    set entry [lsearch -exact -inline -index 0 $wanted $left]
    if {$entry eq "" || [info exists trunk($left)]} continue
    set mean [lindex $entry 1]
    set best ""
    foreach x $slots {
        if {$x >= 0} continue
        set m [ongrid [expr {-$x}]]
        if {![slot_free $x $left] || ![slot_free $m $right]} continue
        if {[better $left $x $best $mean]} {set best $x}
    }
    if {$best eq ""} {error "no mirrored trunk slots for $left and $right"}
    take $best $left
    take [ongrid [expr {-$best}]] $right
}
set m1 [lsearch $channels m1]
set first {}
set rest {}
foreach entry [lsort -real -index 1 $wanted] {
    set net [lindex $entry 0]
    if {$lo($net) <= $m1 && $m1 <= $hi($net)} {lappend first $entry} else {lappend rest $entry}
}
foreach entry [concat $first $rest] {
    lassign $entry net mean
    if {[info exists trunk($net)]} continue
    set best ""
    foreach x $slots {
        if {![slot_free $x $net]} continue
        if {[better $net $x $best $mean]} {set best $x}
    }
    if {$best eq ""} {error "no trunk slot for $net"}
    take $best $net
}

# lanes: a stub from below must end under a stub from above at the same x, so the nets are laid
# in that order, and nets share a lane where their spans leave room
foreach ch $channels {
    set ci [lsearch $channels $ch]
    set below {}
    foreach net $nets($ch) {
        set xs $at($ch,$net)
        if {[info exists trunk($net)] && $lo($net) <= $ci && $ci <= $hi($net)} {lappend xs $trunk($net)}
        if {[lsearch $power $net] >= 0} {lappend xs [expr {-$sidex($net) - 0.3}] [expr {$sidex($net) + 0.3}]}
        set span($ch,$net) [list [expr {[tcl::mathfunc::min {*}$xs] - 0.19}] [expr {[tcl::mathfunc::max {*}$xs] + 0.19}]]
        set preds($ch,$net) {}
    }
    foreach t1 $term($ch) {
        lassign $t1 n1 x1 s1
        if {$s1 ne "b" || [info exists isdirect($ch,$n1)]} continue
        foreach t2 $term($ch) {
            lassign $t2 n2 x2 s2
            if {$s2 ne "a" || $n1 eq $n2 || abs($x1 - $x2) >= $clear || [info exists isdirect($ch,$n2)]} continue
            if {[lsearch -exact $preds($ch,$n2) $n1] < 0} {lappend preds($ch,$n2) $n1}
        }
    }
    set left {}
    foreach net $nets($ch) {if {![info exists isdirect($ch,$net)]} {lappend left $net}}
    set lanes {}
    while {[llength $left] > 0} {
        set ready {}
        foreach net $left {
            set ok 1
            foreach p $preds($ch,$net) {if {![info exists lane($ch,$p)]} {set ok 0}}
            if {$ok} {lappend ready [list $net [lindex $span($ch,$net) 0]]}
        }
        if {[llength $ready] == 0} {error "stubs cross in channel $ch among: $left"}
        set net [lindex [lsort -real -index 1 $ready] 0 0]
        set floor 0
        foreach p $preds($ch,$net) {set floor [expr {max($floor, $lane($ch,$p) + 1)}]}
        lassign $span($ch,$net) x0 x1
        set i $floor
        while {1} {
            if {$i >= [llength $lanes]} {lappend lanes {}}
            set fits 1
            foreach seg [lindex $lanes $i] {
                lassign $seg s0 s1
                if {$x0 < $s1 + 0.16 && $s0 < $x1 + 0.16} {set fits 0}
            }
            if {$fits} break
            incr i
        }
        lset lanes $i [concat [lindex $lanes $i] [list [list $x0 $x1]]]
        set lane($ch,$net) $i
        set i [lsearch -exact $left $net]
        set left [lreplace $left $i $i]
    }
    set nlanes($ch) [expr {max(1, [llength $lanes])}]
}

# heights: channel lanes, then each row's lower devices aligned at the top and its upper devices
# at the bottom, so that both face the row's own channel
set y 0.3
set top_pads 0.0
for {set r 0} {$r <= $nrows} {incr r} {
    if {$r > 0} {
        set ch m$r
        set ylow($r) $y
        for {set i 0} {$i < $nlanes($ch)} {incr i} {set laney($ch,$i) [expr {$y + 0.3 + $i * $pitch}]}
        set yup($r) [expr {max($y + 0.3 + ($nlanes($ch) - 1) * $pitch + 0.3, $y + 1.2)}]
        set y [expr {$yup($r) + $hmax($r,upper) + 0.32 + 0.45}]
    }
    set ch g$r
    for {set i 0} {$i < $nlanes($ch)} {incr i} {set laney($ch,$i) [expr {$y + $i * $pitch}]}
    set y [expr {$y + ($nlanes($ch) - 1) * $pitch}]
    if {$r < $nrows} {
        set next [expr {$r + 1}]
        set y [expr {$y + 0.45 + 0.32 + $hmax($next,lower)}]
    }
}
set ytop [expr {$y + 0.6}]
foreach ch $channels {
    foreach net $nets($ch) {
        if {[info exists isdirect($ch,$net)]} continue
        set ty($ch,$net) $laney($ch,$lane($ch,$net))
    }
}

# devices, bridges and taps
foreach p $placed {
    switch [lindex $p 0] {
        dev {
            lassign $p kind row side inst item dl contact xc
            lassign $dev($item) t w l d g s
            if {$side eq "lower"} {
                set db [expr {$ylow($row) - $w}]
                set botc $contact
                set topc 0
            } else {
                set db $yup($row)
                set botc 0
                set topc $contact
            }
            if {$t eq "n"} {
                boxum $dl [expr {$db - ($botc ? 0.44 : 0.13)}] $dl [expr {$db - ($botc ? 0.44 : 0.13)}]
                magic::gencell sky130::sky130_fd_pr__nfet_01v8 $inst w $w l $l nf 1 m 1 guard 0 \
                    topc $topc botc $botc full_metal 1 viasrc 0 viadrn 0 viagate 0
            } else {
                set bx [expr {$dl - 0.18}]
                boxum $bx [expr {$db - ($botc ? 0.50 : 0.31)}] $bx [expr {$db - ($botc ? 0.50 : 0.31)}]
                magic::gencell sky130::sky130_fd_pr__pfet_01v8 $inst w $w l $l nf 1 m 1 guard 0 \
                    topc $topc botc $botc full_metal 1 viasrc 0 viadrn 0 viagate 0
            }
            if {$contact} {
                set off [expr {$t eq "n" ? 0.275 : 0.32}]
                set pad($inst) [expr {$side eq "lower" ? $db - $off : $db + $w + $off}]
            }
        }
        bridge {
            lassign $p kind row xc l
            rect poly [expr {$xc - $l / 2.0}] $ylow($row) [expr {$xc + $l / 2.0}] $yup($row)
        }
        tap {
            lassign $p kind row xc
            lassign $rowtypes($row) lower upper
            foreach side {lower upper} t [list $lower $upper] {
                set y0 [expr {$side eq "lower" ? $ylow($row) - 0.5 : $yup($row)}]
                set yc [expr {$y0 + 0.25}]
                rect [expr {$t eq "n" ? "psd" : "nsd"}] [expr {$xc - $tapw / 2.0}] $y0 [expr {$xc + $tapw / 2.0}] [expr {$y0 + 0.5}]
                square [expr {$t eq "n" ? "psc" : "nsc"}] $xc $yc 0.085
                rect locali [expr {$xc - 0.085}] [expr {$yc - 0.2}] [expr {$xc + 0.085}] [expr {$yc + 0.2}]
                square mcon $xc $yc 0.085
            }
        }
    }
}

# wells: one over the pmos of rows 1 and 2 and the channel they share, one over row 3's
set rowlist {}
foreach {row lower upper columns} $rows {lappend rowlist $row}
set wells {}
foreach row $rowlist {
    lassign $rowtypes($row) lower upper
    if {$lower eq "p"} {lappend wells [list [expr {$ylow($row) - $hmax($row,lower) - 0.6}] [expr {$ylow($row) + 0.4}] $row]}
    if {$upper eq "p"} {lappend wells [list [expr {$yup($row) - 0.4}] [expr {$yup($row) + $hmax($row,upper) + 0.6}] $row]}
}
set wells [lsort -real -index 0 $wells]
for {set i 1} {$i < [llength $wells]} {incr i} {
    lassign [lindex $wells [expr {$i - 1}]] a0 a1 ra
    lassign [lindex $wells $i] b0 b1 rb
    if {$b0 - $a1 < 1.3} {lappend wells [list $a1 $b0 [expr {$rowwidth($ra) < $rowwidth($rb) ? $ra : $rb}]]}
}
foreach w $wells {
    lassign $w y0 y1 row
    rect nwell [expr {-$rowwidth($row) / 2.0 - 0.4}] $y0 [expr {$rowwidth($row) / 2.0 + 0.4}] $y1
}

# stubs from every terminal to its lane
foreach p $placed {
    switch [lindex $p 0] {
        dev {
            lassign $p kind row side inst item dl contact xc
            lassign $dev($item) t w l d g s
            set dw [expr {$l + 0.58}]
            set xl [expr {$dl + 0.145}]
            set xr [expr {$dl + $dw - 0.145}]
            if {$xc > 0} {lassign [list $s $d] d s}
            set flags ""
            foreach {row2 lower upper columns} $rows {
                if {$row2 != $row} continue
                foreach column $columns {
                    if {[lindex $column [expr {$side eq "lower" ? 0 : 1}]] eq $item} {set flags [lindex $column 2]}
                }
            }
            if {[string first [expr {$side eq "lower" ? "l" : "r"}] $flags] >= 0} {lassign [list $s $d] d s}
            set ch m$row
            foreach net [list $d $s] xs [list $xl $xr] {
                if {[info exists isdirect($ch,$net)]} {
                    set ym [expr {$side eq "lower" ? $ylow($row) - 0.2 : $yup($row) + 0.2}]
                    square mcon $xs $ym 0.085
                    vstub $xs [expr {$ym - 0.16}] [expr {$ym + 0.16}]
                    square via1 $xs $ym 0.13
                    square via2 $xs $ym 0.14
                    rect metal2 [expr {$xs - 0.23}] [expr {$ym - 0.15}] [expr {$xs + 0.23}] [expr {$ym + 0.15}]
                    lappend tspan($net) $ym
                    continue
                }
                if {$side eq "lower"} {
                    set ym [expr {$ylow($row) - 0.2}]
                    square mcon $xs $ym 0.085
                    vstub $xs [expr {$ym - 0.145}] [expr {$ty($ch,$net) + 0.16}]
                } else {
                    set ym [expr {$yup($row) + 0.2}]
                    square mcon $xs $ym 0.085
                    vstub $xs [expr {$ty($ch,$net) - 0.16}] [expr {$ym + 0.145}]
                }
                square via1 $xs $ty($ch,$net) 0.13
            }
            if {[lsearch $power $g] >= 0} {set g "$g@$inst"}
            if {$contact} {
                set yp $pad($inst)
                square mcon $xc $yp 0.085
                if {$side eq "lower"} {
                    set gc g[expr {$row - 1}]
                    vstub $xc [expr {$ty($gc,$g) - 0.16}] [expr {$yp + 0.145}]
                } else {
                    set gc g$row
                    vstub $xc [expr {$yp - 0.145}] [expr {$ty($gc,$g) + 0.16}]
                }
                square via1 $xc $ty($gc,$g) 0.13
            }
        }
        tap {
            lassign $p kind row xc
            lassign $rowtypes($row) lower upper
            set ch m$row
            set nl [expr {$lower eq "n" ? "vss" : "vdd"}]
            set nu [expr {$upper eq "n" ? "vss" : "vdd"}]
            vstub $xc [expr {$ylow($row) - 0.395}] [expr {$ty($ch,$nl) + 0.16}]
            square via1 $xc $ty($ch,$nl) 0.13
            vstub $xc [expr {$ty($ch,$nu) - 0.16}] [expr {$yup($row) + 0.395}]
            square via1 $xc $ty($ch,$nu) 0.13
        }
    }
}

# tracks and their trunk vias
foreach ch $channels {
    set ci [lsearch $channels $ch]
    foreach net $nets($ch) {
        if {[info exists isdirect($ch,$net)]} continue
        lassign $span($ch,$net) x0 x1
        set yt $ty($ch,$net)
        rect metal2 $x0 [expr {$yt - $signal_width / 2.0}] $x1 [expr {$yt + $signal_width / 2.0}]
        if {[lsearch $power $net] >= 0} {
            foreach x [list [expr {-$sidex($net)}] $sidex($net)] {
                square via2 [expr {$x - 0.2}] $yt 0.14
                square via2 [expr {$x + 0.2}] $yt 0.14
            }
            foreach t [array names tie] {
                if {$tie($t) ne [list $net $ch]} continue
                square via2 $trunk($t) $yt 0.14
                lappend tspan($t) $yt
            }
        } elseif {[info exists trunk($net)] && $lo($net) <= $ci && $ci <= $hi($net)} {
            square via2 $trunk($net) $yt 0.14
            lappend tspan($net) $yt
        }
    }
}

# idle timer capacitor outside the left rails, its bottom plate on the vss rail and its top plate
# reached over the rails on metal4 from tb's trunk
set tbx $trunk(tb)
set strap [expr {[tcl::mathfunc::max {*}$tspan(tb)]}]
set mimx [expr {-$sidex(vss) + $power_trunk_width / 2.0 - 5.86}]
set mimy [expr {$strap - 4.9}]
boxum $mimx $mimy $mimx $mimy
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 CI w 4 l 4
square via3 $tbx $strap 0.16
rect metal4 [expr {$mimx + 2.0}] [expr {$strap - 0.2}] [expr {$tbx + 0.2}] [expr {$strap + 0.2}]
rect metal4 [expr {$mimx + 2.0}] [expr {$mimy + 2.2}] [expr {$mimx + 2.4}] [expr {$strap + 0.2}]
set mimbottom [expr {$mimy - 0.2}]

# trunks
foreach net [array names tspan] {
    set y0 [expr {[tcl::mathfunc::min {*}$tspan($net)] - 0.3}]
    set y1 [expr {[tcl::mathfunc::max {*}$tspan($net)] + 0.3}]
    if {$y1 - $y0 < 1.4} {set y1 [expr {$y0 + 1.4}]}
    set mid($net) [expr {($y0 + $y1) / 2.0}]
    rect metal3 [expr {$trunk($net) - $trunk_width / 2.0}] $y0 [expr {$trunk($net) + $trunk_width / 2.0}] $y1
}
foreach net $power {
    foreach x [list [expr {-$sidex($net)}] $sidex($net)] {
        rect metal3 [expr {$x - $power_trunk_width / 2.0}] [expr {min(0.0, $mimbottom)}] \
            [expr {$x + $power_trunk_width / 2.0}] $ytop
    }
    set trunk($net) [expr {-$sidex($net)}]
    set mid($net) [expr {$ytop / 2.0}]
}

# ports on the trunks
set index 1
foreach net $ports {
    square metal3 $trunk($net) $mid($net) 0.15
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
