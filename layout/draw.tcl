# drawing helpers shared by the block scripts: units, rectangles, vias and
# the kit's device generators; each script sets ::top before it generates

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

# device generation, once per size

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
    load $::top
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

proc mos_params {kind w l nf} {
    set type [dict get {p sky130_fd_pr__pfet_01v8 plvt sky130_fd_pr__pfet_01v8_lvt
        n sky130_fd_pr__nfet_01v8 nlvt sky130_fd_pr__nfet_01v8_lvt
        nnat sky130_fd_pr__nfet_03v3_nvt} $kind]
    set finger [expr {$w / double($nf)}]
    return [list $type [list w $finger l $l nf $nf m 1 guard 1 viagr 100 full_metal 1]]
}

# painting inside a device is queued until its origin is known
set later {}
proc rect_later {layer x1 y1 x2 y2} { lappend ::later [list $layer $x1 $y1 $x2 $y2] }

# Terminals of a generated MOS in its own coordinates: the x of each source and drain
# stripe from the left, the gate contacts that wiring reaches {x y}, the y of the top gate
# bar and the x of the body ring's right side. Each gate bar gets a met1 pad, and the
# bottom bar is reached only where the top bar leaves fingers out.
proc mos_terminals {rects nf} {
    set stripes [lsort -real [lmap r [rects_of $rects {pdiffc ndiffc mvndiffc}] {
        lassign $r a b c d; expr {($a + $c) / 2.0} }]]
    set top {}; set bottom {}
    foreach r [rects_of $rects polycont] {
        if {[lindex $r 1] > 0} { lappend top $r } else { lappend bottom $r }
    }
    set gates {}
    foreach bar [list $top $bottom] used [list 1 [expr {[llength $top] < $nf}]] {
        if {$bar eq {}} continue
        lassign [bounds $bar] a b c d
        set grow [expr {max(0.06, (0.42 - ($c - $a)) / 2.0)}]
        rect_later m1 [expr {$a - $grow}] [expr {$b - 0.03}] [expr {$c + $grow}] [expr {$d + 0.03}]
        if {!$used} continue
        lassign [lindex [lsort -real -index 0 $bar] 0] fa - fc
        lappend gates [list [expr {($fa + $fc) / 2.0}] [expr {($b + $d) / 2.0}]]
    }
    lassign [bounds $top] - b - d
    lassign [lindex [lsort -real -index 2 [rects_of $rects {nsubdiffcont psubdiffcont mvpsubdiffcont}]] end] ra - rc
    return [list $stripes $gates [expr {($b + $d) / 2.0}] [expr {($ra + $rc) / 2.0}]]
}

# a label on metal at a box; a port when asked
proc pin {net layer x1 y1 x2 y2 {port 1}} {
    box values [u $x1] [u $y1] [u $x2] [u $y2]
    label $net c $layer
    if {$port} { port make }
}

# each block is drawn in a folder of its own under build/layout, because
# generated cells from an earlier run or another block must never be read back
proc begin_block {name} {
    set ::top $name
    set out [file join [pwd] build layout $name]
    file mkdir $out
    cd $out
    foreach stale [glob -nocomplain *.mag *.ext] { file delete $stale }
    snap internal
    drc off
    load $name
}

proc end_block {} {
    select top cell
    puts "$::top bbox [box values]"
    save $::top
    gds write [file join .. $::top.gds]
    quit -noprompt
}
