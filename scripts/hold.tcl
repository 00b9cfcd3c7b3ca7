source [file join [file dirname [info script]] runs.tcl]

# common-mode share of the window that the loss may take between buffer calibrations
set share_mv 35

# ordinary wakes 1 ms apart after wake c, whose first and last part the differential
# change of a wake from the loss per second
set wake_count 10

# Calibration, wake a at 1 ms with a ph step for the coupling, 1 s of sleep with the clock
# stopped, wake b, then 0.1 s more and wake c, which parts the loss of a wake from the loss
# per second, then the train of wakes. The step is held at 1 ms in sleep.
proc hold_run {name temp vdd} {
    set ta 1e-3
    set tb [expr {$ta + 1}]
    set tc [expr {$tb + 0.1}]
    set train {}
    for {set k 1} {$k <= $::wake_count} {incr k} {
        lappend train [expr {$tc + 1e-3 * $k}]
    }
    set points [calibration_points 0 $vdd]
    foreach wake [list $ta $tb $tc {*}$train] {
        dict lappend points en [at $wake 2u] 0 [at $wake 2.002u] $vdd [at $wake 100u] $vdd [at $wake 100.002u] 0
        dict lappend points iref [at $wake 2u] 0 [at $wake 2.002u] 1u [at $wake 100u] 1u [at $wake 100.002u] 0
    }
    dict lappend points ph [at $ta 66u] 7 [at $ta 67u] 8 [at $ta 0.5m] 8 [at $ta 0.501m] 7
    set stop [at [lindex $train end] 100u]
    set reads [list a [at $ta 60u] gain [at $ta 95u] asleep [at $ta 0.5] b [at $tb 60u] c [at $tc 60u]]
    set differences [list first_outputs [at [lindex $train 0] 60u] last_outputs [at [lindex $train end] 60u]]
    lassign [deck "1 s hold at $temp C and $vdd V" $temp $points [list [expr {$vdd / 2}] [expr {$vdd / 2}]] \
        $stop $reads 0 {} "1u $stop 0 1m" $differences] text nodes
    set values [simulate $name $text]
    foreach {read time} $reads {
        dict set result $read [read_nodes $values $read $nodes]
    }
    foreach {difference time} $differences {
        dict set result $difference [held::value $values $difference]
    }
    return $result
}

# loss per sleep, and the differential change per wake and per second
proc sleep_part {} {
    global corner_temp corner_vdd wake_count share_mv
    set hold [hold_run hold $corner_temp $corner_vdd]
    set a [dict get $hold a]
    set b [dict get $hold b]
    set step [dict get $hold gain]
    set coupling [held::gain [expr {[dict get $step shs] - [dict get $step xdut.outr]}] \
        [expr {[dict get $a shs] - [dict get $a xdut.outr]}] [dict get $step psi] [dict get $a psi]]
    set sensing [expr {1000 * ([dict get $b fgs] - [dict get $a fgs])}]
    set reference [expr {1000 * ([dict get $b xdut.xpair.fgr] - [dict get $a xdut.xpair.fgr])}]
    set common [expr {($sensing + $reference) / 2}]
    set c [dict get $hold c]
    set short [expr {1000 * ([dict get $c fgs] + [dict get $c xdut.xpair.fgr] - [dict get $b fgs] - [dict get $b xdut.xpair.fgr]) / 2}]
    set per_second [expr {($common - $short) / 0.9}]
    set differential [expr {1000 * (([dict get $b shs] - [dict get $b xdut.outr]) \
        - ([dict get $a shs] - [dict get $a xdut.outr])) / $coupling}]
    measure::figure sensing_loss_mv $sensing
    measure::figure reference_loss_mv $reference
    measure::figure cm_loss_mv $common
    measure::figure differential_loss_mv $differential
    measure::figure coupling_vv $coupling

    # V_DS of the off reset gates in sleep, which the keeper holds near zero
    set asleep [dict get $hold asleep]
    measure::figure sensing_switch_mv [expr {1000 * ([dict get $asleep fgs] - [dict get $asleep xdut.vrst])}]
    measure::figure reference_switch_mv [expr {1000 * ([dict get $asleep xdut.xpair.fgr] - [dict get $asleep xdut.vrst])}]
    measure::figure cm_loss_per_wake_mv [expr {$short - 0.1 * $per_second}]
    measure::figure cm_loss_per_second_mv $per_second

    # differential change per ordinary wake and per second, at the surface
    set differential_per_wake [expr {1000 * ([dict get $hold last_outputs] - [dict get $hold first_outputs]) \
        / ($wake_count - 1) / $coupling}]
    set differential_short [expr {1000 * (([dict get $c shs] - [dict get $c xdut.outr]) \
        - ([dict get $b shs] - [dict get $b xdut.outr])) / $coupling}]
    measure::figure differential_per_wake_mv $differential_per_wake
    measure::figure differential_per_second_mv [expr {($differential - $differential_short) / 0.9}]
    measure::figure t_cal_s [held::interval $share_mv $common]
}

# wakes with the loss of T_cal already on the gates, both signs
proc loss_part {} {
    global corner_temp corner_vdd gain_window
    set calibration [calibrate calibration $corner_temp $corner_vdd]
    set awake [dict get $calibration awake]
    set held_common [expr {([dict get $awake fgs] + [dict get $awake xdut.xpair.fgr]) / 2}]
    set gains {}
    set tops {}
    set bottoms {}
    set pairs {}
    set floors {}
    foreach {sign loss} {plus 0.035 minus -0.035} {
        set result [read_run loss_$sign $calibration $corner_temp $corner_vdd $loss 0 0]
        lassign [dict get $result margins] sensing_bottom sensing_top reference_bottom reference_top
        measure::figure loss_${sign}_moved_mv [expr {1000 * ([dict get $result common] - $held_common)}]
        measure::figure loss_${sign}_top_margin_v [expr {min($sensing_top, $reference_top)}]
        measure::figure loss_${sign}_bottom_margin_v [expr {min($sensing_bottom, $reference_bottom)}]
        lappend gains {*}[dict get $result gains]
        lappend tops $sensing_top $reference_top
        lappend bottoms $sensing_bottom $reference_bottom
        lappend pairs [dict get $result pair]
        lappend floors [dict get $result floor]
    }
    measure::figure loss_gain_vv [held::worst_in_window $gains {*}$gain_window]
    measure::figure loss_top_margin_v [held::least $tops]
    measure::figure loss_bottom_margin_v [held::least $bottoms]
    measure::figure loss_pair_margin_v [held::least $pairs]
    measure::figure loss_gate_floor_v [held::least $floors]
}

# Arguments: the junction ratio (1 when none is given) and the part, sleep or loss. The
# sleep part holds the gates through 1 s of sleep and a train of wakes; the loss part wakes
# with the loss of T_cal already on the gates. Each bench runs one part, at the corners its
# rows judge.
try {
    set refe [setting SIGNOFF_REFE]
    if {![string is double -strict $refe]} {
        error "hold: SIGNOFF_REFE is '$refe'"
    }
    set part [expr {[llength $argv] > 1 ? [lindex $argv 1] : "sleep"}]
    if {$part ni {sleep loss}} {
        error "hold: part '$part' is neither sleep nor loss"
    }
    prepare

    # the reset pfet drain's junction on the held gates scaled, in the drawn pair or on the schematic
    set ratio [expr {[llength $argv] > 0 ? [lindex $argv 0] : 1}]
    if {$ratio != 1} {
        if {[catch {held::scale_junctions $cells phr_pair {FGS FGR} $ratio} scaled]} {
            set scaled [held::scale_junctions $cells phr_resetgate {FG} $ratio]
        }
        set netlist [file join $folder scaled.spice]
        write_text $netlist [lindex $scaled 0]
        puts "hold: [lindex $scaled 1] junction terms of the reset pfets scaled by $ratio"
    }

    if {$part eq "loss"} {
        loss_part
    } else {
        sleep_part
    }
} on error {message} {
    puts stderr $message
    exit 1
}
