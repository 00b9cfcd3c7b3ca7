source [file join [pwd] layout draw.tcl]
begin_block phr_bias

# grid
set slot_pitch 0.8
set slot_clear 0.6
set track_pitch 0.8
set track_w 0.4
set stub_w 0.4
set jog_w 0.3
set row_gap 1.4

# the reference resistor in stripes of equal length, joined in series
set rc_l 130.0
set rc_stripes 8

# a device: name kind params nets (mos: w l nf, D G S B; res: none, ends and body)
proc footprint {device} {
    lassign $device name kind params
    if {$kind eq "res"} {
        set l [expr {$::rc_l / $::rc_stripes}]
        set gen [generate sky130_fd_pr__res_high_po_0p35 \
            [list w 0.35 l $l nx $::rc_stripes guard 1 viagl 100 viagr 100]]
    } else {
        set gen [generate {*}[mos_params $kind {*}$params]]
    }
    set all {}
    dict for {layer list} [lindex $gen 1] { lappend all {*}$list }
    return [list $gen [bounds $all]]
}

# anchors in device coordinates: {net side x y}, each on metal1
proc anchors {device rects} {
    lassign $device name kind params nets
    if {$kind eq "res"} {
        lassign $nets first last body
        set tops {}; set bottoms {}
        foreach r [lsort -real -index 0 [rects_of $rects xpolycontact]] {
            if {[lindex $r 1] > 0} { lappend tops $r } else { lappend bottoms $r }
        }
        for {set i 0} {$i < [llength $tops] - 1} {incr i} {
            set pads [expr {$i % 2 == 0 ? $bottoms : $tops}]
            lassign [lindex $pads $i] a b
            lassign [lindex $pads [expr {$i + 1}]] - - c d
            rect_later m1 $a $b $c $d
        }
        lassign [lindex $tops 0] a - c d
        lassign [lindex $tops end] e - f
        set ring [lindex [lsort -real -index 2 [rects_of $rects psubdiffcont]] end]
        return [list [list $first left [expr {($a + $c) / 2.0}] [expr {$d - 0.3}]] \
            [list $last right [expr {($e + $f) / 2.0}] [expr {$d - 0.3}]] \
            [list $body right [expr {([lindex $ring 0] + [lindex $ring 2]) / 2.0}] 0.0]]
    }
    lassign $params w l nf
    lassign $nets dnet gnet snet bnet
    set finger [expr {$w / double($nf)}]
    lassign [mos_terminals $rects $nf] stripes gates top_y ring_x
    # narrow fingers take the body at the gate bar's height, clear of the drain
    set ys 0.0; set yd 0.0; set yb $top_y
    if {$nf > 1} { set ys [expr {-$finger / 4.0}]; set yd [expr {$finger / 4.0}] }
    if {$finger >= 2.0} {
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

# a row: devices left to right, their channel side on the edge; each terminal
# leaves on metal2 to a slot beside its device and runs down or up on metal3
# returns the slots {net x ytip} and the row's end
proc build_row {devices x0 edge direction} {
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
        set oy [expr {round(($direction eq "down" ? $edge - $by1 : $edge - $by2) * 200.0) / 200.0}]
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
            set ytip [expr {$direction eq "down" ? $high + 0.2 : $low - 0.2}]
            lappend slots [list [lindex [split $key ,] 1] $sx $ytip]
        }
        set x [expr {$ox + $bx2}]
        set previous_right [expr {$slot_clear + ([llength $right] - 1) * $slot_pitch}]
    }
    return [list $slots [expr {$x + $previous_right + $slot_pitch}]]
}

# a channel: one metal2 track a net, in the order given, below or above its row
proc build_channel {slots edge direction order} {
    global track_pitch stub_w
    set tracks [dict create]
    set i 0
    foreach net $order {
        if {[lsearch -index 0 $slots $net] < 0} continue
        set step [expr {1.0 + $i * $track_pitch}]
        dict set tracks $net [list [expr {$direction eq "down" ? $edge - $step : $edge + $step}] 1e9 -1e9]
        incr i
    }
    foreach s $slots {
        lassign $s net x ytip
        lassign [dict get $tracks $net] y a b
        set hw [expr {$stub_w / 2.0}]
        rect m3 [expr {$x - $hw}] $ytip [expr {$x + $hw}] $y
        via2 $x $y
        dict set tracks $net [list $y [expr {min($a, $x)}] [expr {max($b, $x)}]]
    }
    return $tracks
}

# devices, in signal order; the mirror's legs and the pfet mirror's legs stand
# side by side in one orientation. MDU and the keeper's pfets stay one finger
# each as in the schematic, because the models bin a fingered device apart and
# the extracted keeper level moved 6 mV when they were split
set top_row {
    {MPI p {0.42 1 1} {SLEEP EN VDD VDD}}
    {MNI n {0.42 1 1} {SLEEP EN VSS VSS}}
    {RC res {} {NCAS NBIAS VSS}}
    {MSP p {0.42 0.5 1} {PGATE EN VDD VDD}}
    {MPP plvt {2 2 2} {PCASP PGATE VDD VDD}}
    {MPV plvt {2 2 2} {PCASV PGATE VDD VDD}}
    {MPA plvt {2 2 2} {PCASA PGATE VDD VDD}}
    {MQP plvt {8 0.5 2} {PGATE PGATE PCASP VDD}}
    {MQV plvt {8 0.5 2} {MID PGATE PCASV VDD}}
    {MQA plvt {8 0.5 2} {IBA PGATE PCASA VDD}}
    {MREP p {5.8 0.18 1} {VRST VRST MID MID}}
    {MDU n {24 1 1} {MID MID DL VSS}}
    {MDL n {6 4 1} {DL DL DBOT VSS}}
    {MDB n {1 0.5 1} {DBOT EN VSS VSS}}
    {MKS p {0.42 1 1} {KS EN VDD VDD}}
    {MKP1 p {32 0.5 1} {KP KP KS KS}}
    {MKP2 p {32 0.5 1} {VRST VRST KP KP}}
    {MKN1 n {0.42 8 1} {VRST VRST KN VSS}}
    {MKN2 n {0.42 8 1} {KN KN VSS VSS}}
}
set bottom_row {
    {MSN n {0.42 0.5 1} {IREF SLEEP VSS VSS}}
    {MEN nlvt {1 0.5 1} {IREF EN NCAS VSS}}
    {MSB n {0.42 0.5 1} {NBIAS SLEEP VSS VSS}}
    {MCP n {20 1 5} {PGATE NCAS CASP VSS}}
    {MCREF n {20 1 5} {NBIAS NCAS CASREF VSS}}
    {MCV n {8 1 2} {VRST NCAS CASV VSS}}
    {MNP n {10 8 5} {CASP NBIAS VSS VSS}}
    {MNREF n {10 8 5} {CASREF NBIAS VSS VSS}}
    {MNV n {4 8 2} {CASV NBIAS VSS VSS}}
}

# top row, stubs down into the upper channel
lassign [build_row $top_row 0.0 0.0 down] top_slots top_end
set upper [build_channel $top_slots 0.0 down \
    {VDD EN SLEEP PGATE PCASP PCASV PCASA IBA MID VRST DL DBOT KS KP KN NCAS NBIAS VSS}]
set upper_bottom [expr {[tcl::mathfunc::min {*}[lmap t [dict values $upper] { lindex $t 0 }]] - 0.6}]

# bottom row, stubs up into the lower channel
set lower_order {NCAS NBIAS VSS EN SLEEP PGATE VRST CASP CASREF CASV IREF}
set lower_edge [expr {$upper_bottom - 2.0 - [llength $lower_order] * $track_pitch}]
lassign [build_row $bottom_row 0.0 $lower_edge up] bottom_slots bottom_end
set lower [build_channel $bottom_slots $lower_edge up $lower_order]

# links between the channels on metal3, right of both rows
set link_x [expr {max($top_end, $bottom_end) + 1.0}]
dict for {net track} $lower {
    if {![dict exists $upper $net]} continue
    set y_upper [lindex [dict get $upper $net] 0]
    set y_lower [lindex $track 0]
    set hw [expr {$stub_w / 2.0}]
    rect m3 [expr {$link_x - $hw}] $y_lower [expr {$link_x + $hw}] $y_upper
    via2 $link_x $y_upper
    via2 $link_x $y_lower
    foreach channel {upper lower} {
        lassign [dict get [set $channel] $net] y a b
        dict set $channel $net [list $y $a $link_x]
    }
    set link_x [expr {$link_x + $track_pitch}]
}

# tracks, and a label on each port's track
set half [expr {$track_w / 2.0}]
set ports {VDD VSS EN IREF VRST NBIAS NCAS IBA}
set labelled {}
foreach channel [list $upper $lower] {
    dict for {net track} $channel {
        lassign $track y a b
        rect m2 [expr {$a - 0.3}] [expr {$y - $half}] [expr {$b + 0.3}] [expr {$y + $half}]
        if {$net in $ports && $net ni $labelled} {
            pin $net metal2 [expr {$a - 0.3}] [expr {$y - $half}] [expr {$a + 0.3}] [expr {$y + $half}]
            lappend labelled $net
        }
    }
}

end_block
