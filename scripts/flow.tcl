# stock OpenROAD flow on phr_seq: routing violations and the worst slack at the
# slow and fast corners, each timed alone with the SDC's derate; the single channel's
# configuration unless another one and its constraints are given
source [file join [file dirname [info script]] measure.tcl]

namespace eval flow {}

# violations listed in a detailed-route DRC report; a clean route leaves it empty
proc flow::route_violations {text} {
    set count 0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq ""} continue
        if {[string match "violation type:*" $line]} {
            incr count
        } elseif {![regexp {^(srcs|bbox|layer|cell|net|inst|pin|obs|\s)} $line]} {
            error "flow: unread line in the route report: $line"
        }
    }
    return $count
}

# the final detailed-route error count in the flow's metrics
proc flow::metric_violations {text} {
    if {![regexp {"detailedroute__route__drc_errors"\s*:\s*([0-9]+)} $text -> count]} {
        error "flow: no final route error count in the metrics"
    }
    return $count
}

# worst slack of one report_worst_slack run, for max (setup) or min (hold)
proc flow::worst_slack {text kind} {
    set found {}
    foreach line [split $text \n] {
        if {[regexp "^worst slack $kind (\\S+)\$" [string trim $line] -> value]} {
            if {![string is double -strict $value] || [string tolower $value] in {nan -nan inf -inf}} {
                error "flow: worst $kind slack '$value' is not a number"
            }
            lappend found $value
        }
    }
    if {[llength $found] != 1} {
        error "flow: [llength $found] worst $kind slack lines, not one"
    }
    return [lindex $found 0]
}

# smallest of the corners' slacks, with the corner that gave it
proc flow::worst_of {slacks} {
    if {[dict size $slacks] == 0} {
        error "flow: no corner timed"
    }
    set worst {}
    dict for {corner slack} $slacks {
        if {$worst eq "" || $slack < [lindex $worst 1]} {
            set worst [list $corner $slack]
        }
    }
    return $worst
}

proc flow::run {command log} {
    if {[catch {exec {*}$command >& $log} message]} {
        puts [measure::read_text $log]
        error "flow: [lindex $command 0] failed: $message"
    }
}

# the configuration and constraints are paths from the project's root
proc flow::main {config constraints} {
    set root [pwd]
    set folder [file normalize [measure::setting SIGNOFF_DIR]]
    set flow_home [measure::setting FLOW_HOME]
    set work [file join $folder orfs]
    file delete -force $work
    file mkdir $work

    # yosys's abc hangs under a long TMPDIR
    set ::env(TMPDIR) /tmp
    set ::env(PROJECT_ROOT) $root
    set cores [string trim [exec nproc]]
    flow::run [list make -C $work -f [file join $flow_home Makefile] \
        DESIGN_CONFIG=[file join $root $config] WORK_HOME=$work NUM_CORES=$cores] \
        [file join $folder flow.log]

    set base [file join $work sky130hd phr_seq base]
    set report [measure::read_text [file join $work reports sky130hd phr_seq base 5_route_drc.rpt]]
    set metrics [measure::read_text [file join $work logs sky130hd phr_seq base 5_2_route.json]]
    set violations [expr {max([flow::route_violations $report], [flow::metric_violations $metrics])}]

    set libraries [file join [measure::setting PDK_ROOT] sky130A libs.ref sky130_fd_sc_hd lib]
    set setup {}
    set hold {}
    foreach {corner library} {slow sky130_fd_sc_hd__ss_100C_1v60.lib fast sky130_fd_sc_hd__ff_n40C_1v95.lib} {
        set script [file join $folder time_$corner.tcl]
        measure::write_text $script [join [list \
            "read_db [file join $work results sky130hd phr_seq base 6_final.odb]" \
            "read_liberty [file join $libraries $library]" \
            "read_sdc [file join $root $constraints]" \
            "read_spef [file join $work results sky130hd phr_seq base 6_final.spef]" \
            "set_propagated_clock \[all_clocks\]" \
            "report_worst_slack -max -digits 4" \
            "report_worst_slack -min -digits 4"] \n]
        set log [file join $folder time_$corner.log]
        flow::run [list openroad -no_init -exit $script] $log
        set text [measure::read_text $log]
        dict set setup $corner [flow::worst_slack $text max]
        dict set hold $corner [flow::worst_slack $text min]
    }

    lassign [flow::worst_of $setup] setup_corner setup_slack
    lassign [flow::worst_of $hold] hold_corner hold_slack
    puts "setup slack: slow [dict get $setup slow] ns, fast [dict get $setup fast] ns"
    puts "hold slack: slow [dict get $hold slow] ns, fast [dict get $hold fast] ns"
    measure::figure route_violations $violations
    measure::figure setup_slack_ns $setup_slack
    measure::figure hold_slack_ns $hold_slack
}

if {[info script] eq $::argv0} {
    if {[llength $::argv] ni {0 2}} {
        puts stderr "usage: tclsh scripts/flow.tcl \[CONFIG SDC\]"
        exit 1
    }
    flow::main {*}[expr {[llength $::argv] ? $::argv : {flow/config.mk flow/phr_seq.sdc}}]
}
