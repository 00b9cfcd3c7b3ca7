source [file join [pwd] layout draw.tcl]
begin_block phr_diffamp

set pitch 0.8
set gap 1.4
set mim_clear 1.6

proc on_grid {v} { return [expr {round($v * 200.0) / 200.0}] }

# channels: the y of each net's met2 track, and the x extent of what reaches it

set tracks [dict create]
set extents [dict create]
set stubs {}

proc channel {name base nets} {
    set y $base
    foreach net $nets {
        dict set ::tracks $name $net $y
        set y [expr {$y + $::pitch}]
    }
    return [expr {$y - $::pitch}]
}

proc reach {name net x} {
    if {[dict exists $::extents $name $net]} {
        lassign [dict get $::extents $name $net] a b
        set x1 [expr {min($a, $x)}]
        set x2 [expr {max($b, $x)}]
    } else {
        set x1 $x
        set x2 $x
    }
    dict set ::extents $name $net [list $x1 $x2]
}

# a met3 stub from a point to the net's track; the point gets vias from the
# layer named unless it is already on met3
proc stub {name net x y {from m1}} {
    set ty [dict get $::tracks $name $net]
    if {$from eq "m1"} { via1 $x $y }
    if {$from in {m1 m2}} { via2 $x $y }
    set y1 [expr {min($y, $ty)}]
    set y2 [expr {max($y, $ty)}]
    rect m3 [expr {$x - 0.2}] [expr {$y1 - 0.2}] [expr {$x + 0.2}] [expr {$y2 + 0.2}]
    via2 $x $ty
    reach $name $net $x
    lappend ::stubs [list $net $x $y1 $y2]
}

# devices: a transistor with its box at x and its bottom (or top) edge at y

set devices [dict create]

proc mos {name kind w l nf x y {edge bottom}} {
    lassign [mos_params $kind $w $l $nf] type params
    lassign [generate $type [concat $params viagl 100]] def rects
    lassign [bounds [concat {*}[dict values $rects]]] x1 y1 x2 y2
    set ox [on_grid [expr {$x - $x1}]]
    set oy [on_grid [expr {$edge eq "top" ? $y - $y2 : $y - $y1}]]
    place $def $ox $oy
    set stripes [lsort -real [lmap r [rects_of $rects {pdiffc ndiffc}] {
        lassign $r a - c
        expr {$ox + ($a + $c) / 2.0}
    }]]
    set top {}
    set bottom {}
    foreach r [lsort -real -index 0 [rects_of $rects polycont]] {
        lassign $r a b c d
        set r [list [expr {$a + $ox}] [expr {$b + $oy}] [expr {$c + $ox}] [expr {$d + $oy}]]
        if {$b > 0} { lappend top $r } else { lappend bottom $r }
    }
    set rings [lsort -real -index 0 [rects_of $rects {nsubdiffcont psubdiffcont}]]
    dict set ::devices $name [dict create stripes $stripes top $top bottom $bottom y $oy \
        left [expr {$ox + ([lindex $rings 0 0] + [lindex $rings 0 2]) / 2.0}] \
        right [expr {$ox + ([lindex $rings end 0] + [lindex $rings end 2]) / 2.0}]]
    return [expr {$ox + $x2}]
}

proc size {kind w l nf} {
    lassign [mos_params $kind $w $l $nf] type params
    lassign [generate $type [concat $params viagl 100]] def rects
    lassign [bounds [concat {*}[dict values $rects]]] x1 y1 x2 y2
    return [list [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
}

proc stripe {name i} { return [lindex [dict get $::devices $name stripes] $i] }
proc centre {name} { return [dict get $::devices $name y] }

# a met1 bar over the gate contacts of fingers first to last; returns its y
proc bar {name side first last} {
    lassign [bounds [lrange [dict get $::devices $name $side] $first $last]] a b c d
    set grow [expr {max(0.06, (0.42 - ($c - $a)) / 2.0)}]
    rect m1 [expr {$a - $grow}] [expr {$b - 0.03}] [expr {$c + $grow}] [expr {$d + 0.03}]
    return [expr {($b + $d) / 2.0}]
}

# an end stripe tied to the guard ring beside it
proc strap {name i} {
    set side [expr {$i == 0 ? "left" : "right"}]
    set y [centre $name]
    rect m1 [dict get $::devices $name $side] [expr {$y - 0.15}] [stripe $name $i] [expr {$y + 0.15}]
}

# a one-finger device: source and ring to the rail, drain and gate to the
# channel, the gate by a met2 jog past the ring; returns the jog's end
proc single {name kind w l x y edge drain gate source channel rail} {
    set right [mos $name $kind $w $l 1 $x $y $edge]
    lassign [dict get $::devices $name stripes] xs xd
    set yc [centre $name]
    strap $name 0
    stub $rail $source $xs $yc
    stub $channel $drain $xd $yc
    set side [expr {[dict get $::tracks $channel $gate] > $yc ? "top" : "bottom"}]
    set gy [bar $name $side 0 0]
    lassign [lindex [dict get $::devices $name $side] 0] a - c
    set gx [on_grid [expr {$right + 0.5}]]
    via1 [expr {($a + $c) / 2.0}] $gy
    rect m2 [expr {($a + $c) / 2.0}] [expr {$gy - 0.13}] [expr {$gx + 0.2}] [expr {$gy + 0.13}]
    stub $channel $gate $gx $gy m2
    return [expr {$gx + 0.2}]
}

# resistor array: units of twelve stripes in series, both ends at the top
set unit_order {D U L F U L U L F U L S R L U F L U L U F L U D}
set chains [dict create \
    U {P UP1 UP2 UP3 UP4 UP5 UP6 UP7 LEGH} \
    L {P DN1 DN2 DN3 DN4 DN5 DN6 DN7 LEGL} \
    F {N FB1 FB2 FB3 FB} \
    S {S P} \
    R {R N}]
set unit_stripes 12
set unit_l 435.0

proc build_array {axis edge} {
    global unit_order chains unit_stripes unit_l
    set count [expr {[llength $unit_order] * $unit_stripes}]
    set l [expr {$unit_l / $unit_stripes}]
    lassign [generate sky130_fd_pr__res_high_po_0p69 \
        [list w 0.69 l $l nx $count guard 1 viagl 100 viagr 100]] def rects
    set all {}
    dict for {layer list} $rects { lappend all {*}$list }
    lassign [bounds $all] bx1 by1 bx2 by2
    set ox [expr {round(($axis - ($bx1 + $bx2) / 2.0) * 200.0) / 200.0}]
    set oy [expr {round(($edge - $by2) * 200.0) / 200.0}]
    place $def $ox $oy

    set pads [lsort -real -index 0 [rects_of $rects xpolycontact]]
    set tops {}; set bottoms {}
    foreach r $pads {
        lassign $r a b c d
        set r [list [expr {$a + $ox + 0.03}] [expr {$b + $oy + 0.03}] \
            [expr {$c + $ox - 0.03}] [expr {$d + $oy - 0.03}]]
        if {$b > 0} { lappend tops $r } else { lappend bottoms $r }
    }
    set rings [lsort -real -index 0 [rects_of $rects psubdiffcont]]
    set ring_left [expr {([lindex $rings 0 0] + [lindex $rings 0 2]) / 2.0 + $ox}]
    set ring_right [expr {([lindex $rings end 0] + [lindex $rings end 2]) / 2.0 + $ox}]

    set slots {}
    set used [dict create]
    set unit 0
    foreach class $unit_order {
        set first [expr {$unit * $unit_stripes}]
        set last [expr {$first + $unit_stripes - 1}]
        if {$class eq "D"} {
            foreach pads [list $tops $bottoms] {
                lassign [lindex $pads $first] a b
                lassign [lindex $pads $last] - - c d
                if {$unit == 0} { set a $ring_left } else { set c $ring_right }
                rect m1 $a $b $c $d
            }
            set pad [lindex $tops [expr {$unit == 0 ? $first : $last}]]
            lassign $pad a b c d
            set x [expr {($a + $c) / 2.0}]; set y [expr {$d - 0.3}]
            via1 $x $y; via2 $x $y
            lappend slots [list VSS $x $y]
        } else {
            for {set i $first} {$i < $last} {incr i} {
                set pads [expr {($i - $first) % 2 == 0 ? $bottoms : $tops}]
                lassign [lindex $pads $i] a b
                lassign [lindex $pads [expr {$i + 1}]] - - c d
                rect m1 $a $b $c $d
            }
            set k [expr {[dict exists $used $class] ? [dict get $used $class] : 0}]
            dict set used $class [expr {$k + 1}]
            set nodes [dict get $chains $class]
            foreach i [list $first $last] net [lrange $nodes $k [expr {$k + 1}]] {
                lassign [lindex $tops $i] a b c d
                set x [expr {($a + $c) / 2.0}]; set y [expr {$d - 0.3}]
                via1 $x $y; via2 $x $y
                lappend slots [list $net $x $y]
            }
        }
        incr unit
    }
    return [list $slots [expr {$ox + $bx2}] [expr {$oy + $by1}] [expr {$ox + $bx1}]]
}

# vertical plan: array, its channel with VSS on top, nfet row, op-amp channel,
# pfet row, VDD rail
set array_nets {UP1 UP2 UP3 UP4 UP5 UP6 UP7 DN1 DN2 DN3 DN4 DN5 DN6 DN7 FB1 FB2 FB3
    LEGH LEGL ENB_A FB S R EN VDD N P VSS}
set vss_y [channel array 1.0 $array_nets]
set nfet_y [expr {$vss_y + 1.2}]
set core_base [expr {$nfet_y + [lindex [size nlvt 20 4 8] 1] + 1.2}]
set core_top [channel core $core_base {TAIL IBA AOUT STAGE1 MIRROR ENB EN ZERO}]
set pfet_y [expr {$core_top + 1.2}]
set rail_y [expr {$pfet_y + [lindex [size plvt 84 2 21] 1] + 1.2}]
channel rail $rail_y VDD

# array and its switches
lassign [build_array 0.0 0.0] array_slots array_right array_bottom array_left
foreach slot $array_slots {
    lassign $slot net x y
    stub array $net $x $y m3
}

set x [expr {$array_right + $gap}]
set right [mos ma1 p 8 0.15 2 $x 0.0 top]
set yc [centre ma1]
strap ma1 0
set s0 [stripe ma1 0]
set s2 [stripe ma1 2]
via1 $s0 [expr {$yc - 1.0}]
via1 $s2 [expr {$yc - 1.0}]
rect m2 $s0 [expr {$yc - 1.13}] $s2 [expr {$yc - 0.87}]
stub array VDD [dict get $devices ma1 left] $yc
stub array LEGH [stripe ma1 1] [expr {$yc + 1.0}]

# the two fingers have their gate contacts on opposite sides
set gx [on_grid [expr {$right + 0.5}]]
foreach side {top bottom} {
    set gy [bar ma1 $side 0 0]
    lassign [lindex [dict get $devices ma1 $side] 0] a - c
    via1 [expr {($a + $c) / 2.0}] $gy
    rect m2 [expr {($a + $c) / 2.0}] [expr {$gy - 0.13}] [expr {$gx + 0.2}] [expr {$gy + 0.13}]
    via2 $gx $gy
}
stub array ENB_A $gx $gy m3

set x [expr {$gx + 0.2 + $gap}]
set x [expr {[single ma3 p 1 0.5 $x 0.0 top ENB_A EN VDD array array] + $gap}]
set x [expr {[single ma4 n 0.5 0.5 $x 0.0 top ENB_A EN VSS array array] + $gap}]
set x [expr {[single ma2 n 4 0.5 $x 0.0 top LEGL EN VSS array array] + $gap}]

# pfet row: enable inverter's pfet, mirror switch, mirror, stage switch, output pfet
set x [expr {$array_left + 3.0}]
set x [expr {[single mpi p 0.42 1 $x $pfet_y bottom ENB EN VDD core rail] + $gap}]
set x [expr {[single msm p 0.42 0.5 $x $pfet_y bottom MIRROR EN VDD core rail] + $gap}]

# mirror: M3 and M4 share one diffusion, drains in the order A B B A three times
set x [expr {[mos mirror plvt 96 4 24 $x $pfet_y] + $gap}]
set yc [centre mirror]
strap mirror 0
set drains {MIRROR STAGE1 STAGE1 MIRROR MIRROR STAGE1 STAGE1 MIRROR MIRROR STAGE1 STAGE1 MIRROR}
set i 0
foreach xs [dict get $devices mirror stripes] {
    if {$i % 2 == 0} {
        stub rail VDD $xs $yc
    } else {
        stub core [lindex $drains [expr {$i / 2}]] $xs $yc
    }
    incr i
}
stub core MIRROR [stripe mirror 12] [bar mirror bottom 0 23]

set x [expr {[single mss p 0.42 0.5 $x $pfet_y bottom STAGE1 EN VDD core rail] + $gap}]

set x [expr {[mos m6 plvt 84 2 21 $x $pfet_y] + $gap}]
set yc [centre m6]
strap m6 0
set i 0
foreach xs [dict get $devices m6 stripes] {
    if {$i % 2 == 0} { stub rail VDD $xs $yc } else { stub core AOUT $xs $yc }
    incr i
}
stub core STAGE1 [stripe m6 10] [bar m6 bottom 0 20]

# nfet row: the input pair under the mirror, its stripes halfway between the
# mirror's, so that no stub of one row meets a stub of the other
set centre_x [expr {([stripe mirror 0] + [stripe mirror 24]) / 2.0 + ([stripe mirror 1] - [stripe mirror 0]) / 2.0}]
mos pair nlvt 20 4 8 [expr {$centre_x - [lindex [size nlvt 20 4 8] 0] / 2.0}] $nfet_y
set yc [centre pair]
foreach xs [dict get $devices pair stripes] net {TAIL STAGE1 TAIL MIRROR TAIL MIRROR TAIL STAGE1 TAIL} {
    stub core $net $xs $yc
}

# M1 takes the outer finger pairs and M2 the inner four, A B B A
foreach {first last net} {0 1 P 2 5 N 6 7 P} {
    set gy [bar pair bottom $first $last]
    stub array $net [expr {([stripe pair $first] + [stripe pair [expr {$last + 1}]]) / 2.0}] $gy
}
stub array VSS [dict get $devices pair right] [expr {$yc - 1.2}]

# tail, bias diode and output sink share one diffusion under the output pfet
set centre_x [expr {([stripe m6 0] + [stripe m6 21]) / 2.0}]
set x [expr {[mos bank n 22 4 11 [expr {$centre_x - [lindex [size n 22 4 11] 0] / 2.0}] $nfet_y] + $gap}]
set yc [centre bank]
strap bank 0
foreach xs [dict get $devices bank stripes] net {VSS AOUT VSS AOUT VSS AOUT VSS TAIL VSS TAIL VSS IBA} {
    stub [expr {$net eq "VSS" ? "array" : "core"}] $net $xs $yc
}
stub core IBA [stripe bank 6] [bar bank top 0 10]

set x [expr {[single msb n 0.42 0.5 $x $nfet_y bottom IBA ENB VSS core array] + $gap}]
set x [expr {[single mni n 0.42 1 $x $nfet_y bottom ENB EN VSS core array] + $gap}]

# zero resistor: two stripes joined at the top
lassign [generate sky130_fd_pr__res_high_po_0p35 {w 0.35 l 20 nx 2 guard 1 viagl 100 viagr 100}] def rects
lassign [bounds [concat {*}[dict values $rects]]] x1 y1 x2 y2
set ox [on_grid [expr {$x - $x1}]]
set oy [on_grid [expr {$vss_y + 2.0 - $y1}]]
place $def $ox $oy
set pads [lmap r [lsort -real -index 0 [rects_of $rects xpolycontact]] {
    lassign $r a b c d
    list [expr {$a + $ox + 0.03}] [expr {$b + $oy + 0.03}] [expr {$c + $ox - 0.03}] [expr {$d + $oy - 0.03}]
}]
set tops [lmap r $pads { if {[lindex $r 1] > $oy} { set r } else continue }]
set bottoms [lmap r $pads { if {[lindex $r 1] < $oy} { set r } else continue }]
lassign [lindex $tops 0] a b
lassign [lindex $tops 1] - - c d
rect m1 $a $b $c $d
foreach r $bottoms net {ZERO AOUT} {
    lassign $r a b c d
    stub core $net [expr {($a + $c) / 2.0}] [expr {$b + 0.3}]
}
set rings [lsort -real -index 0 [rects_of $rects psubdiffcont]]
stub array VSS [expr {$ox + ([lindex $rings end 0] + [lindex $rings end 2]) / 2.0}] [expr {$oy + $y1 + 1.0}]
set x [expr {$ox + $x2 + 3.0}]

# compensation capacitor: both plates leave on the left, away from the
# generator's via strip to the bottom plate
lassign [generate sky130_fd_pr__cap_mim_m3_1 {w 27 l 27}] def rects
lassign [bounds [concat {*}[dict values $rects]]] x1 y1 x2 y2
set ox [on_grid [expr {$x - $x1}]]
set oy [on_grid [expr {$vss_y + 2.0 - $y1}]]
place $def $ox $oy
set plate_x [expr {$ox + [lindex [bounds [rects_of $rects metal3]] 0] + 0.5}]
set contact_x [expr {$ox + [lindex [bounds [rects_of $rects mimcapcontact]] 0] + 0.5}]
set bottom_slot [expr {$x - $mim_clear}]
set top_slot [expr {$x - $mim_clear - $pitch}]
set zero_y [dict get $tracks core ZERO]
set plate_y [expr {$zero_y + 1.0}]
rect m3 [expr {$bottom_slot - 0.2}] [expr {$plate_y - 0.2}] $plate_x [expr {$plate_y + 0.2}]
stub core ZERO $bottom_slot $plate_y m3
set plate_y [expr {$zero_y + 2.0}]
rect m4 $top_slot [expr {$plate_y - 0.2}] $contact_x [expr {$plate_y + 0.2}]
via3 $top_slot $plate_y
stub core STAGE1 $top_slot $plate_y m3

# links to the array channel beyond the left end of the rows
set link_x [expr {$array_left - 1.0}]
stub array VDD $link_x $rail_y m2
reach rail VDD $link_x
set link_x [expr {$link_x - $pitch}]
stub array EN $link_x [dict get $tracks core EN] m2
reach core EN $link_x

# no two stubs of different nets may come closer than met3 spacing
foreach a $stubs {
    lassign $a net x y1 y2
    foreach b $stubs {
        lassign $b other bx by1 by2
        if {$net ne $other && abs($x - $bx) < 0.7 && $y1 - 0.7 < $by2 && $by1 - 0.7 < $y2} {
            error "stub of $net at $x meets a stub of $other at $bx"
        }
    }
}

# tracks
dict for {name nets} $tracks {
    dict for {net y} $nets {
        if {![dict exists $extents $name $net]} continue
        lassign [dict get $extents $name $net] a b
        rect m2 [expr {$a - 0.3}] [expr {$y - 0.2}] [expr {$b + 0.3}] [expr {$y + 0.2}]
    }
}

# ports in the schematic's order, then the nets that benches probe
foreach {net name port} {VDD rail 1 VSS array 1 EN core 1 IBA core 1 S array 1 R array 1
        AOUT core 1 FB array 1 P array 0 N array 0 STAGE1 core 0} {
    set y [dict get $tracks $name $net]
    set a [lindex [dict get $extents $name $net] 0]
    pin $net metal2 [expr {$a - 0.3}] [expr {$y - 0.2}] [expr {$a + 0.3}] [expr {$y + 0.2}] $port
}

end_block
