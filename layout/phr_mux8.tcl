source [file join [pwd] layout draw.tcl]
begin_block phr_mux8

# grid
set slot_pitch 0.8
set slot_clear 0.6
set track_pitch 0.8
set track_w 0.4
set stub_w 0.4
set jog_w 0.3
set row_gap 1.4

# S and R run the whole row, wide against their resistance
set bus_w 2.0

# a device: name kind params nets (w l nf, D G S B)
proc footprint {device} {
    lassign $device name kind params
    set gen [generate {*}[mos_params $kind {*}$params]]
    set all {}
    dict for {layer list} [lindex $gen 1] { lappend all {*}$list }
    return [list $gen [bounds $all]]
}

# anchors in device coordinates: {net side x y}, each on metal1
proc anchors {device rects} {
    lassign $device name kind params nets
    lassign $params w l nf
    lassign $nets dnet gnet snet bnet
    set finger [expr {$w / double($nf)}]
    lassign [mos_terminals $rects $nf] stripes gates top_y ring_x
    set ys 0.0; set yd 0.0; set yb $top_y
    if {$nf > 1 || $finger >= 2.0} {
        set ys [expr {-$finger / 4.0}]; set yd [expr {$finger / 4.0}]; set yb 0.0
    }
    set found {}
    set index 0
    foreach x $stripes {
        if {$index % 2 == 0} {
            lappend found [list $snet left $x $ys]
        } else {
            lappend found [list $dnet right $x $yd]
        }
        incr index
    }
    foreach gate $gates {
        lappend found [list $gnet left {*}$gate]
    }
    lappend found [list $bnet right $ring_x $yb]
    return $found
}

# the row: devices left to right, their bottom on the edge; each terminal leaves
# on metal2 to a slot beside its device and runs down on metal3
# returns the slots {net x ytip} and the row's end
proc build_row {devices x0 edge} {
    global slot_pitch slot_clear row_gap jog_w later
    set slots {}
    set x $x0
    set previous_right 0
    foreach device $devices {
        lassign [footprint $device] gen box
        lassign $gen def rects
        set later {}
        set found [anchors $device $rects]
        set left {}; set right {}
        foreach a $found {
            lassign $a net side
            if {$side eq "left"} {
                if {$net ni $left} { lappend left $net }
            } elseif {$net ni $right} { lappend right $net }
        }
        lassign $box bx1 by1 bx2 by2
        set reach_left [expr {$slot_clear + ([llength $left] - 1) * $slot_pitch}]
        set x [expr {$x + max($row_gap, $previous_right + $reach_left + $slot_pitch)}]
        set ox [expr {round(($x - $bx1) * 200.0) / 200.0}]
        set oy [expr {round(($edge - $by1) * 200.0) / 200.0}]
        place $def $ox $oy
        foreach r $later {
            lassign $r layer a b c d
            rect $layer [expr {$a + $ox}] [expr {$b + $oy}] [expr {$c + $ox}] [expr {$d + $oy}]
        }
        set slot_x [dict create]
        foreach side {left right} nets [list $left $right] {
            set i 0
            foreach net $nets {
                if {$side eq "left"} {
                    dict set slot_x $side,$net [expr {$ox + $bx1 - $slot_clear - $i * $slot_pitch}]
                } else {
                    dict set slot_x $side,$net [expr {$ox + $bx2 + $slot_clear + $i * $slot_pitch}]
                }
                incr i
            }
        }
        set ys [dict create]
        set half [expr {$jog_w / 2.0}]
        foreach a $found {
            lassign $a net side ax ay
            set ax [expr {$ax + $ox}]; set ay [expr {$ay + $oy}]
            set sx [dict get $slot_x $side,$net]
            via1 $ax $ay
            rect m2 $ax [expr {$ay - $half}] $sx [expr {$ay + $half}]
            via2 $sx $ay
            dict lappend ys $side,$net $ay
        }
        dict for {key list} $ys {
            set sx [dict get $slot_x $key]
            set low [tcl::mathfunc::min {*}$list]
            set high [tcl::mathfunc::max {*}$list]
            if {$high > $low} { rect m2 [expr {$sx - 0.14}] $low [expr {$sx + 0.14}] $high }
            lappend slots [list [lindex [split $key ,] 1] $sx [expr {$high + 0.2}]]
        }
        set x [expr {$ox + $bx2}]
        set previous_right [expr {$slot_clear + ([llength $right] - 1) * $slot_pitch}]
    }
    return [list $slots [expr {$x + $previous_right + $slot_pitch}]]
}

# a slice's own nets share one track with the same nets of the other slices
proc track_of {net} {
    if {[regexp {^(ONB|ON|X[0-2])_[0-7]$} $net -> name]} { return $name }
    if {[regexp {^(SHS|OUTR)[0-7]$} $net -> name]} { return $name }
    return $net
}

proc width_of {track} { expr {$track in {S R} ? $::bus_w : $::track_w} }

# the channel below the row: one metal2 track a net, stubs down on metal3
# returns {net {y a b}}; nets on a shared track must not overlap
proc build_channel {slots edge order} {
    global track_pitch stub_w
    set rows [dict create]
    set y [expr {$edge - 1.0}]
    set previous [width_of [lindex $order 0]]
    foreach track $order {
        set y [expr {$y - ($previous + [width_of $track]) / 2.0 - ($track_pitch - $::track_w)}]
        set previous [width_of $track]
        dict set rows $track $y
    }
    set tracks [dict create]
    foreach s $slots {
        lassign $s net x ytip
        set y [dict get $rows [track_of $net]]
        set hw [expr {$stub_w / 2.0}]
        rect m3 [expr {$x - $hw}] $ytip [expr {$x + $hw}] $y
        via2 $x $y
        if {[dict exists $tracks $net]} {
            lassign [dict get $tracks $net] - a b
            dict set tracks $net [list $y [expr {min($a, $x)}] [expr {max($b, $x)}]]
        } else {
            dict set tracks $net [list $y $x $x]
        }
    }
    dict for {net track} $tracks {
        lassign $track y a b
        dict for {other span} $tracks {
            lassign $span y2 c d
            if {$other ne $net && $y2 == $y && $c < $b + 1.0 && $d > $a - 1.0} {
                error "tracks of $net and $other overlap"
            }
        }
    }
    return $tracks
}

# devices: the select complements, then a slice a channel, each slice its
# nand4 (pfets, then the nfet stack from ONB down), its inverter and its two
# switches, the S switch and then the R switch drawn alike
set select {}
foreach i {0 1 2} {
    lappend select [list MSELP$i p {1 0.25 1} [list SELB$i SEL$i VDD VDD]]
    lappend select [list MSELN$i n {1 0.25 1} [list SELB$i SEL$i VSS VSS]]
}

proc slice {k} {
    set terms [list EN]
    foreach i {0 1 2} { lappend terms [expr {($k >> $i) & 1 ? "SEL$i" : "SELB$i"}] }
    set devices {}
    foreach term $terms i {0 1 2 3} {
        lappend devices [list MDP${k}_$i p {1 0.25 1} [list ONB_$k $term VDD VDD]]
    }
    set upper ONB_$k
    foreach term $terms i {0 1 2 3} {
        set lower [expr {$i == 3 ? "VSS" : "X${i}_$k"}]
        lappend devices [list MDN${k}_$i n {1 0.25 1} [list $upper $term $lower VSS]]
        set upper $lower
    }
    lappend devices [list MIP$k p {2 0.25 1} [list ON_$k ONB_$k VDD VDD]]
    lappend devices [list MIN$k n {1 0.25 1} [list ON_$k ONB_$k VSS VSS]]

    # the common node takes the fewer, inner stripes of each switch
    foreach side {S R} input [list SHS$k OUTR$k] {
        lappend devices [list MN$side$k nnat {20 0.7 4} [list $side ON_$k $input VSS]]
        lappend devices [list MP$side$k p {24 0.35 4} [list $side ONB_$k $input VDD]]
    }
    return $devices
}

set row $select
foreach k {0 1 2 3 4 5 6 7} { lappend row {*}[slice $k] }

lassign [build_row $row 0.0 0.0] slots row_end
set order {ONB ON X0 X1 X2 SHS OUTR VDD EN SEL0 SELB0 SEL1 SELB1 SEL2 SELB2 VSS S R}
set tracks [build_channel $slots 0.0 $order]

# tracks, and a label on each port's track at its left end; S and R are
# labelled halfway along, where the difference amplifier takes them
set ports {VDD VSS EN SEL0 SEL1 SEL2}
foreach k {0 1 2 3 4 5 6 7} { lappend ports SHS$k OUTR$k }
dict for {net track} $tracks {
    lassign $track y a b
    set half [expr {[width_of [track_of $net]] / 2.0}]
    rect m2 [expr {$a - 0.3}] [expr {$y - $half}] [expr {$b + 0.3}] [expr {$y + $half}]
    if {$net in $ports} {
        pin $net metal2 [expr {$a - 0.3}] [expr {$y - $half}] [expr {$a + 0.3}] [expr {$y + $half}]
    } elseif {$net in {S R}} {
        set middle [expr {round(($a + $b) * 100.0) / 200.0}]
        pin $net metal2 [expr {$middle - 0.3}] [expr {$y - $half}] [expr {$middle + 0.3}] [expr {$y + $half}]
    }
}

end_block
