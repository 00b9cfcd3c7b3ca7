set root [pwd]
set out [file join $root build layout]
file mkdir $out
cd $out
foreach stale [glob -nocomplain *.mag *.ext] { file delete $stale }
snap internal
drc off
load phr_core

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

proc u {v} { return [expr {int(round($v * 200.0))}] }

# a dry run with drawing off measures a row before it is drawn
set drawing 1

proc rect {layer x1 y1 x2 y2} {
    if {!$::drawing} return
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    box values [u $x1] [u $y1] [u $x2] [u $y2]
    paint $layer
}

proc centred {x y half} {
    box values [expr {[u $x] - $half}] [expr {[u $y] - $half}] \
        [expr {[u $x] + $half}] [expr {[u $y] + $half}]
}

proc via1 {x y} { if {$::drawing} { centred $x $y 26; sky130::via1_draw } }
proc via2 {x y} { if {$::drawing} { centred $x $y 28; sky130::via2_draw } }
proc via3 {x y} { if {$::drawing} { centred $x $y 32; sky130::via3_draw } }

# device generation and geometry

array set generated {}

proc generate {type params} {
    global generated
    set key "$type $params"
    if {[info exists generated($key)]} { return $generated($key) }
    load gen_scratch
    box values 0 0 0 0
    set inst [magic::gencell_create $type sky130 $params]
    set def [instance list celldef $inst]
    writeall force $def
    load phr_core
    set generated($key) [list $def [read_rects $def.mag]]
    return $generated($key)
}

# rectangles of a saved cell in um, by layer
proc read_rects {file} {
    set scale 0.01
    set layer ""
    set rects [dict create]
    set chan [open $file]
    foreach line [split [read $chan] "\n"] {
        if {[regexp {^magscale (\d+) (\d+)} $line -> a b]} {
            set scale [expr {0.01 * $a / $b}]
        } elseif {[regexp {^<< (\S+) >>} $line -> layer]} {
        } elseif {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            if {$layer eq "checkpaint"} continue
            dict lappend rects $layer [list [expr {$x1 * $scale}] [expr {$y1 * $scale}] \
                [expr {$x2 * $scale}] [expr {$y2 * $scale}]]
        }
    }
    close $chan
    return $rects
}

proc rects_of {rects layers} {
    set found {}
    foreach layer $layers {
        if {[dict exists $rects $layer]} { lappend found {*}[dict get $rects $layer] }
    }
    return $found
}

proc bounds {list} {
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    foreach r $list {
        lassign $r a b c d
        set x1 [expr {min($x1, $a)}]; set y1 [expr {min($y1, $b)}]
        set x2 [expr {max($x2, $c)}]; set y2 [expr {max($y2, $d)}]
    }
    return [list $x1 $y1 $x2 $y2]
}

proc place {def x y {flip 0}} {
    if {!$::drawing} return
    box values [u $x] [u $y] [u $x] [u $y]
    if {$flip} { getcell $def h child 0 0 } else { getcell $def child 0 0 }
}

# a device: name kind params nets (mos: D G S B; mim: top bottom; gap: width)
# returns its footprint and the anchors that reach its slots

proc mos_params {kind w l nf} {
    set type [dict get {p sky130_fd_pr__pfet_01v8 plvt sky130_fd_pr__pfet_01v8_lvt
        n sky130_fd_pr__nfet_01v8 nlvt sky130_fd_pr__nfet_01v8_lvt} $kind]
    set finger [expr {$w / double($nf)}]
    return [list $type [list w $finger l $l nf $nf m 1 guard 1 viagr 100 full_metal 1]]
}

proc measure {device} {
    lassign $device name kind params nets
    if {$kind eq "gap"} { return [list {} [list 0 0 $params 0]] }
    if {$kind eq "mim"} {
        lassign $params w l
        set gen [generate sky130_fd_pr__cap_mim_m3_1 [list w $w l $l]]
    } else {
        lassign $params w l nf
        set gen [generate {*}[mos_params $kind $w $l $nf]]
    }
    lassign $gen def rects
    set all {}
    dict for {layer list} $rects { lappend all {*}$list }
    return [list $gen [bounds $all]]
}

# anchors in device coordinates: {net side layer x y}
proc anchors {device rects} {
    lassign $device name kind params nets drain_grow
    set found {}
    if {$kind eq "mim"} {
        lassign $nets top bottom
        lassign [bounds [rects_of $rects mimcapcontact]] cx1
        lassign [bounds [rects_of $rects metal3]] px1
        lappend found [list $bottom left m3 [expr {$px1 + 0.5}] 0.0] \
            [list $top left m4 [expr {$cx1 + 0.5}] 0.0]
    } else {
        lassign $params w l nf
        lassign $nets dnet gnet snet bnet
        set finger [expr {$w / double($nf)}]
        set stripes [lsort -real -index 0 [lmap r [rects_of $rects {pdiffc ndiffc}] {
            lassign $r a b c d; list [expr {($a + $c) / 2.0}] $b $d }]]
        if {$nf > 1 || $finger >= 2.0} {
            set ys [expr {-$finger / 4.0}]; set yd [expr {$finger / 4.0}]; set yb 0.0
        } else {
            set ys 0.0; set yd 0.0; set yb {}
        }
        # a longer drain where the schematic draws a larger junction
        if {$drain_grow ne ""} {
            set diff [expr {$kind in {p plvt} ? "pdiff" : "ndiff"}]
            lassign [bounds [rects_of $rects $diff]] da db dc dd
            set d_index [expr {[llength $stripes] - 1}]
            if {[lindex $stripes $d_index 0] > 0} {
                rect_later $diff [expr {$dc - 0.01}] [expr {-$finger / 2.0}] [expr {$dc + $drain_grow}] [expr {$finger / 2.0}]
            } else {
                rect_later $diff [expr {$da - $drain_grow}] [expr {-$finger / 2.0}] [expr {$da + 0.01}] [expr {$finger / 2.0}]
            }
        }

        set index 0
        foreach stripe $stripes {
            lassign $stripe x
            if {$index % 2 == 0} {
                lappend found [list $snet left m1 $x $ys]
            } else {
                lappend found [list $dnet right m1 $x $yd]
            }
            incr index
        }
        set top {}; set bottom {}
        foreach r [rects_of $rects polycont] {
            lassign $r a b c d
            if {$b > 0} { lappend top $r } else { lappend bottom $r }
        }
        foreach bar [list $top $bottom] used [list 1 [expr {[llength $top] < $nf}]] {
            if {$bar eq {}} continue
            lassign [bounds $bar] a b c d
            set grow [expr {max(0.06, (0.42 - ($c - $a)) / 2.0)}]
            rect_later m1 [expr {$a - $grow}] [expr {$b - 0.03}] [expr {$c + $grow}] [expr {$d + 0.03}]
            if {!$used} continue
            set first [lindex [lsort -real -index 0 $bar] 0]
            lassign $first fa fb fc fd
            lappend found [list $gnet left m1 [expr {($fa + $fc) / 2.0}] [expr {($b + $d) / 2.0}]]
        }
        set ring [lindex [lsort -real -index 2 [rects_of $rects {nsubdiffcont psubdiffcont}]] end]
        lassign $ring ra rb rc rd
        if {$yb eq {}} {
            lassign [bounds $top] a b c d
            set yb [expr {($b + $d) / 2.0}]
        }
        lappend found [list $bnet right m1 [expr {($ra + $rc) / 2.0}] $yb]
    }
    return $found
}

# painting inside a device is queued until its origin is known
set later {}
proc rect_later {layer x1 y1 x2 y2} { global later; lappend later [list $layer $x1 $y1 $x2 $y2] }

# a row: devices placed left to right, aligned to the channel side
# returns the slots {net x ytip} that reach the channel

proc build_row {devices x0 edge direction} {
    global slot_pitch slot_clear mim_clear row_gap later jog_w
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
        set later {}
        set found [anchors $device $rects]

        # a mirrored device is the flipped image of its twin; capacitors keep their plates' side
        set flip [expr {$mirror && $kind ne "mim"}]
        if {$flip} {
            set found [lmap a $found {
                lassign $a net side layer ax ay
                list $net [expr {$side eq "left" ? "right" : "left"}] $layer [expr {-$ax}] $ay
            }]
            set later [lmap r $later { lassign $r layer a b c d; list $layer [expr {-$c}] $b [expr {-$a}] $d }]
            lassign $box bx1 by1 bx2 by2
            set box [list [expr {-$bx2}] $by1 [expr {-$bx1}] $by2]
        }
        set left {}; set right {}
        foreach a $found {
            lassign $a net side
            if {$side eq "left"} {
                if {$net ni $left} { lappend left $net }
            } elseif {$net ni $right} { lappend right $net }
        }
        lassign $box bx1 by1 bx2 by2
        set clear [expr {$kind eq "mim" ? $mim_clear : $slot_clear}]
        set reach_left [expr {$clear + ([llength $left] - 1) * $slot_pitch}]
        set x [expr {$x + max($row_gap, $previous_right + $reach_left + $slot_pitch)}]
        set ox [expr {$x - $bx1}]
        if {$direction eq "down"} { set oy [expr {$edge - $by1}] } else { set oy [expr {$edge - $by2}] }
        set ox [expr {round($ox * 200.0) / 200.0}]
        set oy [expr {round($oy * 200.0) / 200.0}]
        place $def $ox $oy $flip
        set ::origin($name) $ox
        if {$direction eq "down"} {
            set far [expr {max($far, $oy + $by2)}]
        } else {
            set far [expr {min($far, $oy + $by1)}]
        }
        foreach r $later {
            lassign $r layer a b c d
            rect $layer [expr {$a + $ox}] [expr {$b + $oy}] [expr {$c + $ox}] [expr {$d + $oy}]
        }
        set slot_x [dict create]
        set i 0
        foreach net $left {
            dict set slot_x left,$net [expr {$ox + $bx1 - $clear - $i * $slot_pitch}]
            incr i
        }
        set i 0
        foreach net $right {
            dict set slot_x right,$net [expr {$ox + $bx2 + $clear + $i * $slot_pitch}]
            incr i
        }
        set tips [dict create]
        foreach a $found {
            lassign $a net side layer ax ay
            set ax [expr {$ax + $ox}]; set ay [expr {$ay + $oy}]
            set sx [dict get $slot_x $side,$net]
            set half [expr {$jog_w / 2.0}]
            switch $layer {
                m1 {
                    via1 $ax $ay
                    rect m2 $ax [expr {$ay - $half}] $sx [expr {$ay + $half}]
                    via2 $sx $ay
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
            set key $side,$net
            if {![dict exists $tips $key]} {
                dict set tips $key $ay
            } elseif {$direction eq "down"} {
                dict set tips $key [expr {max([dict get $tips $key], $ay)}]
            } else {
                dict set tips $key [expr {min([dict get $tips $key], $ay)}]
            }
        }
        dict for {key ytip} $tips {
            set ytip [expr {$direction eq "down" ? $ytip + 0.2 : $ytip - 0.2}]
            regexp {^[a-z]+,(.*)$} $key -> net
            set ys [lmap a $found {
                lassign $a n side layer ax ay
                if {"$side,$n" ne $key || $layer ne "m1"} continue
                expr {$ay + $oy}
            }]
            if {[llength $ys] > 1} {
                set sx [dict get $slot_x $key]
                rect m2 [expr {$sx - 0.14}] [tcl::mathfunc::min {*}$ys] [expr {$sx + 0.14}] [tcl::mathfunc::max {*}$ys]
            }
            lappend slots [list $net [dict get $slot_x $key] $ytip]
        }
        set x [expr {$ox + $bx2}]
        set previous_right [expr {$clear + ([llength $right] - 1) * $slot_pitch}]
    }
    set x [expr {$x + $previous_right + $slot_pitch}]
    return [list $slots $x $far]
}

# a channel: one met2 track a net, stubs from the row's slots
# returns the tracks {net y} and each net's extent; a name with + only
# reserves a track

proc build_channel {slots edge direction order} {
    global track_pitch track_w stub_w
    set nets {}
    foreach net $order {
        if {[string index $net 0] eq "+"} { lappend nets $net; continue }
        foreach s $slots { if {[lindex $s 0] eq $net && $net ni $nets} { lappend nets $net } }
    }
    foreach s $slots { if {[lindex $s 0] ni $nets} { lappend nets [lindex $s 0] } }
    set tracks {}
    set i 0
    foreach net $nets {
        if {$direction eq "down"} {
            set y [expr {$edge - 1.0 - $i * $track_pitch}]
        } else {
            set y [expr {$edge + 1.0 + $i * $track_pitch}]
        }
        lappend tracks [list $net $y]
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
    set g [expr {$s ? "FGS" : "FGR"}]
    set o [expr {$s ? "SHS" : "OUTR"}]
    set d [expr {$s ? "SHD" : "DR"}]
    set ib [expr {$s ? "IBS" : "IBR"}]
    set n [string toupper $side]
    set top [list \
        [list m7_$side p {8 16 1} [list NB_$n $ib VDD VDD]] \
        [list m5_$side p {16 16 1} [list $ib $ib VDD VDD]] \
        [list m6_$side p {24 4 2} [list $o $ib VDD VDD]] \
        [list m11_$side p {2 0.5 1} [list $o EN VDD VDD]] \
        [list m22_$side p {2 0.5 1} [list $d EN VDD VDD]] \
        [list m12_$side p {1 0.5 1} [list $ib EN VDD VDD]] \
        [list m13_$side p {1 0.5 1} [list LS_$n EN VDD VDD]] \
        [list m16_$side p {1 0.5 1} [list ENB_$n EN VDD VDD]] \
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
        [list m17_$side n {1 0.5 1} [list ENB_$n EN VSS VSS]] \
        [list m19_$side n {2 0.5 1} [list Y_$n EN X_$n VSS]] \
        [list m3_$side nlvt {32 0.5 2} [list $o X_$n SH_$n VSS]] \
        [list c3_$side mim {16 16} [list X_$n VSS]]]
    return [list $top $bottom]
}

proc resetgate {side} {
    set g [expr {$side eq "s" ? "FGS" : "FGR"}]
    set n [string toupper $side]
    return [list \
        [list rm3_$side n {0.42 4 1} [list VRST VRST RSTB_$n VSS]] \
        [list rm4_$side n {0.42 8 1} [list RSTB_$n FG_RST VSS VSS]] \
        [list rm2_$side p {0.42 8 1} [list $g RSTB_$n VRST VDD] 0.04] \
        [list rm1_$side n {0.42 2 1} [list $g FG_RST VRST VSS]]]
}

proc reversed {list} { return [lreverse $list] }
proc tagged {list mirror} { return [lmap d $list { list $d $mirror }] }

lassign [follower s] top_s bottom_s
lassign [follower r] top_r bottom_r
set reset_s [resetgate s]
set reset_r [resetgate r]

set half_w [expr {$m1_w / 2.0}]
set half_nf [expr {$m1_nf / 2}]
set quad [list \
    [list [list m1_sa p [list $half_w $m1_l $half_nf] {D1_S FGS SHS SHS}] 0] \
    [list [list m1_ra p [list $half_w $m1_l $half_nf] {D1_R FGR OUTR OUTR}] 0] \
    [list [list m1_rb p [list $half_w $m1_l $half_nf] {D1_R FGR OUTR OUTR}] 1] \
    [list [list m1_sb p [list $half_w $m1_l $half_nf] {D1_S FGS SHS SHS}] 1]]
set refcap [list \
    [list [list c2 mim [list $dummy_w $dummy_w] {FGR DR}] 1] \
    [list [list c1 mim [list $refcap_w $refcap_w] {FGR REFE}] 1] \
    [list [list c4 mim [list $load_w $load_w] {DR VSS}] 1]]
set refcap_width 0.0
foreach entry $refcap {
    lassign [measure [lindex $entry 0]] gen box
    set refcap_width [expr {$refcap_width + [lindex $box 2] - [lindex $box 0] + 3.0}]
}
set spacer [list [list [list spacer_s gap $refcap_width {}] 0]]

set top_row [concat [tagged $top_s 0] $spacer [tagged $reset_s 0] $quad \
    [tagged [reversed $reset_r] 1] $refcap [tagged [reversed $top_r] 1]]
set bottom_row [concat [tagged $bottom_s 0] [tagged [reversed $bottom_r] 1]]


# resistor array: units of eight stripes in series, both ends at the top
set unit_order {D U L F U L U L F U L S R L U F L U L U F L U D}
set chains [dict create \
    U {P UP1 UP2 UP3 UP4 UP5 UP6 UP7 LEGH} \
    L {P DN1 DN2 DN3 DN4 DN5 DN6 DN7 LEGL} \
    F {N FB1 FB2 FB3 VOUT} \
    S {SHS P} \
    R {OUTR N}]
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

set array_switches [tagged [list \
    [list ma1 p {8 0.15 2} {LEGH ENB_A VDD VDD}] \
    [list ma3 p {1 0.5 1} {ENB_A EN VDD VDD}] \
    [list ma4 n {0.5 0.5 1} {ENB_A EN VSS VSS}] \
    [list ma2 n {4 0.5 1} {LEGL EN VSS VSS}]] 0]

# top row, stubs down into the upper channel
set top_edge 0.0
lassign [build_row $top_row 0.0 $top_edge down] top_slots top_end
set up_order {SHS FGS +SHS +OUTR FGR OUTR SHD DR VDD VSS EN FG_RST VRST}
set channel_up [build_channel $top_slots $top_edge down $up_order]
set up_bottom [expr {[lindex $channel_up 0 end 1] - 0.6}]

# bottom row, stubs up into the lower channel, centred on the axis
set axis [expr {($origin(m1_ra) + $origin(m1_rb)) / 2.0}]
set low_tracks [llength [row_nets $bottom_row]]
set low_edge [expr {$up_bottom - 1.0 - $low_tracks * $track_pitch - 1.0}]
set drawing 0
set low_width [lindex [build_row $bottom_row 0.0 $low_edge up] 1]
set drawing 1
lassign [build_row $bottom_row [expr {$axis - $low_width / 2.0}] $low_edge up] low_slots low_end low_far
set channel_low [build_channel $low_slots $low_edge up {}]

# array row, stubs up into the array channel
set array_nets [concat VSS [row_nets $array_switches]]
foreach nodes [dict values $chains] {
    foreach net $nodes { if {$net ni $array_nets} { lappend array_nets $net } }
}
set array_edge [expr {$low_far - 1.0 - [llength $array_nets] * $track_pitch - 1.0}]
lassign [build_array $axis $array_edge] array_slots array_end array_far array_start
lassign [build_row $array_switches $array_end $array_edge up] switch_slots switch_end
set channel_array [build_channel [concat $array_slots $switch_slots] $array_edge up \
    {P N VOUT SHS OUTR VSS}]

# links between channels, sensing nets on the left, the rest on the right
set channels [list $channel_up $channel_low $channel_array]
set right_x [expr {max($top_end, $low_end, $switch_end) + 1.0}]
set left_x [expr {min(0.0, $array_start) - 1.0}]
set all_nets {}
foreach channel $channels {
    foreach t [lindex $channel 0] {
        set net [lindex $t 0]
        if {[string index $net 0] ne "+" && $net ni $all_nets} { lappend all_nets $net }
    }
}
set extents {}
foreach channel $channels { lappend extents [lindex $channel 1] }
foreach net $all_nets {
    set ys {}
    set index 0
    foreach channel $channels {
        set t [lsearch -inline -index 0 [lindex $channel 0] $net]
        if {$t ne ""} { lappend ys [list $index [lindex $t 1]] }
        incr index
    }
    if {[llength $ys] < 2} continue
    if {[regexp {_S$|^SHS$|^SHD$|^FGS$|^IBS$} $net]} {
        set x $left_x; set left_x [expr {$left_x - $track_pitch}]
    } else {
        set x $right_x; set right_x [expr {$right_x + $track_pitch}]
    }
    set ylist [lmap p $ys { lindex $p 1 }]
    set hw [expr {$stub_w / 2.0}]
    rect m3 [expr {$x - $hw}] [tcl::mathfunc::min {*}$ylist] [expr {$x + $hw}] [tcl::mathfunc::max {*}$ylist]
    foreach p $ys {
        lassign $p index y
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
foreach {gate out} {FGS SHS FGR OUTR} {
    set tracks [lindex $channel_up 0]
    set extent [lindex $extents 0]
    set gy [lindex [lsearch -inline -index 0 $tracks $gate] 1]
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

# ports, then the reference side's inner nets, which benches probe by name
set ports {VDD VSS EN FG_RST VRST IBS IBR REFE FGS SHS SHD P N VOUT}
foreach net [concat $ports FGR OUTR] {
    foreach channel $channels extent $extents {
        set t [lsearch -inline -index 0 [lindex $channel 0] $net]
        if {$t eq ""} continue
        lassign $t - y
        lassign [dict get $extent $net] a b
        rect m2 [expr {$a - 0.3}] [expr {$y - $half}] [expr {$a + 0.3}] [expr {$y + $half}]
        box values [u [expr {$a - 0.3}]] [u [expr {$y - $half}]] [u [expr {$a + 0.3}]] [u [expr {$y + $half}]]
        label $net c metal2
        if {$net in $ports} { port make }
        break
    }
}

select top cell
puts "phr_core bbox [box values]"
save phr_core
gds write phr_core.gds
quit -noprompt
