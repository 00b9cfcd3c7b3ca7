source [file join [file dirname [info script]] sequence.tcl]

set root [pwd]
set folder [file normalize [measure::run_folder $argv]]
set cosim [file join $root build seq phr_seq8_cosim.vvp]
set model [file join $root build osdi phr_channel_model.osdi]
set sources [list benches/seq8_reset.sv rtl/phr_seq.sv rtl/phr_seq8_cosim.sv]

set vdd 1.8
set channels 8

# times in us. The clock rises on whole microseconds and the bench moves its inputs between
# edges, so the synchroniser takes two edges and the state machine a third.
set sync 3.1
set tolerance 0.05
set edge 0.002

# longest ordinary scan from WAKE to the eighth READY
set scan_most 100.0

# channel model gain, the gates' level before any calibration, and the read's tolerance in V
set gain 3.72
set hold_start 0.45
set level_tolerance 0.002

# surface potential of each channel at calibrations and at the calibrated read
for {set channel 0} {$channel < $channels} {incr channel} {
    set psi_calibration($channel) [expr {0.50 + 0.004 * $channel}]
    set psi_read($channel) [expr {$psi_calibration($channel) + 0.01 * ($channel - 3.5)}]
}

set outputs [list en]
foreach prefix {enp rst} {
    for {set channel 0} {$channel < $channels} {incr channel} {
        lappend outputs $prefix$channel
    }
}
lappend outputs sel0 sel1 sel2 ready ch0 ch1 ch2
for {set channel 0} {$channel < $channels} {incr channel} {
    lappend outputs cal_ok$channel
}
set misses {}

proc miss {case check detail} {
    lappend ::misses [list $case $check $detail]
}

proc us {time} {
    format %.6fu $time
}

# stimulus: pwl points of each bench source
set sources_driven {rst_n wake cal scan ch_in0 ch_in1 ch_in2}
set points [dict create]
set levels [dict create]
foreach source $sources_driven {
    dict set points $source {0 0}
    dict set levels $source 0
}
for {set channel 0} {$channel < $channels} {incr channel} {
    dict set points psi$channel [list 0 $psi_calibration($channel)]
    dict set levels psi$channel $psi_calibration($channel)
}

proc drive {source time value} {
    global points levels edge
    if {$value > 0 && ![string match psi* $source]} {
        set value $::vdd
    }
    set old [dict get $levels $source]
    if {$old == $value} return
    dict lappend points $source $time $old [expr {$time + $edge}] $value
    dict set levels $source $value
}

# mode inputs, set a cycle before the wake and held through it
proc mode {time scan channel} {
    drive scan $time $scan
    foreach bit {0 1 2} {
        drive ch_in$bit $time [expr {($channel >> $bit) & 1}]
    }
}

# cycles from EN to each step's edges, by the rules of the scan
proc plan {calibrating} {
    global lead reset wake settle mux read channels
    set steps {}
    set start 0
    set previous_start 0
    for {set channel 0} {$channel < $channels} {incr channel} {
        set enable [expr {$channel < 2 ? 0 : $previous_start}]
        set step [dict create start $start enable $enable]
        if {$calibrating} {
            set reset_rise [expr {max($start + 1, $enable + $lead)}]
            set reset_fall [expr {$reset_rise + $reset}]
            set ready_rise [sequence::ready_due [list 0 $wake $reset_fall $settle $start $mux]]
            dict set step reset_rise $reset_rise
            dict set step reset_fall $reset_fall
        } else {
            set ready_rise [sequence::ready_due [list 0 $wake $enable $settle $start $mux]]
        }
        set ready_fall [expr {$ready_rise + $read}]
        dict set step ready_rise $ready_rise
        dict set step ready_fall $ready_fall
        lappend steps $step
        set previous_start $start
        set start [expr {$ready_fall + 1}]
    }
    return $steps
}

# expected calibration state, followed through the schedule
for {set channel 0} {$channel < $channels} {incr channel} {
    set expected_ok($channel) 0
    set hold($channel) $hold_start
}

proc cal_ok_now {} {
    set bits {}
    for {set channel 0} {$channel < $::channels} {incr channel} {
        lappend bits $::expected_ok($channel)
    }
    return $bits
}

# the levels a read of each channel gives now
proc read_levels {} {
    set result {}
    for {set channel 0} {$channel < $::channels} {incr channel} {
        lappend result [expr {$::vdd / 2 + $::gain * ([dict get $::levels psi$channel] - $::hold($channel))}]
    }
    return $result
}

# a started reset completes, and its READY sets the bit
proc reset_done {channel with_ready} {
    set ::hold($channel) [dict get $::levels psi$channel]
    set ::expected_ok($channel) $with_ready
}

try {
    foreach path [list $cosim $model] {
        if {![file exists $path]} {
            error "seq8: no $path, run make osdi cosim"
        }
    }
    file mkdir $folder

    # reset test in Icarus, which also prints the sequencer's parameters
    exec iverilog -g2012 -DPHR_SEQ_SCAN -o [file join $folder seq8_reset.vvp] {*}$sources
    set reset_text [exec vvp -n [file join $folder seq8_reset.vvp]]
    measure::write_text [file join $folder seq8_reset.log] $reset_text
    set unknown [sequence::printed $reset_text unknown_outputs]
    foreach line [split $reset_text \n] {
        if {[string match "unknown: *" $line]} {
            puts "reset test, $line"
        }
    }
    set parameters [sequence::parameters $reset_text {CHANNELS N_LEAD N_RST N_WAKE N_SETTLE N_MUX N_READ}]
    if {[dict get $parameters CHANNELS] != $channels} {
        error "seq8: the image has [dict get $parameters CHANNELS] channels, not $channels"
    }
    set lead [dict get $parameters N_LEAD]
    set reset [dict get $parameters N_RST]
    set wake [dict get $parameters N_WAKE]
    set settle [dict get $parameters N_SETTLE]
    set mux [dict get $parameters N_MUX]
    set read [dict get $parameters N_READ]

    # case schedule
    set cases {}
    drive rst_n 2.5 1
    lappend cases [dict create name power_on kind power_on release 2.5 end 5.0 \
        cal_ok_after [cal_ok_now]]
    set now 5.5

    # SINGLE wake held until well after READY
    proc single_wake {name kind channel} {
        global now lead reset wake settle mux
        mode [expr {$now - 2}] 0 $channel
        set before [cal_ok_now]
        set levels [read_levels]
        set length [expr {3 + max($wake, $mux, $kind eq "calibration" ? $lead + $reset + $settle : $settle) + 8}]
        drive wake $now 1
        drive cal $now [expr {$kind eq "calibration"}]
        set wake_fall [expr {$now + $length}]
        drive wake $wake_fall 0
        drive cal $wake_fall 0
        if {$kind eq "calibration"} {
            reset_done $channel 1
            set levels [read_levels]
        }
        set case [dict create name $name kind single calibrating [expr {$kind eq "calibration"}] channel $channel \
            wake_rise $now wake_fall $wake_fall end [expr {$wake_fall + 8}] levels $levels \
            cal_ok_before $before cal_ok_after [cal_ok_now]]
        set now [expr {$wake_fall + 12}]
        return $case
    }

    # SCAN wake, held past the scan's end unless cut at a time from its rise
    proc scan_wake {name calibrating {cut {}}} {
        global now channels
        mode [expr {$now - 2}] 1 0
        set before [cal_ok_now]
        set levels [read_levels]
        if {$calibrating} {
            set levels [lrepeat $channels [expr {$::vdd / 2}]]
        }
        set steps [plan $calibrating]
        set length [expr {$cut eq "" ? 2.5 + [dict get [lindex $steps end] ready_fall] + 1 + 8 : $cut}]
        drive wake $now 1
        drive cal $now $calibrating
        set wake_fall [expr {$now + $length}]
        drive wake $wake_fall 0
        drive cal $wake_fall 0
        set case [dict create name $name kind scan calibrating $calibrating wake_rise $now wake_fall $wake_fall \
            steps $steps levels $levels cal_ok_before $before]

        # a started reset holds the wake to its end
        set busy $wake_fall
        if {$calibrating && $cut ne ""} {
            foreach step $steps {
                set reset_fall [expr {$now + 2.5 + [dict get $step reset_fall]}]
                if {$wake_fall >= $now + 2.5 + [dict get $step reset_rise] && $wake_fall < $reset_fall} {
                    set busy $reset_fall
                }
            }
        }
        set now [expr {floor($busy + 12) + 0.5}]
        dict set case end [expr {$now - 4}]
        return $case
    }

    lappend cases [single_wake single_calibration calibration 5]
    lappend cases [scan_wake scan_ordinary 0]
    lset cases end [dict replace [lindex $cases end] cal_ok_after [cal_ok_now]]
    lappend cases [single_wake single_ordinary ordinary 2]

    # whole calibration scan
    set case [scan_wake scan_calibration 1]
    for {set channel 0} {$channel < $channels} {incr channel} {
        reset_done $channel 1
    }
    lappend cases [dict replace $case cal_ok_after [cal_ok_now]]

    # calibrated read, with the mode inputs moved while awake, which only a wake samples
    for {set channel 0} {$channel < $channels} {incr channel} {
        drive psi$channel [expr {$now - 3}] $psi_read($channel)
    }
    set case [scan_wake scan_read 0]
    mode [expr {[dict get $case wake_rise] + 30.25}] 0 6
    lappend cases [dict replace $case cal_ok_after [cal_ok_now]]
    for {set channel 0} {$channel < $channels} {incr channel} {
        drive psi$channel [expr {$now - 3}] $psi_calibration($channel)
    }

    # calibration scan cut at every cycle of every pair's reset
    set steps [plan 1]
    for {set pair 0} {$pair < $channels} {incr pair} {
        for {set cycle 0} {$cycle < $reset} {incr cycle} {
            set cut [expr {2.5 + [dict get [lindex $steps $pair] reset_rise] + $cycle + 0.25}]
            set case [scan_wake cut_${pair}_$cycle 1 $cut]
            for {set channel 0} {$channel < $pair} {incr channel} {
                reset_done $channel 1
            }
            reset_done $pair 0
            lappend cases [dict replace $case kind cut_reset pair $pair cal_ok_after [cal_ok_now]]
        }
    }

    # ordinary scan cut while pair 3 is read, calibration scan cut in pair 2's settling
    set steps [plan 0]
    set case [scan_wake cut_read 0 [expr {2.5 + [dict get [lindex $steps 3] ready_rise] + 0.75}]]
    lappend cases [dict replace $case kind cut_read pair 3 cal_ok_after [cal_ok_now]]
    set steps [plan 1]
    set case [scan_wake cut_settle 1 [expr {2.5 + [dict get [lindex $steps 2] reset_fall] + $settle / 2 + 0.25}]]
    for {set channel 0} {$channel < 3} {incr channel} {
        reset_done $channel [expr {$channel < 2}]
    }
    lappend cases [dict replace $case kind cut_settle pair 2 cal_ok_after [cal_ok_now]]

    # SINGLE calibration cut before its reset: the bit is kept
    mode [expr {$now - 2}] 0 3
    set before [cal_ok_now]
    drive wake $now 1
    drive cal $now 1
    set wake_fall [expr {$now + 2.5 + $lead / 2 + 0.25}]
    drive wake $wake_fall 0
    drive cal $wake_fall 0
    lappend cases [dict create name cut_lead kind cut_lead channel 3 wake_rise $now wake_fall $wake_fall \
        end [expr {$wake_fall + 8}] cal_ok_before $before cal_ok_after [cal_ok_now]]
    set now [expr {floor($wake_fall + 12) + 0.5}]

    # power loss in pair 1's reset of a calibration scan
    set steps [plan 1]
    mode [expr {$now - 2}] 1 0
    drive wake $now 1
    drive cal $now 1
    set loss [expr {$now + 2.5 + [dict get [lindex $steps 1] reset_rise] + $reset / 2 + 0.25}]
    drive rst_n $loss 0
    drive wake $loss 0
    drive cal $loss 0
    drive rst_n [expr {$loss + 3}] 1
    for {set channel 0} {$channel < $channels} {incr channel} {
        set expected_ok($channel) 0
    }
    reset_done 0 0
    reset_done 1 0
    lappend cases [dict create name power_loss kind power_loss wake_rise $now loss $loss end [expr {$loss + 10}] \
        cal_ok_after [cal_ok_now]]
    set now [expr {floor($loss + 14) + 0.5}]

    # ordinary scan after the power loss: every channel uncalibrated
    set case [scan_wake scan_after_loss 0]
    lappend cases [dict replace $case cal_ok_after [cal_ok_now]]
    set run_end [expr {$now + 2}]

    # deck
    set pwl {}
    foreach source [dict keys $points] {
        set text {}
        foreach {time value} [dict get $points $source] {
            append text " [us $time] $value"
        }
        lappend pwl "v$source $source 0 pwl($text)"
    }
    set models {}
    set initial {}
    for {set channel 0} {$channel < $channels} {incr channel} {
        lappend models "ren$channel enp_drive$channel en$channel 1k" \
            "rrst$channel rst_drive$channel fg_rst$channel 1k" \
            "nchannel$channel vdd 0 en$channel fg_rst$channel psi$channel vout$channel hd$channel hc$channel channel" \
            "chd$channel hd$channel 0 1p" \
            "chc$channel hc$channel 0 1p"
        lappend initial "v(hd$channel)=$hold_start v(hc$channel)=0"
        set weight {}
        foreach bit {0 1 2} {
            lappend weight [expr {($channel >> $bit) & 1 ? "v(seq_sel$bit)" : "(1 - v(seq_sel$bit))"}]
        }
        lappend terms "[join $weight *] * v(vout$channel)"
    }
    set digital [list clk_d {*}[lmap name $outputs {format %s_d $name}]]
    set deck [join [list \
        "phr_seq for eight channels through d_cosim around eight channel models" \
        ".include [file join $root benches sequencer8.spice]" \
        ".param vdd=$vdd" \
        "vvdd vdd 0 {vdd}" \
        "vclk clk 0 pulse(0 {vdd} 1u 2n 2n 0.498u 1u)" \
        "riref iref 0 100k" \
        {*}$pwl \
        "" \
        "* channel models, each woken and reset by its own pair's drivers through 1 kohm" \
        {*}$models \
        ".model channel phr_channel_model gain=$gain offset=0" \
        ".ic [join $initial { }]" \
        "" \
        "* selector: the selected model's output while EN is high, into the 2 pF sampling load" \
        "bselect selected 0 v = v(seq_en) * ([join $terms { + }])" \
        "rselect selected vout 1k" \
        "cload vout 0 2p" \
        "" \
        ".control" \
        "set num_threads=1" \
        "set rndseed=1" \
        "pre_osdi $model" \
        "save v(vout)" \
        "tran 20n [us $run_end] 0 100n" \
        "wrdata seq8.txt v(vout)" \
        "eprvcd [join $digital { }] > seq8.vcd" \
        "quit" \
        ".endc" \
        ".end"] \n]
    measure::write_text [file join $folder seq8.sp] $deck

    # simulation; the include links the image into the run folder
    set ::env(ROOT) $root
    set started [clock milliseconds]
    cd $folder
    if {[catch {exec ngspice -b -o ngspice.log seq8.sp} output options]} {
        set code [lindex [dict get $options -errorcode] 0]
        if {$code eq "CHILDSTATUS"} {
            error "seq8: ngspice failed, see [file join $folder ngspice.log]"
        }
    }
    cd $root
    set elapsed [expr {([clock milliseconds] - $started) / 1000.0}]
    set log [measure::read_text [file join $folder ngspice.log]]
    foreach line [split $log \n] {
        if {[regexp -nocase {^\s*error|fatal|simulation interrupted|aborted} $line]} {
            error "seq8: ngspice reports '$line'"
        }
    }
    set traces [sequence::traces [file join $folder seq8.txt] {vout}]
    lassign [dict get $traces vout] times values
    set vout [list [lmap time $times {expr {1e6 * $time}}] $values]
    if {[lindex $vout 0 end] < $run_end - 1} {
        error "seq8: the run ends at [lindex $vout 0 end] us, before $run_end us"
    }
    set events [sequence::vcd [measure::read_text [file join $folder seq8.vcd]]]
    foreach name [list clk {*}$outputs] {
        if {![dict exists $events ${name}_d]} {
            error "seq8: no $name in the dump"
        }
        set event($name) [dict get $events ${name}_d]
        set edges($name) [sequence::event_edges $event($name)]
    }

    proc rise {name after} {
        sequence::first_edge $::edges($name) rise $after
    }
    proc fall {name after} {
        sequence::first_edge $::edges($name) fall $after
    }
    proc value {name time} {
        sequence::value_at $::event($name) $time
    }
    proc code {prefix time} {
        set result 0
        foreach bit {2 1 0} {
            set level [value $prefix$bit $time]
            if {$level ni {0 1}} {
                return -1
            }
            set result [expr {2 * $result + $level}]
        }
        return $result
    }

    # first time at or after a time that a three-bit output holds a code
    proc became {prefix code after} {
        set times [list $after]
        foreach bit {0 1 2} {
            foreach item $::event($prefix$bit) {
                if {[lindex $item 0] > $after} {
                    lappend times [lindex $item 0]
                }
            }
        }
        foreach time [lsort -real -unique $times] {
            if {[code $prefix $time] == $code} {
                return $time
            }
        }
        return {}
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
    proc stays {case check name level from to} {
        if {$from eq "" || $to eq ""} {
            miss $case $check "no reference edge"
            return
        }
        foreach interval [sequence::event_intervals $::event($name) $to $level] {
            lassign $interval start end
            if {$start <= $from && $end >= $to} return
        }
        miss $case $check "$name leaves $level from [format %.3f $from] to [format %.3f $to] us"
    }
    proc calibration_bits {case check time expected} {
        set bits {}
        for {set channel 0} {$channel < $::channels} {incr channel} {
            lappend bits [value cal_ok$channel $time]
        }
        if {$bits ne $expected} {
            miss $case $check "CAL_OK\[0:7\] is [join $bits {}] at [format %.3f $time] us, not [join $expected {}]"
        }
    }
    proc count_rises {name from to} {
        set count 0
        foreach item $::edges($name) {
            lassign $item time kind
            if {$kind eq "rise" && $time >= $from && $time <= $to} {
                incr count
            }
        }
        return $count
    }

    # READY after the output is within 0.5 % of its value at the end of its valid interval,
    # and that value the selected channel's
    proc read_checks {case channel start ready valid expected} {
        if {[catch {sequence::ready_margin {*}$::vout $start $ready $valid 0.005} margin]} {
            if {$margin ne "measure: the signal ends outside its band"} {
                error $margin
            }
            miss $case vout_valid_$channel "VOUT still moves at [format %.3f $valid] us, the end of its valid interval"
            return
        }
        if {$::least_margin eq "" || $margin < [lindex $::least_margin 0]} {
            set ::least_margin [list $margin $case $channel]
        }
        if {$margin < -$::tolerance} {
            miss $case ready_after_settling_$channel "READY at [format %.3f $ready] us, [format %.3f [expr {-$margin}]] us before VOUT is within 0.5 %"
        }
        set level [sequence::level_at {*}$::vout $valid]
        if {abs($level - $expected) > $::level_tolerance} {
            miss $case vout_of_channel_$channel "VOUT is [format %.4f $level] V, not channel $channel's [format %.4f $expected] V"
        }
    }

    # steps of a scan up to a count, each from its own edges; the step starts after
    proc scan_steps {case count} {
        global lead reset wake settle mux read channels sync
        set name [dict get $case name]
        set wake_rise [dict get $case wake_rise]
        set calibrating [dict get $case calibrating]
        set levels [dict get $case levels]
        set en_rise [rise en $wake_rise]
        within $name en_rise $en_rise $wake_rise [expr {$wake_rise + $sync}]
        if {$en_rise eq ""} {
            return {}
        }
        set start $en_rise
        set previous_start $en_rise
        set steps {}
        for {set channel 0} {$channel < $count} {incr channel} {
            if {$start eq ""} {
                return {}
            }
            set enable [rise enp$channel $wake_rise]
            within $name enp${channel}_rise $enable [expr {$channel < 2 ? $en_rise : $previous_start}] \
                [expr {$channel < 2 ? $en_rise : $previous_start}]
            if {$enable eq ""} {
                return {}
            }
            if {[code sel [expr {$start + 0.1}]] != $channel} {
                miss $name sel_$channel "SEL is [code sel [expr {$start + 0.1}]] at the start of step $channel"
            }
            set reference $enable
            if {$calibrating} {
                set reset_rise [rise rst$channel $wake_rise]
                set reset_fall [fall rst$channel $wake_rise]
                set expected [expr {max($start + 1, $enable + $lead)}]
                if {![within $name rst${channel}_after_lead $reset_rise $expected $expected]
                        || ![within $name rst${channel}_cycles $reset_fall [expr {$reset_rise + $reset}] [expr {$reset_rise + $reset}]]} {
                    return {}
                }
                set reference $reset_fall
            }
            set expected [sequence::ready_due [list $en_rise $wake $reference $settle $start $mux]]
            if {$calibrating} {
                stays $name cal_ok${channel}_cleared_by_reset cal_ok$channel 0 [expr {$reset_rise + $::tolerance}] [expr {$expected - 0.5}]
            }
            set ready_rise [rise ready $start]
            if {![within $name ready${channel}_rise $ready_rise $expected $expected]} {
                return {}
            }
            set ready_fall [fall ready $ready_rise]
            if {![within $name ready${channel}_cycles $ready_fall [expr {$ready_rise + $read}] [expr {$ready_rise + $read}]]} {
                return {}
            }
            set middle [expr {($ready_rise + $ready_fall) / 2}]
            foreach prefix {sel ch} {
                if {[code $prefix $middle] != $channel} {
                    miss $name ${prefix}_at_ready_$channel "[string toupper $prefix] is [code $prefix $middle] while READY reports channel $channel"
                }
            }
            if {$calibrating} {
                within $name cal_ok${channel}_with_ready [rise cal_ok$channel $wake_rise] $ready_rise $ready_rise
            }
            set step_end [expr {$ready_fall + 1}]
            read_checks $name $channel $start $ready_rise [expr {$step_end - 0.1}] [lindex $levels $channel]
            if {$channel < $channels - 1} {
                set next [became sel [expr {$channel + 1}] $ready_fall]
                within $name sel_moves_after_ready_$channel $next $step_end $step_end
                within $name enp${channel}_fall [fall enp$channel $enable] $step_end $step_end
                set previous_start $start
                set start $next
            } else {
                within $name en_fall_after_scan [fall en $en_rise] $step_end $step_end
                within $name enp${channel}_fall [fall enp$channel $enable] $step_end $step_end
                set start {}
            }
            lappend steps [list $channel $ready_rise]
        }
        return [list $start $previous_start $steps]
    }

    # each case
    set least_margin {}
    set calibration_scan {}
    set ready_expected 0
    foreach case $cases {
        dict with case {}
        if {[info exists cal_ok_before]} {
            calibration_bits $name cal_ok_before [expr {$wake_rise - 0.5}] $cal_ok_before
        }
        switch -- $kind {
            power_on {
                foreach output $outputs {
                    stays $name ${output}_low_after_reset $output 0 $release $end
                }
            }
            single {
                incr ready_expected
                set en_rise [rise en $wake_rise]
                within $name en_rise $en_rise $wake_rise [expr {$wake_rise + $sync}]
                within $name enp${channel}_with_en [rise enp$channel $wake_rise] $en_rise $en_rise
                for {set other 0} {$other < $channels} {incr other} {
                    if {$other != $channel} {
                        stays $name enp${other}_asleep enp$other 0 $wake_rise $end
                        stays $name rst${other}_low rst$other 0 $wake_rise $end
                    }
                }
                if {$en_rise ne ""} {
                    if {[code sel [expr {$en_rise + 0.1}]] != $channel || [code ch [expr {$en_rise + 0.1}]] != $channel} {
                        miss $name sel_is_ch_in "SEL [code sel [expr {$en_rise + 0.1}]], CH [code ch [expr {$en_rise + 0.1}]], CH_IN $channel"
                    }
                    if {$calibrating} {
                        set reset_rise [rise rst$channel $wake_rise]
                        set reset_fall [fall rst$channel $wake_rise]
                        within $name rst_after_lead $reset_rise [expr {$en_rise + $lead}] [expr {$en_rise + $lead}]
                        set reference $reset_fall
                        if {[within $name rst_cycles $reset_fall [expr {$reset_rise + $reset}] [expr {$reset_rise + $reset}]]} {
                            set ready_rise [rise ready $wake_rise]
                            set expected [sequence::ready_due [list $en_rise $wake $reset_fall $settle $en_rise $mux]]
                            within $name ready_after_settle $ready_rise $expected $expected
                            within $name cal_ok_with_ready [rise cal_ok$channel $wake_rise] $ready_rise $ready_rise
                        }
                    } else {
                        stays $name no_rst rst$channel 0 $wake_rise $end
                        set ready_rise [rise ready $wake_rise]
                        set expected [sequence::ready_due [list $en_rise $wake $en_rise $settle $en_rise $mux]]
                        within $name ready_after_settle $ready_rise $expected $expected
                    }
                    if {[info exists ready_rise] && $ready_rise ne ""} {
                        read_checks $name $channel $en_rise $ready_rise [expr {$wake_fall - 0.1}] [lindex $levels $channel]
                    }
                }
                set en_fall [fall en $wake_fall]
                if {[within $name en_falls_with_wake $en_fall $wake_fall [expr {$wake_fall + $sync}]]} {
                    within $name ready_falls_with_en [fall ready $wake_fall] $en_fall $en_fall
                    within $name enp_falls_with_en [fall enp$channel $wake_fall] $en_fall $en_fall
                }
                unset -nocomplain ready_rise
            }
            scan {
                incr ready_expected $channels
                lassign [scan_steps $case $channels] start previous_start steps
                if {[llength $steps] == $channels} {
                    set last [lindex $steps end 1]
                    set en_fall [fall en $wake_rise]
                    stays $name en_low_until_wake_falls en 0 [expr {$en_fall + $tolerance}] $end
                    stays $name ready_low_until_wake_falls ready 0 [expr {[fall ready $last] + $tolerance}] $end
                    for {set channel 0} {$channel < $channels} {incr channel} {
                        stays $name enp${channel}_low_after_scan enp$channel 0 [expr {$en_fall + $tolerance}] $end
                    }
                    if {$calibrating && $name eq "scan_calibration"} {
                        set calibration_scan [expr {$last - $wake_rise}]
                    }
                    if {!$calibrating && $name eq "scan_ordinary"} {
                        set ordinary_scan [expr {$last - $wake_rise}]
                        if {$ordinary_scan > $scan_most} {
                            miss $name scan_time "the eighth READY [format %.2f $ordinary_scan] us after WAKE, not at most $scan_most us"
                        }
                    }
                }
                set count [count_rises ready $wake_rise $end]
                if {$count != $channels} {
                    miss $name ready_count "$count READY pulses, not $channels"
                }
            }
            cut_reset - cut_read - cut_settle {
                set expected_count [expr {$kind eq "cut_read" ? $pair + 1 : $pair}]
                incr ready_expected $expected_count
                lassign [scan_steps $case $pair] start previous_start
                if {$start eq ""} {
                    miss $name scan_before_cut "no step $pair"
                } else {
                    set enable [rise enp$pair $wake_rise]
                    set next_pair [expr {$pair + 1}]
                    if {$kind eq "cut_read"} {
                        set expected [sequence::ready_due [list [rise en $wake_rise] $wake $enable $settle $start $mux]]
                        within $name ready${pair}_rise [rise ready $start] $expected $expected
                        set until [expr {$wake_fall + $sync}]
                    } else {
                        set reset_rise [rise rst$pair $wake_rise]
                        set reset_fall [fall rst$pair $wake_rise]
                        set expected [expr {max($start + 1, $enable + $lead)}]
                        if {[within $name rst${pair}_after_lead $reset_rise $expected $expected]} {
                            within $name rst${pair}_runs_its_cycles $reset_fall [expr {$reset_rise + $reset}] [expr {$reset_rise + $reset}]
                        }
                        stays $name no_ready_after_cut ready 0 $start $end
                        set until [expr {$kind eq "cut_reset" ? max($reset_fall, $wake_fall + $sync) : $wake_fall + $sync}]
                    }
                    set en_fall [fall en $wake_rise]
                    set from [expr {$kind eq "cut_reset" ? $reset_fall : $wake_fall}]
                    if {[within $name en_falls $en_fall $from $until]} {
                        within $name enp${pair}_falls_with_en [fall enp$pair $enable] $en_fall $en_fall
                        stays $name en_low_after_cut en 0 [expr {$en_fall + $tolerance}] $end
                        stays $name ready_low_after_cut ready 0 [expr {$en_fall + $tolerance}] $end
                    }
                    if {$next_pair < $channels} {
                        within $name enp${next_pair}_falls_with_wake [fall enp$next_pair $start] $wake_fall [expr {$wake_fall + $sync}]
                    }
                }
                set count [count_rises ready $wake_rise $end]
                if {$count != $expected_count} {
                    miss $name ready_count "$count READY pulses, not $expected_count"
                }
            }
            cut_lead {
                set en_rise [rise en $wake_rise]
                within $name en_rise $en_rise $wake_rise [expr {$wake_rise + $sync}]
                within $name en_falls_with_wake [fall en $wake_rise] $wake_fall [expr {$wake_fall + $sync}]
                stays $name no_rst rst$channel 0 $wake_rise $end
                stays $name no_ready ready 0 $wake_rise $end
            }
            power_loss {
                incr ready_expected
                stays $name rst1_before_loss rst1 1 [expr {$loss - 1}] $loss
                foreach output $outputs {
                    stays $name ${output}_cleared $output 0 [expr {$loss + $tolerance}] $end
                }
            }
        }
        calibration_bits $name cal_ok_after [expr {$end - 0.5}] $cal_ok_after
        unset -nocomplain cal_ok_before loss pair channel release
    }

    # every case: pairs awake, resets only in awake pairs, outputs known after reset
    set end [lindex $vout 0 end]
    set pairs_awake {}
    set resets {}
    for {set channel 0} {$channel < $channels} {incr channel} {
        set awake [sequence::event_intervals $event(enp$channel) $end]
        lappend pairs_awake $awake
        lappend resets [sequence::event_intervals $event(rst$channel) $end]
        set asleep [sequence::event_intervals $event(enp$channel) $end 0]
        lassign [sequence::longest [sequence::overlap [lindex $resets end] $asleep]] length start
        if {$length > 0.001} {
            miss whole_run rst${channel}_only_with_enp$channel "RST\[$channel\] high for [format %.3f $length] us with ENP\[$channel\] low from [format %.3f $start] us"
        }
        lassign [sequence::longest [sequence::overlap $awake [sequence::event_intervals $event(en) $end 0]]] length start
        if {$length > 0.001} {
            miss whole_run enp${channel}_only_with_en "ENP\[$channel\] high for [format %.3f $length] us with EN low from [format %.3f $start] us"
        }
    }
    lassign [sequence::most_high $pairs_awake 0.001] most start
    if {$most > 2} {
        miss whole_run two_pairs_awake "$most pairs awake at [format %.3f $start] us"
    }
    lassign [sequence::most_high $resets 0.001] most start
    if {$most > 1} {
        miss whole_run one_reset "$most resets at [format %.3f $start] us"
    }
    foreach output $outputs {
        foreach item $event($output) {
            lassign $item time level
            if {$time > 2.5 && $level ni {0 1}} {
                miss whole_run ${output}_known "$output is $level at [format %.3f $time] us"
                break
            }
        }
    }
    set count [count_rises ready 0 $end]
    if {$count != $ready_expected} {
        miss whole_run ready_count "$count READY pulses, not $ready_expected"
    }

    foreach item $misses {
        lassign $item case check detail
        puts "miss: $case, $check, $detail"
    }
    if {$least_margin ne ""} {
        lassign $least_margin margin case channel
        puts "least time from VOUT within 0.5 % to READY: [format %.2f $margin] us, $case, channel $channel"
    }
    puts "cases: [llength $cases], [format %.0f $end] us simulated, ngspice took [format %.1f $elapsed] s"
    if {$calibration_scan eq "" || ![info exists ordinary_scan]} {
        error "seq8: no whole ordinary and calibration scan to time"
    }
    measure::figure failures [llength $misses]
    measure::figure unknown_outputs $unknown
    measure::figure scan_us $ordinary_scan
    measure::figure calibration_scan_us $calibration_scan
} on error {message} {
    puts stderr $message
    exit 1
}
