package require Tcl 8.6

namespace eval plot {}

# round steps of 1, 2 and 5 that give about five divisions
proc plot::linear_ticks {low high} {
    if {$high <= $low} {
        error "plot: empty range $low to $high"
    }
    set raw [expr {($high - $low) / 5.0}]
    set decade [expr {10.0 ** floor(log10($raw))}]
    foreach factor {1 2 5 10} {
        set step [expr {$factor * $decade}]
        if {$step >= $raw} break
    }
    set first [expr {ceil($low / $step - 1e-9) * $step}]
    set ticks {}
    for {set value $first} {$value <= $high + 1e-9 * $step} {set value [expr {$value + $step}]} {
        lappend ticks [expr {abs($value) < 1e-9 * $step ? 0.0 : $value}]
    }
    return $ticks
}

proc plot::log_ticks {low high} {
    if {$low <= 0 || $high <= $low} {
        error "plot: log range $low to $high"
    }
    set ticks {}
    for {set power [expr {int(ceil(log10($low) - 1e-9))}]} {$power <= floor(log10($high) + 1e-9)} {incr power} {
        lappend ticks [expr {10.0 ** $power}]
    }
    return $ticks
}

proc plot::label {value} {
    return [format %g $value]
}

proc plot::limits {series axis} {
    set values {}
    foreach line $series {
        foreach point [dict get $line points] {
            lappend values [lindex $point $axis]
        }
    }
    if {[llength $values] == 0} {
        error "plot: no points"
    }
    set values [lsort -real $values]
    return [list [lindex $values 0] [lindex $values end]]
}

# series: list of dicts with points {{x y} ...}, colour and name
proc plot::svg {series args} {
    set options [dict merge {title "" xlabel "" ylabel "" xlog 0 ylog 0 width 640 height 400 markers {}} $args]
    dict with options {}

    set left 80
    set right 20
    set top 40
    set bottom 60
    set plot_width [expr {$width - $left - $right}]
    set plot_height [expr {$height - $top - $bottom}]

    lassign [plot::limits $series 0] xlow xhigh
    lassign [plot::limits $series 1] ylow yhigh
    if {$ylog} {
        set ylow [expr {10.0 ** floor(log10($ylow))}]
        set yhigh [expr {10.0 ** ceil(log10($yhigh))}]
        set yticks [plot::log_ticks $ylow $yhigh]
    } else {
        set margin [expr {0.05 * ($yhigh - $ylow)}]
        if {$margin == 0} {
            set margin [expr {abs($yhigh) > 0 ? 0.05 * abs($yhigh) : 1.0}]
        }
        set ylow [expr {$ylow - $margin}]
        set yhigh [expr {$yhigh + $margin}]
        set yticks [plot::linear_ticks $ylow $yhigh]
    }
    set xticks [expr {$xlog ? [plot::log_ticks $xlow $xhigh] : [plot::linear_ticks $xlow $xhigh]}]

    set map_x [list apply {{xlog low high left span value} {
        if {$xlog} {
            return [expr {$left + $span * (log10($value) - log10($low)) / (log10($high) - log10($low))}]
        }
        return [expr {$left + $span * ($value - $low) / ($high - $low)}]
    }} $xlog $xlow $xhigh $left $plot_width]
    set map_y [list apply {{ylog low high top span value} {
        if {$ylog} {
            return [expr {$top + $span * (log10($high) - log10($value)) / (log10($high) - log10($low))}]
        }
        return [expr {$top + $span * ($high - $value) / ($high - $low)}]
    }} $ylog $ylow $yhigh $top $plot_height]

    set out {}
    lappend out "<svg xmlns=\"http://www.w3.org/2000/svg\" width=\"$width\" height=\"$height\" font-family=\"sans-serif\" font-size=\"13\">"
    lappend out "<rect width=\"$width\" height=\"$height\" fill=\"white\"/>"

    # grid and tick labels
    foreach tick $xticks {
        set x [format %.1f [{*}$map_x $tick]]
        lappend out "<line x1=\"$x\" y1=\"$top\" x2=\"$x\" y2=\"[expr {$top + $plot_height}]\" stroke=\"#dddddd\"/>"
        lappend out "<text x=\"$x\" y=\"[expr {$top + $plot_height + 18}]\" text-anchor=\"middle\">[plot::label $tick]</text>"
    }
    foreach tick $yticks {
        set y [format %.1f [{*}$map_y $tick]]
        lappend out "<line x1=\"$left\" y1=\"$y\" x2=\"[expr {$left + $plot_width}]\" y2=\"$y\" stroke=\"#dddddd\"/>"
        lappend out "<text x=\"[expr {$left - 6}]\" y=\"[expr {$y + 4}]\" text-anchor=\"end\">[plot::label $tick]</text>"
    }
    lappend out "<rect x=\"$left\" y=\"$top\" width=\"$plot_width\" height=\"$plot_height\" fill=\"none\" stroke=\"black\"/>"

    # vertical markers, such as READY
    foreach {position name} $markers {
        set x [format %.1f [{*}$map_x $position]]
        lappend out "<line x1=\"$x\" y1=\"$top\" x2=\"$x\" y2=\"[expr {$top + $plot_height}]\" stroke=\"#888888\" stroke-dasharray=\"5,4\"/>"
        lappend out "<text x=\"[expr {$x + 4}]\" y=\"[expr {$top + 16}]\">$name</text>"
    }

    set legend_y [expr {$top + 20}]
    foreach line $series {
        set coordinates {}
        foreach point [dict get $line points] {
            lassign $point xv yv
            lappend coordinates "[format %.2f [{*}$map_x $xv]],[format %.2f [{*}$map_y $yv]]"
        }
        set colour [dict get $line colour]
        lappend out "<polyline fill=\"none\" stroke=\"$colour\" stroke-width=\"2\" points=\"[join $coordinates { }]\"/>"
        if {[dict exists $line dots] && [dict get $line dots]} {
            foreach coordinate $coordinates {
                lassign [split $coordinate ,] cx cy
                lappend out "<circle cx=\"$cx\" cy=\"$cy\" r=\"3\" fill=\"$colour\"/>"
            }
        }
        if {[dict get $line name] ne ""} {
            set legend_x [expr {$left + $plot_width - 200}]
            lappend out "<line x1=\"$legend_x\" y1=\"$legend_y\" x2=\"[expr {$legend_x + 24}]\" y2=\"$legend_y\" stroke=\"$colour\" stroke-width=\"2\"/>"
            lappend out "<text x=\"[expr {$legend_x + 30}]\" y=\"[expr {$legend_y + 4}]\">[dict get $line name]</text>"
            incr legend_y 18
        }
    }

    lappend out "<text x=\"[expr {$width / 2}]\" y=\"24\" text-anchor=\"middle\" font-size=\"15\">$title</text>"
    lappend out "<text x=\"[expr {$left + $plot_width / 2}]\" y=\"[expr {$height - 14}]\" text-anchor=\"middle\">$xlabel</text>"
    lappend out "<text x=\"18\" y=\"[expr {$top + $plot_height / 2}]\" text-anchor=\"middle\" transform=\"rotate(-90 18 [expr {$top + $plot_height / 2}])\">$ylabel</text>"
    lappend out "</svg>"
    return [join $out \n]
}

proc plot::png {svg path} {
    set scratch [file rootname $path].svg
    set channel [open $scratch w]
    puts $channel $svg
    close $channel
    exec rsvg-convert -b white -o $path $scratch
    file delete $scratch
}
