source [file join [pwd] layout draw.tcl]
begin_block phr_pair

# sizes
set m1_w 29.0
set m1_l 0.18
set m1_nf 4
set refcap_w 9.85
set dummy_w 5.95
set load_w 11.1

# grid
set slot_pitch 0.8
set slot_clear 0.6
set mim_clear 1.6
set track_pitch 0.8
set track_w 0.4
set stub_w 0.4
set jog_w 0.3
set row_gap 1.4

# a device: name kind params nets (mos: D G S B; mim: top bottom; gap: width),
# and for a mos an optional drain growth
proc measure {device} {
    lassign $device name kind params
    if {$kind eq "gap"} { return [list {} [list 0 0 $params 0]] }
    if {$kind eq "mim"} {
        set gen [generate sky130_fd_pr__cap_mim_m3_1 [list w [lindex $params 0] l [lindex $params 1]]]
    } else {
        set gen [generate {*}[mos_params $kind {*}$params]]
    }
    set all {}
    dict for {layer list} [lindex $gen 1] { lappend all {*}$list }
    return [list $gen [bounds $all]]
}

# anchors in device coordinates: {net side layer x y}
proc anchors {device rects} {
    lassign $device name kind params nets drain_grow
    if {$kind eq "mim"} {
        lassign $nets top bottom
        lassign [bounds [rects_of $rects mimcapcontact]] cx1
        lassign [bounds [rects_of $rects metal3]] px1
        return [list [list $bottom left m3 [expr {$px1 + 0.5}] 0.0] \
            [list $top left m4 [expr {$cx1 + 0.5}] 0.0]]
    }
    lassign $params w l nf
    lassign $nets dnet gnet snet bnet
    set finger [expr {$w / double($nf)}]
    lassign [mos_terminals $rects $nf] stripes gates top_y ring_x
    if {$nf > 1 || $finger >= 2.0} {
        set ys [expr {-$finger / 4.0}]; set yd [expr {$finger / 4.0}]; set yb 0.0
    } else {
        set ys 0.0; set yd 0.0; set yb $top_y
    }

    # a longer drain where the schematic draws a larger junction
    if {$drain_grow ne ""} {
        set diff [expr {$kind in {p plvt} ? "pdiff" : "ndiff"}]
        lassign [bounds [rects_of $rects $diff]] da db dc dd
        set half [expr {$finger / 2.0}]
        if {[lindex $stripes end] > 0} {
            rect_later $diff [expr {$dc - 0.01}] -$half [expr {$dc + $drain_grow}] $half
        } else {
            rect_later $diff [expr {$da - $drain_grow}] -$half [expr {$da + 0.01}] $half
        }
    }

    set found {}
    set index 0
    foreach x $stripes {
        if {$index % 2 == 0} {
            lappend found [list $snet left m1 $x $ys]
        } else {
            lappend found [list $dnet right m1 $x $yd]
        }
        incr index
    }
    foreach gate $gates {
        lappend found [list $gnet left m1 {*}$gate]
    }
    lappend found [list $bnet right m1 $ring_x $yb]
    return $found
}

# a row: devices placed left to right, aligned to the channel side
# returns the slots {net x ytip} that reach the channel, the row's end and far side

proc build_row {devices x0 edge direction} {
    global slot_pitch slot_clear mim_clear row_gap jog_w
    set slots {}
    set x $x0
    set previous_right 0
    set far $edge
    foreach entry $devices {
        lassign $entry device mirror
        lassign [measure $device] gen box
        lassign $device name kind
        if {$kind eq "gap"} {
            set x [expr {$x + [lindex $box 2]}]
            continue
        }
        lassign $gen def rects
        set ::later {}
        set found [anchors $device $rects]

        # a mirrored device is the flipped image of its twin; capacitors keep their plates' side
        set flip [expr {$mirror && $kind ne "mim"}]
        if {$flip} {
            set found [lmap a $found {
                lassign $a net side layer ax ay
                list $net [expr {$side eq "left" ? "right" : "left"}] $layer [expr {-$ax}] $ay
            }]
            set ::later [lmap r $::later { lassign $r layer a b c d; list $layer [expr {-$c}] $b [expr {-$a}] $d }]
            lassign $box bx1 by1 bx2 by2
            set box [list [expr {-$bx2}] $by1 [expr {-$bx1}] $by2]
        }
        set nets [dict create left {} right {}]
        foreach a $found {
            lassign $a net side
            if {$net ni [dict get $nets $side]} { dict lappend nets $side $net }
        }

        # origin on the grid, slots beside the outline
        lassign $box bx1 by1 bx2 by2
        set clear [expr {$kind eq "mim" ? $mim_clear : $slot_clear}]
        set reach_left [expr {$clear + ([llength [dict get $nets left]] - 1) * $slot_pitch}]
        set x [expr {$x + max($row_gap, $previous_right + $reach_left + $slot_pitch)}]
        set ox [expr {round(($x - $bx1) * 200.0) / 200.0}]
        set oy [expr {round(($edge - ($direction eq "down" ? $by1 : $by2)) * 200.0) / 200.0}]
        place $def $ox $oy $flip
        set ::origin($name) $ox
        if {$direction eq "down"} {
            set far [expr {max($far, $oy + $by2)}]
        } else {
            set far [expr {min($far, $oy + $by1)}]
        }
        foreach r $::later {
            lassign $r layer a b c d
            rect $layer [expr {$a + $ox}] [expr {$b + $oy}] [expr {$c + $ox}] [expr {$d + $oy}]
        }
        set slot_x [dict create]
        foreach side {left right} edge_x [list [expr {$ox + $bx1 - $clear}] [expr {$ox + $bx2 + $clear}]] \
            step [list -$slot_pitch $slot_pitch] {
            set i 0
            foreach net [dict get $nets $side] {
                dict set slot_x $side,$net [expr {$edge_x + $i * $step}]
                incr i
            }
        }

        # jogs from the anchors to the slots
        set tips [dict create]
        set straps [dict create]
        foreach a $found {
            lassign $a net side layer ax ay
            set ax [expr {$ax + $ox}]; set ay [expr {$ay + $oy}]
            set key $side,$net
            set sx [dict get $slot_x $key]
            set half [expr {$jog_w / 2.0}]
            switch $layer {
                m1 {
                    via1 $ax $ay
                    rect m2 $ax [expr {$ay - $half}] $sx [expr {$ay + $half}]
                    via2 $sx $ay
                    dict lappend straps $key $ay
                }
                m3 {
                    set end [expr {$sx < $ax ? $sx - 0.2 : $sx + 0.2}]
                    rect m3 $ax [expr {$ay - 0.2}] $end [expr {$ay + 0.2}]
                }
                m4 {
                    rect m4 $ax [expr {$ay - 0.2}] $sx [expr {$ay + 0.2}]
                    via3 $sx $ay
                }
            }
            if {![dict exists $tips $key]} {
                dict set tips $key $ay
            } elseif {$direction eq "down"} {
                dict set tips $key [expr {max([dict get $tips $key], $ay)}]
            } else {
                dict set tips $key [expr {min([dict get $tips $key], $ay)}]
            }
        }
        dict for {key ytip} $tips {
            set sx [dict get $slot_x $key]
            if {[dict exists $straps $key] && [llength [dict get $straps $key]] > 1} {
                set ys [dict get $straps $key]
                rect m2 [expr {$sx - 0.14}] [tcl::mathfunc::min {*}$ys] [expr {$sx + 0.14}] [tcl::mathfunc::max {*}$ys]
            }
            set ytip [expr {$direction eq "down" ? $ytip + 0.2 : $ytip - 0.2}]
            lappend slots [list [lindex [split $key ,] 1] $sx $ytip]
        }
        set x [expr {$ox + $bx2}]
        set previous_right [expr {$clear + ([llength [dict get $nets right]] - 1) * $slot_pitch}]
    }
    set x [expr {$x + $previous_right + $slot_pitch}]
    return [list $slots $x $far]
}

# a channel: one met2 track a net, stubs from the row's slots
# returns the tracks {net y} and each net's extent; a name with + only
# reserves a track

proc build_channel {slots edge direction order} {
    global track_pitch stub_w
    set nets {}
    foreach net $order {
        if {[string index $net 0] eq "+" || [lsearch -exact -index 0 $slots $net] >= 0} { lappend nets $net }
    }
    foreach s $slots { if {[lindex $s 0] ni $nets} { lappend nets [lindex $s 0] } }
    set step [expr {$direction eq "down" ? -$track_pitch : $track_pitch}]
    set tracks {}
    set i 0
    foreach net $nets {
        lappend tracks [list $net [expr {$edge + ($step > 0 ? 1.0 : -1.0) + $i * $step}]]
        incr i
    }
    set extent [dict create]
    foreach s $slots {
        lassign $s net x ytip
        set y [lindex [lsearch -inline -index 0 $tracks $net] 1]
        set hw [expr {$stub_w / 2.0}]
        rect m3 [expr {$x - $hw}] $ytip [expr {$x + $hw}] $y
        via2 $x $y
        if {[dict exists $extent $net]} {
            lassign [dict get $extent $net] a b
            dict set extent $net [list [expr {min($a, $x)}] [expr {max($b, $x)}]]
        } else {
            dict set extent $net [list $x $x]
        }
    }
    return [list $tracks $extent]
}

proc row_nets {row} {
    set nets {}
    foreach entry $row {
        foreach net [lindex $entry 0 3] { if {$net ni $nets} { lappend nets $net } }
    }
    return $nets
}

# devices

proc follower {side} {
    set s [expr {$side eq "s"}]
    set o [expr {$s ? "SHS" : "OUTR"}]
    set d [expr {$s ? "SHD" : "DR"}]
    set ib [expr {$s ? "IBS" : "IBR"}]
    set n [string toupper $side]
    set top [list \
        [list m7_$side p {8 16 1} [list NB_$n $ib VDD VDD]] \
        [list m5_$side p {16 16 1} [list $ib $ib VDD VDD]] \
        [list m6_$side p {24 4 2} [list $o $ib VDD VDD]] \
        [list m11_$side p {2 0.5 1} [list $o ENP VDD VDD]] \
        [list m22_$side p {2 0.5 1} [list $d ENP VDD VDD]] \
        [list m12_$side p {1 0.5 1} [list $ib ENP VDD VDD]] \
        [list m13_$side p {1 0.5 1} [list LS_$n ENP VDD VDD]] \
        [list m16_$side p {1 0.5 1} [list ENB_$n ENP VDD VDD]] \
        [list m4_$side p {24 0.25 2} [list LS_$n LS_$n $o $o]] \
        [list m20_$side p {7.25 0.18 1} [list $d $d $o $o]] \
        [list m2_$side plvt {20 0.5 2} [list Y_$n LS_$n D1_$n $o]]]
    set bottom [list \
        [list m18_$side n {12 0.5 1} [list SH_$n NB_$n VSS VSS]] \
        [list m9_$side n {32 16 2} [list X_$n NB_$n VSS VSS]] \
        [list m8_$side n {8 16 1} [list NB_$n NB_$n VSS VSS]] \
        [list m10_$side n {8 16 1} [list LS_$n NB_$n VSS VSS]] \
        [list m21_$side n {8 16 1} [list $d NB_$n VSS VSS]] \
        [list m14_$side n {1 0.5 1} [list NB_$n ENB_$n VSS VSS]] \
        [list m15_$side n {1 0.5 1} [list X_$n ENB_$n VSS VSS]] \
        [list m17_$side n {1 0.5 1} [list ENB_$n ENP VSS VSS]] \
        [list m19_$side n {2 0.5 1} [list Y_$n ENP X_$n VSS]] \
        [list m3_$side nlvt {32 0.5 2} [list $o X_$n SH_$n VSS]] \
        [list c3_$side mim {16 16} [list X_$n VSS]]]
    return [list $top $bottom]
}

# the reset gate in two parts: the hold stack with RSTB's diode and pull-down, and the switch
proc resetgate {side part} {
    set g [expr {$side eq "s" ? "FGS" : "FGR"}]
    set n [string toupper $side]
    if {$part eq "hold"} {
        return [list \
            [list rh4_$side n {0.42 16 1} [list KS_$n KS_$n VSS VSS]] \
            [list rh3_$side n {0.42 16 1} [list KN_$n KN_$n KS_$n VSS]] \
            [list rh2_$side p {16 0.5 1} [list KN_$n KN_$n VHOLD_$n VHOLD_$n]] \
            [list rh1_$side p {16 0.5 1} [list VHOLD_$n VHOLD_$n VDD VDD]] \
            [list rm3_$side nlvt {1 0.5 1} [list VHOLD_$n VHOLD_$n RSTB_$n VSS]] \
            [list rm4_$side n {0.42 1 1} [list RSTB_$n RST VSS VSS]]]
    }
    return [list \
        [list rm2_$side p {0.42 8 1} [list $g RSTB_$n VRST VDD] 0.04] \
        [list rm1_$side n {0.42 2 1} [list $g RST VRST VSS]]]
}

proc sink {side} {
    set ib [expr {$side eq "s" ? "IBS" : "IBR"}]
    set n [string toupper $side]
    return [list \
        [list msw_$side n {2 0.5 1} [list $ib ENP SW_$n VSS]] \
        [list mc_$side n {20 1 5} [list SW_$n NCAS CAS_$n VSS]] \
        [list mn_$side n {10 8 5} [list CAS_$n NBIAS VSS VSS]]]
}

proc tagged {list mirror} { return [lmap d $list { list $d $mirror }] }

lassign [follower s] top_s bottom_s
lassign [follower r] top_r bottom_r

set half_w [expr {$m1_w / 2.0}]
set half_nf [expr {$m1_nf / 2}]
set quad [list \
    [list [list m1_sa p [list $half_w $m1_l $half_nf] {D1_S FGS SHS SHS}] 0] \
    [list [list m1_ra p [list $half_w $m1_l $half_nf] {D1_R FGR OUTR OUTR}] 0] \
    [list [list m1_rb p [list $half_w $m1_l $half_nf] {D1_R FGR OUTR OUTR}] 1] \
    [list [list m1_sb p [list $half_w $m1_l $half_nf] {D1_S FGS SHS SHS}] 1]]
set refcap [tagged [list \
    [list c2 mim [list $dummy_w $dummy_w] {FGR DR}] \
    [list c1 mim [list $refcap_w $refcap_w] {FGR REFE}] \
    [list c4 mim [list $load_w $load_w] {DR VSS}]] 1]

# the bias legs stand at the outer ends of the nfet row, under the pfets that take their current;
# the hold levels stand outside the reference capacitors and the gap, so the gate tracks stay short,
# and a clearance keeps C2's gate slot away from the reference pfet's RSTB slot, which the
# sensing side does not have beside it
set top_row [concat [tagged $top_s 0] [tagged [resetgate s hold] 0] [list {{spacer_s gap 0.0 {}} 0}] \
    [tagged [resetgate s switch] 0] $quad [tagged [lreverse [resetgate r switch]] 1] \
    [list {{clear_r gap 4.0 {}} 0}] $refcap \
    [tagged [lreverse [resetgate r hold]] 1] [tagged [lreverse $top_r] 1]]
set bottom_row [concat [tagged [sink s] 0] [tagged $bottom_s 0] \
    [tagged [lreverse $bottom_r] 1] [tagged [lreverse [sink r]] 1]]

# a gap on the sensing side as wide as the reference capacitors, found by a dry run
set drawing 0
build_row $top_row 0.0 0.0 down
lset top_row [expr {[llength $top_s] + [llength [resetgate s hold]]}] 0 2 [expr {$origin(m7_s) + $origin(m7_r) - $origin(m1_ra) - $origin(m1_rb)}]
set drawing 1

# top row, stubs down into the upper channel
lassign [build_row $top_row 0.0 0.0 down] top_slots top_end
set up_order {SHS FGS +SHS +OUTR FGR OUTR SHD DR VDD VSS ENP RST VRST}
set channel_up [build_channel $top_slots 0.0 down $up_order]
set up_bottom [expr {[lindex $channel_up 0 end 1] - 0.6}]

# bottom row, stubs up into the lower channel, centred on the axis
set axis [expr {($origin(m1_ra) + $origin(m1_rb)) / 2.0}]
set low_edge [expr {$up_bottom - 2.0 - [llength [row_nets $bottom_row]] * $track_pitch}]
set drawing 0
set low_width [lindex [build_row $bottom_row 0.0 $low_edge up] 1]
set drawing 1
set low_start [expr {$axis - $low_width / 2.0}]
lassign [build_row $bottom_row $low_start $low_edge up] low_slots low_end low_far

# the gate lines take the far tracks beside VSS, away from the followers' moving nets
set low_order [concat [lsearch -all -inline -not -regexp [row_nets $bottom_row] {^(VSS|NCAS|NBIAS)$}] VSS NCAS NBIAS]
set channel_low [build_channel $low_slots $low_edge up $low_order]

# links between channels, sensing nets on the left, the rest on the right
set channels [list $channel_up $channel_low]
set extents [list [lindex $channel_up 1] [lindex $channel_low 1]]
set right_x [expr {max($top_end, $low_end) + 1.0}]
set left_x [expr {min(0.0, $low_start) - 1.0}]
set hw [expr {$stub_w / 2.0}]
foreach t [lindex $channel_up 0] {
    lassign $t net y_up
    set twin [lsearch -inline -index 0 [lindex $channel_low 0] $net]
    if {[string index $net 0] eq "+" || $twin eq ""} continue
    if {[regexp {_S$|^SHS$|^SHD$|^FGS$|^IBS$} $net]} {
        set x $left_x; set left_x [expr {$left_x - $track_pitch}]
    } else {
        set x $right_x; set right_x [expr {$right_x + $track_pitch}]
    }
    set y_low [lindex $twin 1]
    rect m3 [expr {$x - $hw}] $y_low [expr {$x + $hw}] $y_up
    foreach index {0 1} y [list $y_up $y_low] {
        via2 $x $y
        set extent [lindex $extents $index]
        lassign [dict get $extent $net] a b
        dict set extent $net [list [expr {min($a, $x)}] [expr {max($b, $x)}]]
        lset extents $index $extent
    }
}

# gate tracks mirror each other about the axis
set extent [lindex $extents 0]
lassign [dict get $extent FGS] s1 s2
lassign [dict get $extent FGR] r1 r2
set low [expr {min($s1, 2.0 * $axis - $r2)}]
set high [expr {max($s2, 2.0 * $axis - $r1)}]
dict set extent FGS [list $low $high]
dict set extent FGR [list [expr {2.0 * $axis - $high}] [expr {2.0 * $axis - $low}]]
lset extents 0 $extent

# tracks
set half [expr {$track_w / 2.0}]
foreach channel $channels extent $extents {
    foreach t [lindex $channel 0] {
        lassign $t net y
        if {[string index $net 0] eq "+"} continue
        lassign [dict get $extent $net] a b
        rect m2 [expr {$a - 0.3}] [expr {$y - $half}] [expr {$b + 0.3}] [expr {$y + $half}]
    }
}

# gate shields: a second output track beside each gate track, tied at its ends
set tracks [lindex $channel_up 0]
set extent [lindex $extents 0]
foreach {gate out} {FGS SHS FGR OUTR} {
    set oy [lindex [lsearch -inline -index 0 $tracks $out] 1]
    set sy [lindex [lsearch -inline -index 0 $tracks +$out] 1]
    lassign [dict get $extent $gate] a b
    set a [expr {$a - 1.0}]; set b [expr {$b + 1.0}]
    lassign [dict get $extent $out] oa ob
    rect m2 [expr {min($a, $oa - 0.3)}] [expr {$oy - $half}] [expr {max($b, $ob + 0.3)}] [expr {$oy + $half}]
    rect m2 $a [expr {$sy - $half}] $b [expr {$sy + $half}]
    foreach x [list [expr {$a + 0.3}] [expr {$b - 0.3}]] {
        rect m1 [expr {$x - $half}] [expr {min($oy, $sy) - $half}] [expr {$x + $half}] [expr {max($oy, $sy) + $half}]
        via1 $x $oy
        via1 $x $sy
    }
}

# ports, then the inner nets that benches probe by name
set ports {VDD VSS ENP RST VRST NBIAS NCAS REFE FGS SHS SHD OUTR}
foreach net [concat $ports FGR DR IBS IBR] {
    foreach channel $channels extent $extents {
        set t [lsearch -inline -index 0 [lindex $channel 0] $net]
        if {$t eq ""} continue
        set y [lindex $t 1]
        set a [lindex [dict get $extent $net] 0]
        pin $net metal2 [expr {$a - 0.3}] [expr {$y - $half}] [expr {$a + 0.3}] [expr {$y + $half}] \
            [expr {$net in $ports}]
        break
    }
}

end_block
