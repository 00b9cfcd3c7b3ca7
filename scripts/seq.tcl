source [file join [file dirname [info script]] sequence.tcl]

set root [pwd]
set folder [measure::run_folder $argv]
set cosim [file join $root build seq phr_seq_cosim.vvp]
set model [file join $root build osdi phr_channel_model.osdi]
set sources [list benches/seq_reset.sv rtl/phr_seq.sv rtl/phr_seq_cosim.sv]

set vdd 1.8
set low [expr {0.1 * $vdd}]
set high [expr {0.9 * $vdd}]
set middle [expr {0.5 * $vdd}]

# times in us. The clock rises on whole microseconds and the bench moves its inputs between
# edges, so the synchroniser takes two edges and the state machine a third.
set sync 3.1
set tolerance 0.05
set edge 0.002

# surface potential at calibrations and at ordinary wakes
set psi_calibration 0.50
set psi_read 0.55

set names {clk rst_n wake cal window en fg_rst ready cal_ok vout}
set misses {}

proc miss {case check detail} {
    lappend ::misses [list $case $check $detail]
}

proc us {time} {
    format %.6fu $time
}

# stimulus: pwl points of each bench source
set points [dict create rst_n {0 0} wake {0 0} cal {0 0} window {0 0} psi [list 0 $psi_calibration]]
set levels [dict create rst_n 0 wake 0 cal 0 window 0 psi $psi_calibration]

proc drive {source time value} {
    global points levels edge
    if {$value > 0 && $source ne "psi"} {
        set value $::vdd
    }
    set old [dict get $levels $source]
    if {$old == $value} return
    dict lappend points $source $time $old [expr {$time + $edge}] $value
    dict set levels $source $value
}

try {
    foreach path [list $cosim $model] {
        if {![file exists $path]} {
            error "seq: no $path, run make osdi cosim"
        }
    }
    file mkdir $folder

    # reset test in Icarus, which also prints the sequencer's parameters
    exec iverilog -g2012 -o [file join $folder seq_reset.vvp] {*}$sources
    set reset_text [exec vvp -n [file join $folder seq_reset.vvp]]
    measure::write_text [file join $folder seq_reset.log] $reset_text
    set unknown [sequence::printed $reset_text unknown_outputs]
    foreach line [split $reset_text \n] {
        if {[string match "unknown: *" $line]} {
            puts "reset test, $line"
        }
    }
    set parameters [sequence::parameters $reset_text {N_LEAD N_RST N_SETTLE}]
    set lead [dict get $parameters N_LEAD]
    set reset [dict get $parameters N_RST]
    set settle [dict get $parameters N_SETTLE]

    # case schedule
    set cases {}
    drive rst_n 2.5 1
    set now 5.5

    # calibration or ordinary wake held until well after READY
    proc full_wake {name kind} {
        global now lead reset settle psi_calibration psi_read
        set psi [expr {$kind eq "calibration" ? $psi_calibration : $psi_read}]
        drive psi [expr {$now - 3}] $psi
        set length [expr {$kind eq "calibration" ? 3 + $lead + $reset + $settle + 15 : 3 + $settle + 15}]
        drive wake $now 1
        drive cal $now [expr {$kind eq "calibration"}]
        set wake_fall [expr {$now + $length}]
        drive wake $wake_fall 0
        drive cal $wake_fall 0
        set case [dict create name $name kind $kind wake_rise $now wake_fall $wake_fall end [expr {$wake_fall + 8}]]
        set now [expr {$wake_fall + 12}]
        return $case
    }

    # calibration whose WAKE falls at a time from its rise
    proc cut_wake {name kind fall} {
        global now psi_calibration
        drive psi [expr {$now - 3}] $psi_calibration
        drive wake $now 1
        drive cal $now 1
        set wake_fall [expr {$now + $fall}]
        drive wake $wake_fall 0
        drive cal $wake_fall 0
        set case [dict create name $name kind $kind wake_rise $now wake_fall $wake_fall]
        set now [expr {floor($now + max($fall, 2.5 + $::lead + $::reset) + 12) + 0.5}]
        dict set case end [expr {$now - 6}]
        return $case
    }

    # the reset starts on the third edge after WAKE and lasts N_RST cycles
    set reset_start [expr {2.5 + $lead}]

    lappend cases [full_wake calibration calibration]
    lappend cases [full_wake ordinary ordinary]
    lappend cases [cut_wake cut_lead cut_lead [expr {2.5 + $lead / 2 + 0.25}]]
    lappend cases [full_wake calibration_before_reset_cuts calibration]
    for {set cycle 0} {$cycle < $reset} {incr cycle} {
        lappend cases [cut_wake cut_reset_$cycle cut_reset [expr {$reset_start + $cycle + 0.25}]]
    }
    lappend cases [full_wake calibration_before_settle_cut calibration]
    lappend cases [cut_wake cut_settle cut_settle [expr {$reset_start + $reset + $settle / 2 + 0.25}]]

    # power loss awake after a calibration, during a reset and in sleep after a calibration
    foreach {name at} [list power_loss_awake [expr {$reset_start + $reset + $settle + 5.25}] \
                           power_loss_reset [expr {$reset_start + $reset / 2 + 0.25}]] {
        drive psi [expr {$now - 3}] $psi_calibration
        drive wake $now 1
        drive cal $now 1
        set loss [expr {$now + $at}]
        drive rst_n $loss 0
        drive wake $loss 0
        drive cal $loss 0
        drive rst_n [expr {$loss + 3}] 1
        lappend cases [dict create name $name kind power_loss wake_rise $now loss $loss end [expr {$loss + 10}]]
        set now [expr {floor($loss + 14) + 0.5}]
    }
    set case [full_wake calibration_before_idle_loss calibration]
    lappend cases $case
    set loss [expr {[dict get $case wake_fall] + 10.25}]
    drive rst_n $loss 0
    drive rst_n [expr {$loss + 3}] 1
    lappend cases [dict create name power_loss_idle kind power_loss_idle wake_rise [dict get $case wake_rise] \
        wake_fall [dict get $case wake_fall] loss $loss end [expr {$loss + 10}]]
    set now [expr {floor($loss + 14) + 0.5}]

    # clock stopped by the bench at the edge that takes EN low, until the window closes
    foreach {name kind} {clock_stop_ordinary ordinary clock_stop_cut cut_reset} {
        set window_rise [expr {$now - 2.25}]
        drive window $window_rise 1
        if {$kind eq "ordinary"} {
            set case [full_wake $name ordinary]
        } else {
            set case [cut_wake $name cut_reset [expr {$reset_start + $reset / 2 + 0.25}]]
        }
        set latest [expr {max([dict get $case wake_fall], [dict get $case wake_rise] + $reset_start + $reset)}]
        set window_fall [expr {floor($latest) + 25.75}]
        drive window $window_fall 0
        dict set case clock_stop $kind
        dict set case window_fall $window_fall
        dict set case end $window_fall
        lappend cases $case
        set now [expr {$window_fall + 11.75}]
    }
    set run_end [expr {$now + 5}]

    # deck
    set pwl {}
    foreach source {rst_n wake cal window psi} {
        set text {}
        foreach {time value} [dict get $points $source] {
            append text " [us $time] $value"
        }
        lappend pwl "v$source $source 0 pwl($text)"
    }
    set deck [join [list \
        "phr_seq through d_cosim around the channel model" \
        ".param vdd=$vdd" \
        "vvdd vdd 0 {vdd}" \
        "vfree free 0 pulse(0 {vdd} 1u 2n 2n 0.498u 1u)" \
        {*}$pwl \
        "" \
        "* bench clock stopped while window, an EN seen high in the window and EN low all hold" \
        "aclock_in \[free window\] \[free_d window_d\] in_bridge" \
        "aseen window_d en_d null ~window_d seen_d null seen_flop" \
        "astop \[seen_d ~en_d window_d\] stop_d gate_and" \
        "aclock \[free_d ~stop_d\] clk_d gate_and" \
        ".model seen_flop d_dff clk_delay=1e-11 set_delay=1e-11 reset_delay=1e-11" \
        ".model gate_and d_and rise_delay=1e-11 fall_delay=1e-11" \
        "" \
        "* sequencer, each d_cosim vector most significant bit first" \
        "ainputs \[rst_n wake cal\] \[rst_n_d wake_d cal_d\] in_bridge" \
        "asequencer \[cal_d wake_d rst_n_d clk_d\] \[cal_ok_d ready_d fg_rst_d en_d\] sequencer" \
        ".model sequencer d_cosim simulation=\"ivlng\" sim_args=\[\"phr_seq_cosim.vvp\"\]" \
        "aoutputs \[clk_d en_d fg_rst_d ready_d cal_ok_d\] \[clk en_a fg_rst_a ready cal_ok\] out_bridge" \
        ".model in_bridge adc_bridge in_low=0.9 in_high=0.9 rise_delay=1e-10 fall_delay=1e-10" \
        ".model out_bridge dac_bridge out_low=0 out_high=$vdd out_undef=0.9 t_rise=2e-9 t_fall=2e-9" \
        "" \
        "* channel model driven through 1 kohm, 2 pF sampling load" \
        "ren en_a en 1k" \
        "rfg_rst fg_rst_a fg_rst 1k" \
        "nchannel vdd 0 en fg_rst psi vout hd hc channel" \
        ".model channel phr_channel_model" \
        "chd hd 0 1p" \
        "chc hc 0 1p" \
        "cload vout 0 2p" \
        ".ic v(hd)=0.45 v(hc)=0" \
        "" \
        ".control" \
        "set num_threads=1" \
        "set rndseed=1" \
        "pre_osdi $model" \
        "tran 20n [us $run_end] 0 50n" \
        "wrdata seq.txt [join [lmap name $names {format v(%s) $name}] { }]" \
        "quit" \
        ".endc" \
        ".end"] \n]
    measure::write_text [file join $folder seq.sp] $deck

    # ngspice folds the model line's path to lower case, so the image sits in the run folder
    file copy -force $cosim [file join $folder phr_seq_cosim.vvp]

    # simulation
    set started [clock milliseconds]
    cd $folder
    if {[catch {exec ngspice -b -o ngspice.log seq.sp} output options]} {
        set code [lindex [dict get $options -errorcode] 0]
        if {$code eq "CHILDSTATUS"} {
            error "seq: ngspice failed, see [file join $folder ngspice.log]"
        }
    }
    cd $root
    set elapsed [expr {([clock milliseconds] - $started) / 1000.0}]
    set log [measure::read_text [file join $folder ngspice.log]]
    foreach line [split $log \n] {
        if {[regexp -nocase {^\s*error|fatal|simulation interrupted|aborted} $line]} {
            error "seq: ngspice reports '$line'"
        }
    }
    set traces [sequence::traces [file join $folder seq.txt] $names]

    # traces in us
    foreach name $names {
        lassign [dict get $traces $name] times values
        set $name [list [lmap time $times {expr {1e6 * $time}}] $values]
        set ${name}_edges [sequence::edges {*}[set $name] $middle]
    }
    if {[lindex $clk 0 end] < $run_end - 1} {
        error "seq: the run ends at [lindex $clk 0 end] us, before $run_end us"
    }

    proc rise {name after} {
        sequence::first_edge [set ::${name}_edges] rise $after
    }
    proc fall {name after} {
        sequence::first_edge [set ::${name}_edges] fall $after
    }
    proc greatest {name from to} {
        lindex [sequence::extremes {*}[set ::$name] $from $to] 1
    }
    proc least {name from to} {
        lindex [sequence::extremes {*}[set ::$name] $from $to] 0
    }
    proc within {case check value from to} {
        if {$from eq "" || $to eq ""} {
            miss $case $check "no reference edge"
            return 0
        }
        if {$value eq "" || $value < $from - $::tolerance || $value > $to + $::tolerance} {
            miss $case $check "at [expr {$value eq "" ? "no edge" : [format %.3f $value]}], not from [format %.3f $from] to [format %.3f $to] us"
            return 0
        }
        return 1
    }
    proc stays_low {case check name from to} {
        set value [greatest $name $from $to]
        if {$value > $::low} {
            miss $case $check "$name reaches [format %.3f $value] V from [format %.3f $from] to [format %.3f $to] us"
        }
    }
    proc stays_high {case check name from to} {
        set value [least $name $from $to]
        if {$value < $::high} {
            miss $case $check "$name falls to [format %.3f $value] V from [format %.3f $from] to [format %.3f $to] us"
        }
    }

    # FG_RST high while EN is low, longer than the bridges' edges
    proc reset_without_enable {case from to} {
        lassign [sequence::high_while_low $::fg_rst $::en $::middle $from $to] length start
        if {$length > 0.001} {
            miss $case fg_rst_only_while_en "FG_RST high for [format %.3f $length] us with EN low from [format %.3f $start] us"
        }
    }

    # READY after the output is within 0.5 % of its final value
    proc ready_settled {case enable ready final_time} {
        set margin [sequence::ready_margin {*}$::vout $enable $ready $final_time 0.005]
        if {$::least_margin eq "" || $margin < [lindex $::least_margin 0]} {
            set ::least_margin [list $margin $case]
        }
        if {$margin < -$::tolerance} {
            miss $case ready_after_settling "READY at [format %.3f $ready] us, [format %.3f [expr {-$margin}]] us before VOUT is within 0.5 %"
        }
    }

    # each case
    set calibrated 0
    set least_margin {}
    foreach case $cases {
        dict with case {}
        reset_without_enable $name $wake_rise $end

        switch -- $kind {
            calibration - ordinary {
                set en_rise [rise en $wake_rise]
                within $name en_rise $en_rise $wake_rise [expr {$wake_rise + $sync}]
                if {$kind eq "calibration"} {
                    set rst_rise [rise fg_rst $wake_rise]
                    set rst_fall [fall fg_rst $wake_rise]
                    if {[within $name fg_rst_after_lead $rst_rise [expr {$en_rise + $lead}] [expr {$en_rise + $lead}]]
                            && [within $name fg_rst_cycles $rst_fall [expr {$rst_rise + $reset}] [expr {$rst_rise + $reset}]]} {
                        set ready_rise [rise ready $wake_rise]
                        within $name ready_after_settle_cycles $ready_rise [expr {$rst_fall + $settle}] [expr {$rst_fall + $settle}]
                        within $name cal_ok_with_ready [rise cal_ok $wake_rise] $ready_rise $ready_rise
                    }
                } else {
                    stays_low $name no_fg_rst fg_rst $wake_rise $end
                    set ready_rise [rise ready $wake_rise]
                    within $name ready_after_settle_cycles $ready_rise [expr {$en_rise + $settle}] [expr {$en_rise + $settle}]
                    if {$calibrated} {
                        stays_high $name cal_ok_kept cal_ok [expr {$wake_rise - 1}] $end
                    }
                }
                if {[info exists ready_rise] && $ready_rise ne "" && $en_rise ne ""} {
                    ready_settled $name $en_rise $ready_rise [expr {$wake_fall - 0.1}]
                }
                set en_fall [fall en $wake_fall]
                if {[within $name en_falls_with_wake $en_fall $wake_fall [expr {$wake_fall + $sync}]]} {
                    within $name ready_falls_with_en [fall ready $wake_fall] $en_fall $en_fall
                }
                if {$kind eq "calibration"} {
                    stays_high $name cal_ok_after cal_ok [expr {$wake_fall + $sync + 1}] $end
                    set calibrated 1
                }
                unset -nocomplain ready_rise
            }
            cut_lead - cut_reset - cut_settle {
                if {$name in {cut_lead cut_reset_0 cut_settle}} {
                    stays_high $name cal_ok_before cal_ok [expr {$wake_rise - 1}] $wake_rise
                }
                set en_rise [rise en $wake_rise]
                within $name en_rise $en_rise $wake_rise [expr {$wake_rise + $sync}]
                set en_fall [fall en $wake_rise]
                if {$kind eq "cut_lead"} {
                    stays_low $name no_fg_rst fg_rst $wake_rise $end
                    within $name en_falls_with_wake $en_fall $wake_fall [expr {$wake_fall + $sync}]
                } else {
                    set rst_rise [rise fg_rst $wake_rise]
                    set rst_fall [fall fg_rst $wake_rise]
                    if {[within $name fg_rst_after_lead $rst_rise [expr {$en_rise + $lead}] [expr {$en_rise + $lead}]]
                            && [within $name fg_rst_cycles $rst_fall [expr {$rst_rise + $reset}] [expr {$rst_rise + $reset}]]} {
                        within $name en_after_reset $en_fall $rst_fall [expr {max($rst_fall, $wake_fall + $sync)}]
                    }
                }
                stays_low $name no_ready ready $wake_rise $end
                stays_low $name cal_ok_cleared cal_ok [expr {$end - 1}] $end
                set calibrated 0
                if {[info exists clock_stop]} {
                    set last_clock [sequence::last_rise $clk_edges $wake_rise $window_fall]
                    if {$en_fall ne "" && [within $name clock_stopped_at_en_fall $last_clock [expr {$en_fall - 0.01}] $en_fall]} {
                        stays_low $name en_low_clock_stopped en [expr {$en_fall + $tolerance}] $window_fall
                        stays_low $name fg_rst_low_clock_stopped fg_rst [expr {$en_fall + $tolerance}] $window_fall
                    }
                }
            }
            power_loss {
                set calibrated 0
                if {$name eq "power_loss_awake"} {
                    stays_high $name cal_ok_before cal_ok [expr {$loss - 1}] $loss
                    stays_high $name ready_before ready [expr {$loss - 1}] $loss
                } else {
                    stays_high $name fg_rst_before fg_rst [expr {$loss - 1}] $loss
                }
                foreach output {en fg_rst ready cal_ok} {
                    stays_low $name ${output}_cleared $output [expr {$loss + $tolerance}] $end
                }
            }
            power_loss_idle {
                set calibrated 0
                stays_high $name cal_ok_before cal_ok [expr {$loss - 1}] $loss
                foreach output {en fg_rst ready cal_ok} {
                    stays_low $name ${output}_cleared $output [expr {$loss + $tolerance}] $end
                }
            }
        }

        # clock stop after an ordinary wake
        if {[info exists clock_stop] && $clock_stop eq "ordinary"} {
            set last_clock [sequence::last_rise $clk_edges $wake_rise $window_fall]
            if {$en_fall ne "" && [within $name clock_stopped_at_en_fall $last_clock [expr {$en_fall - 0.01}] $en_fall]} {
                foreach output {en fg_rst ready} {
                    stays_low $name ${output}_low_clock_stopped $output [expr {$en_fall + $tolerance}] $window_fall
                }
            }
        }
        unset -nocomplain clock_stop window_fall loss wake_fall
    }
    reset_without_enable whole_run 0 [lindex $clk 0 end]

    foreach item $misses {
        lassign $item case check detail
        puts "miss: $case, $check, $detail"
    }
    if {$least_margin ne ""} {
        puts "least time from VOUT within 0.5 % to READY: [format %.2f [lindex $least_margin 0]] us, [lindex $least_margin 1]"
    }
    puts "cases: [llength $cases], [format %.0f [lindex $clk 0 end]] us simulated, ngspice took [format %.1f $elapsed] s"
    measure::figure failures [llength $misses]
    measure::figure unknown_outputs $unknown
} on error {message} {
    puts stderr $message
    exit 1
}
