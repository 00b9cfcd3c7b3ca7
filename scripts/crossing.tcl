source [file join [file dirname [info script]] runs.tcl]

# calibration and read at opposite ends of temperature and supply
#
# Hot to cold: V_SG of M1 grows at the read, so both followers rise and the top of the
# window binds. A read at 1.62 V has the least headroom, and a calibration at 1.98 V leaves
# the highest held level wherever VRST still follows VDD, so 1.98 V to 1.62 V is the worst
# pairing. Cold to hot: the followers and gates fall, and the bottom binds (follower floor,
# op-amp input floor, gate floor). The op-amp input common mode is 0.8 V_S + 0.2 VDD/2, so
# a read at 1.62 V is worst there as well, and a calibration at 1.62 V holds the lowest
# level. Both cold-to-hot pairings run: 1.62 V to 1.98 V, and 1.62 V to 1.62 V as the
# worst.
#
# The temperature change between calibration and read is the first argument (70 K, the
# whole range, when none is given). A narrower change is placed against the end where its
# read binds: the hot-to-cold read at 0 C, where V_SG is largest, and the cold-to-hot read
# at 70 C, where it is least.
set change [expr {$argc > 0 ? [lindex $argv 0] : 70}]
if {![string is integer -strict $change] || $change < 10 || $change > 70} {
    puts stderr "crossing: temperature change '$change' is not a whole number of kelvin from 10 to 70"
    exit 1
}
# The second argument is the part: whole (when none is given) runs the crossing cases and
# the control, cases runs the crossing cases alone, for the mismatch samples.
set part [expr {$argc > 1 ? [lindex $argv 1] : "whole"}]
if {$part ni {whole cases}} {
    puts stderr "crossing: part '$part' is neither whole nor cases"
    exit 1
}
set cold 0
set hot 70
set warm [expr {$cold + $change}]
set cool [expr {$hot - $change}]

set cases [list \
    hot_cold      $warm 1.98 $cold 1.62 0 hot_cold \
    cold_hot      $cool 1.62 $hot  1.98 0 cold_hot \
    cold_hot_low  $cool 1.62 $hot  1.62 0 cold_hot_low]

# the common-mode loss over T_cal (its share of the window, awake) on the side where it hurts
set loss_cases [list \
    hot_cold_loss $warm 1.98 $cold 1.62  0.035 hot_cold \
    cold_hot_loss $cool 1.62 $hot  1.62 -0.035 cold_hot_low]

try {
    prepare

    if {$process eq "ss"} {
        lappend cases {*}$loss_cases
    }

    # calibrations, one for each end
    set calibrations [dict create]
    foreach {case cal_temp cal_vdd read_temp read_vdd loss base} $cases {
        set key "cal_${cal_temp}_[string map {. p} $cal_vdd]"
        if {![dict exists $calibrations $key]} {
            dict set calibrations $key [calibrate $key $cal_temp $cal_vdd]
        }
    }

    # crossings
    set results [dict create]
    foreach {case cal_temp cal_vdd read_temp read_vdd loss base} $cases {
        set calibration [dict get $calibrations "cal_${cal_temp}_[string map {. p} $cal_vdd]"]
        set charges [gate_charges ${case}_charge $calibration $read_temp]
        set result [read_run $case $calibration $read_temp $read_vdd $loss 0 0 $charges]
        dict set result charge $charges
        dict set results $case $result
    }

    # control: the same split at one temperature and supply against one continuous run
    if {$part eq "whole"} {
        set control_cal [calibrate control_cal $corner_temp $corner_vdd]
        set split [read_run control_read $control_cal $corner_temp $corner_vdd 0 0 0]
        set whole [read_run control_whole $control_cal $corner_temp $corner_vdd 0 $calibration_stop 1]
        set differences {}
        foreach {read time} $reads {
            foreach node {vout shs xdut.outr} {
                lappend differences [expr {1000 * abs([dict get $split reads $read $node] - [dict get $whole reads $read $node])}]
            }
        }
    }

    # figures of every case
    set gains {}
    set tops {}
    set bottoms {}
    set pairs {}
    set floors {}
    set shifts {}
    set charges {}
    set differentials {}
    foreach {case cal_temp cal_vdd read_temp read_vdd loss base} $cases {
        set result [dict get $results $case]
        lassign [dict get $result gains] gain_up gain_down
        lassign [dict get $result margins] sensing_bottom sensing_top reference_bottom reference_top
        lassign [dict get $result charge] charge_sensing charge_reference
        measure::figure ${case}_gain_up_vv $gain_up
        measure::figure ${case}_gain_down_vv $gain_down
        measure::figure ${case}_sensing_top_margin_v $sensing_top
        measure::figure ${case}_sensing_bottom_margin_v $sensing_bottom
        measure::figure ${case}_reference_top_margin_v $reference_top
        measure::figure ${case}_reference_bottom_margin_v $reference_bottom
        measure::figure ${case}_opamp_pair_margin_v [dict get $result pair]
        measure::figure ${case}_gate_floor_v [dict get $result floor]
        measure::figure ${case}_shift_mv [dict get $result shift]
        set correction [expr {1000 * [held::largest_magnitude [list $charge_sensing $charge_reference]] / $unbootstrapped}]
        measure::figure ${case}_m1_charge_mv $correction
        lappend gains $gain_up $gain_down
        lappend tops $sensing_top $reference_top
        lappend bottoms $sensing_bottom $reference_bottom
        lappend pairs [dict get $result pair]
        lappend floors [dict get $result floor]
        lappend charges [expr {1000 * $charge_sensing / $unbootstrapped}] [expr {1000 * $charge_reference / $unbootstrapped}]
        lappend differentials [expr {1000 * ($charge_sensing - $charge_reference) / $unbootstrapped}]
        if {$loss != 0} {
            set moved [expr {[dict get $result common] - [dict get $results $base common]}]
            measure::figure ${case}_common_moved_mv [expr {1000 * $moved}]
        } else {
            lappend shifts [dict get $result shift]
        }
    }
    measure::figure gain_vv [held::worst_in_window $gains {*}$gain_window]
    measure::figure follower_top_margin_v [held::least $tops]
    measure::figure follower_bottom_margin_v [held::least $bottoms]
    measure::figure opamp_pair_margin_v [held::least $pairs]
    measure::figure gate_floor_v [held::least $floors]
    if {$part eq "whole"} {
        measure::figure control_mv [tcl::mathfunc::max {*}$differences]
        measure::figure control_shift_mv [dict get $split shift]
    }
    measure::figure shift_mv [held::largest_magnitude $shifts]
    measure::figure m1_charge_mv [held::largest_magnitude $charges]
    measure::figure m1_charge_differential_mv [held::largest_magnitude $differentials]
    measure::figure temperature_change_k $change
    measure::figure m1_charge_residual_mv [expr {$unbootstrapped_spread * abs([held::largest_magnitude $charges])}]
} on error {message} {
    puts stderr $message
    exit 1
}
