source [file join [file dirname [info script]] measure.tcl]
source [file join [file dirname [info script]] held.tcl]

set refe 0.9
set gain_window {3.496 4.104}

# Unbootstrapped gate capacitance: the 200 fF stack, which the capacitor corners (11.5 % on
# the MIM) and C_x (up to 12 fF) move between 177 and 212 fF, so a correction made with
# 200 fF is right within 13 %.
set unbootstrapped 200e-15
set unbootstrapped_spread 0.13

# reads after the start of the read run: ph 7, then ph 4 and 10 with the electrode 50 mV up, then down
set reads {
    r0 395u
    r1 428u
    r2 458u
    r3 488u
    r4 518u
}
set sweep_from 550e-6
set sweep_to 800e-6
set read_stop 810u
set calibration_stop 1m

namespace import measure::setting measure::read_text measure::write_text

# time t0 plus an offset, both with spice scales
proc at {t0 offset} {
    format %.12g [expr {[held::number $t0] + [held::number $offset]}]
}

# pwl points of the calibration wake at t0
proc calibration_points {t0 vdd} {
    dict create \
        supply [list [at $t0 0] $vdd] \
        en [list [at $t0 0] 0 [at $t0 2u] 0 [at $t0 2.002u] $vdd [at $t0 100u] $vdd [at $t0 100.002u] 0] \
        rst [list [at $t0 0] 0 [at $t0 12u] 0 [at $t0 12.002u] $vdd [at $t0 32u] $vdd [at $t0 32.002u] 0] \
        iref [list [at $t0 0] 0 [at $t0 2u] 0 [at $t0 2.002u] 1u [at $t0 100u] 1u [at $t0 100.002u] 0] \
        ph [list [at $t0 0] 7] \
        electrode [list [at $t0 0] $::refe]
}

# pwl points of the read run at t0: supply moved in sleep, wake, five reads, then a slow
# sweep of the electrode that carries both gates through their followers' windows
proc read_points {t0 sleep_vdd read_vdd} {
    set up [expr {$::refe + 0.05}]
    set down [expr {$::refe - 0.05}]
    dict create \
        supply [list [at $t0 0] $sleep_vdd [at $t0 100u] $sleep_vdd [at $t0 200u] $read_vdd] \
        en [list [at $t0 0] 0 [at $t0 302u] 0 [at $t0 302.002u] $read_vdd [at $t0 $::read_stop] $read_vdd] \
        rst [list [at $t0 0] 0] \
        iref [list [at $t0 0] 0 [at $t0 302u] 0 [at $t0 302.002u] 1u [at $t0 $::read_stop] 1u] \
        ph [list [at $t0 0] 7 [at $t0 400u] 7 [at $t0 400.5u] 4 [at $t0 430u] 4 [at $t0 430.5u] 10 \
            [at $t0 490u] 10 [at $t0 490.5u] 4 [at $t0 520u] 4 [at $t0 520.5u] 7] \
        electrode [list [at $t0 0] $::refe [at $t0 400u] $::refe [at $t0 400.5u] $up [at $t0 460u] $up \
            [at $t0 460.5u] $down [at $t0 520u] $down [at $t0 520.5u] $::refe [at $t0 530u] $::refe \
            [at $t0 540u] [expr {$::refe + 2.0}] [at $t0 550u] [expr {$::refe + 2.0}] \
            [at $t0 800u] [expr {$::refe - 1.6}]]
}

proc join_points {first second} {
    set joined [dict create]
    dict for {source points} $first {
        dict set joined $source [concat $points [dict get $second $source]]
    }
    return $joined
}

# ports of a subcircuit, and the words of the instance of a cell among lines
proc subckt_ports {text cell} {
    lrange [regexp -all -inline {\S+} [lindex [held::subckt_lines $text $cell] 0]] 2 end
}

proc instance_in {lines cell} {
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        if {[string match -nocase x* [lindex $words 0]] && [string equal -nocase [lindex $words end] $cell]} {
            return $words
        }
    }
    error "runs: no instance of $cell"
}

# bench node of a net inside the innermost of a chain of levels {prefix ports nets},
# outermost first, each level's nets being those of its instance in the level above
proc net_path {chain net} {
    for {set level [expr {[llength $chain] - 1}]} {$level >= 0} {incr level -1} {
        lassign [lindex $chain $level] prefix ports nets
        set index [lsearch -nocase -exact $ports $net]
        if {$index < 0} {
            return "$prefix.[string tolower $net]"
        }
        set net [lindex $nets $index]
    }
    return [string tolower $net]
}

# Op-amp input devices and the bench nodes of their terminals. The extracted diffamp is
# flat, so its input devices are those with a gate on P or N; on the schematic they sit
# in phr_opamp.
proc pair_devices {cells channel_text fixture_text} {
    set fixture [instance_in [loopgain::logical_lines $fixture_text] phr_channel]
    set chain [list [list xdut [subckt_ports $channel_text phr_channel] [lrange $fixture 1 end-1]]]
    set amplifier [instance_in [held::subckt_lines $channel_text phr_channel] phr_diffamp]
    lappend chain [list "xdut.[string tolower [lindex $amplifier 0]]" [subckt_ports $cells phr_diffamp] \
        [lrange $amplifier 1 end-1]]
    if {[held::has_subckt $cells phr_opamp]} {
        set opamp [instance_in [held::subckt_lines $cells phr_diffamp] phr_opamp]
        lappend chain [list "[lindex $chain end 0].[string tolower [lindex $opamp 0]]" \
            [subckt_ports $cells phr_opamp] [lrange $opamp 1 end-1]]
        set cell phr_opamp
        set inputs [lrange [subckt_ports $cells phr_opamp] 4 5]
    } else {
        set cell phr_diffamp
        set inputs {P N}
    }
    # The tail is the terminal that every input device shares, and it is each one's source:
    # an extracted finger may have its drain and source exchanged.
    set found [held::gate_devices $cells $cell $inputs]
    set tail {}
    foreach net [concat {*}[lmap device $found { lrange $device 2 4 }]] {
        set shared 1
        foreach device $found {
            lassign $device name type drain gate source
            if {![string equal -nocase $net $drain] && ![string equal -nocase $net $source]} {
                set shared 0
            }
        }
        if {$shared && [lsearch -nocase -exact $inputs $net] < 0} {
            set tail $net
            break
        }
    }
    if {$tail eq ""} {
        error "runs: the op-amp's input devices share no tail"
    }
    set devices {}
    foreach device $found {
        lassign $device name type drain gate source bulk model parameters
        if {[string equal -nocase $drain $tail]} {
            lassign [list $source $drain] drain source
        }
        set nodes [lmap net [list $drain $gate $source $bulk] { net_path $chain $net }]
        lappend devices [list $name $type {*}$nodes $model $parameters]
    }
    return $devices
}

# diode-connected copies of the input devices at 100 nA W/L with their source and bulk
# copied from the op-amp; their V_GS is the constant-current threshold at the same V_SB
proc replica_lines {devices} {
    set lines {}
    set index 0
    foreach device $devices {
        lassign $device name type drain gate source bulk model parameters
        set current [format %.4g [expr {100e-9 * [held::device_ratio $parameters]}]]
        lappend lines ".subckt held_replica_$index d g s b" "$name d g s b $model $parameters" ".ends"
        lappend lines "xreplica_$index replica_g$index replica_g$index replica_s$index replica_b$index held_replica_$index"
        lappend lines "ereplica_s$index replica_s$index 0 $source 0 1" "ereplica_b$index replica_b$index 0 $bulk 0 1"
        if {$type eq "nfet"} {
            lappend lines "ireplica_$index vdd replica_g$index $current"
        } else {
            lappend lines "ireplica_$index replica_g$index 0 $current"
        }
        incr index
    }
    return $lines
}

# differences are {name time}: SHS - OUTR at that time, measured on the difference itself,
# because ngspice keeps a measured value to seven digits only
proc deck {title temp points ic stop reads sweep floors {step ""} {differences {}}} {
    global header netlist root devices
    if {$step eq ""} {
        set step "0.1u $stop 0 0.2u"
    }
    set lines [list "phr_channel: $title" ".include $header" ".include $netlist" \
        ".include $root/spice/phr_channel.spice"]
    lappend lines ".include $root/benches/fixture.spice" ".model sensor phr_isfet" ".temp $temp"
    lappend lines "" "* gates float: hold-bench gmin and abstol, the configuration's reltol" ".options gmin=1e-18 abstol=1e-16 method=gear"
    lappend lines "" "vsupply vdd 0 pwl([dict get $points supply])" \
        "ven en_drive 0 pwl([dict get $points en])" \
        "vrst rst_drive 0 pwl([dict get $points rst])" \
        "iiref vdd iref pwl([dict get $points iref])" \
        "velectrode electrode 0 pwl([dict get $points electrode])" \
        "vph ph 0 pwl([dict get $points ph])"
    lappend lines "" "* threshold replicas of the op-amp input devices" {*}[replica_lines $devices]
    lappend lines "" ".ic v(fgs)=[format %.9g [lindex $ic 0]] v(xdut.xpair.fgr)=[format %.9g [lindex $ic 1]]"

    set nodes {fgs xdut.xpair.fgr shs xdut.outr vout psi vdd refe xdut.vrst}
    set index 0
    foreach device $devices {
        lassign $device name type drain gate source bulk
        lappend nodes $drain $gate $source replica_g$index
        incr index
    }
    lappend lines "" ".control" "set num_threads=1" "set numdgt=10" "set wr_singlescale" "tran $step"
    foreach {read time} $reads {
        set number 0
        foreach node $nodes {
            lappend lines "meas tran ${read}_$number find v($node) at=$time" {*}[print ${read}_$number]
            incr number
        }
    }
    foreach {name node from to} $floors {
        lappend lines "meas tran $name min v($node) from=$from to=$to" {*}[print $name]
    }
    if {[llength $differences] > 0} {
        lappend lines "let outputs = v(shs) - v(xdut.outr)"
    }
    foreach {name time} $differences {
        lappend lines "meas tran $name find outputs at=$time" {*}[print $name]
    }
    if {$sweep} {
        lappend lines "wrdata sweep.txt v(fgs) v(shs) v(xdut.xpair.fgr) v(xdut.outr)"
    }
    lappend lines ".endc" ".end"
    return [list [join $lines \n] $nodes]
}

# a measured vector printed in full for held::printed
proc print {name} {
    list "let value_$name = $name" "print value_$name"
}

proc simulate {name text} {
    return [held::printed [measure::ngspice $name $text]]
}

# node voltages of one read, as a dict by node name
proc read_nodes {values read nodes} {
    set result [dict create]
    set number 0
    foreach node $nodes {
        dict set result $node [held::value $values ${read}_$number]
        incr number
    }
    return $result
}

proc calibrate {name temp vdd} {
    set points [calibration_points 0 $vdd]
    lassign [deck "calibration at $temp C and $vdd V" $temp $points [list [expr {$vdd / 2}] [expr {$vdd / 2}]] \
        $::calibration_stop {cal 95e-6 sleep 990e-6} 0 {cal_floor_s fgs 32.5e-6 100e-6 cal_floor_r xdut.xpair.fgr 32.5e-6 100e-6}] \
        text nodes
    set values [simulate $name $text]
    set awake [read_nodes $values cal $nodes]
    set asleep [read_nodes $values sleep $nodes]
    set ratios {}
    foreach {gate out} {fgs shs xdut.xpair.fgr xdut.outr} {
        set step [expr {[dict get $asleep $out] - [dict get $awake $out]}]
        if {abs($step) < 0.05} {
            error "runs: $out did not park in sleep in $name"
        }
        lappend ratios [expr {([dict get $asleep $gate] - [dict get $awake $gate]) / $step}]
    }
    dict create awake $awake asleep $asleep ratios $ratios \
        floor [expr {min([held::value $values cal_floor_s], [held::value $values cal_floor_r])}] \
        temp $temp vdd $vdd
}

# figures of a read run, against its calibration
proc judge {name values nodes calibration folder} {
    global devices
    set result [dict create]
    foreach {read time} $::reads {
        dict set result $read [read_nodes $values $read $nodes]
    }
    set r0 [dict get $result r0]
    set r1 [dict get $result r1]
    set r2 [dict get $result r2]
    set r3 [dict get $result r3]
    set r4 [dict get $result r4]

    set gain_up [held::gain [dict get $r1 vout] [dict get $r2 vout] [dict get $r1 psi] [dict get $r2 psi]]
    set gain_down [held::gain [dict get $r4 vout] [dict get $r3 vout] [dict get $r4 psi] [dict get $r3 psi]]

    # follower windows from the sweep
    set rows [measure::read_columns [file join $folder sweep.txt] 5]
    set windows {}
    foreach {gate_column out_column} {1 2 3 4} {
        set gates {}
        set outs {}
        foreach row $rows {
            set time [lindex $row 0]
            if {$time >= $::sweep_from && $time <= $::sweep_to} {
                lappend gates [lindex $row $gate_column]
                lappend outs [lindex $row $out_column]
            }
        }
        if {[catch {held::follower_window $gates $outs} window]} {
            error "runs: $name, [expr {$gate_column == 1 ? "sensing" : "reference"}] follower: $window"
        }
        lappend windows $window
    }
    set margins {}
    foreach out {shs xdut.outr} window $windows {
        set levels {}
        foreach {read time} $::reads {
            lappend levels [dict get $result $read $out]
        }
        lappend margins {*}[held::window_margins $window $levels]
    }

    # op-amp input pair at every read
    set pair {}
    foreach {read time} $::reads {
        set nodes_at [dict get $result $read]
        set index 0
        foreach device $devices {
            lassign $device device_name type drain gate source
            set threshold [expr {[dict get $nodes_at replica_g$index] - [dict get $nodes_at $source]}]
            lappend pair [held::saturation_margin $type [dict get $nodes_at $drain] [dict get $nodes_at $source] \
                [dict get $nodes_at $gate] $threshold]
            incr index
        }
    }

    set awake [dict get $calibration awake]
    set shift [expr {1000 * (([dict get $r0 shs] - [dict get $r0 xdut.outr]) \
        - ([dict get $awake shs] - [dict get $awake xdut.outr]))}]
    set floor [expr {min([held::value $values floor_s], [held::value $values floor_r], [dict get $calibration floor])}]

    dict create gains [list $gain_up $gain_down] \
        margins $margins windows $windows pair [held::least $pair] floor $floor shift $shift reads $result \
        common [expr {([dict get $r0 fgs] + [dict get $r0 xdut.xpair.fgr]) / 2}]
}

# The read run starts from the calibration's sleep gate voltages, moved by the awake loss
# and by the charge that M1's gate takes up at the read temperature, both referred to sleep.
proc read_run {name calibration temp vdd loss t0 calibration_points_too {charges {0 0}}} {
    set asleep [dict get $calibration asleep]
    set ic {}
    foreach gate {fgs xdut.xpair.fgr} ratio [dict get $calibration ratios] charge $charges {
        set awake [expr {$loss + $charge / $::unbootstrapped}]
        lappend ic [expr {[dict get $asleep $gate] + [held::sleep_shift $awake $ratio]}]
    }
    set points [read_points $t0 [dict get $calibration vdd] $vdd]
    set base [held::number $t0]
    set reads {}
    foreach {read time} $::reads {
        lappend reads $read [format %.9g [expr {$base + [held::number $time]}]]
    }
    set awake_from [format %.9g [expr {$base + 302e-6}]]
    set awake_to [format %.9g [expr {$base + 520e-6}]]
    set floors [list floor_s fgs $awake_from $awake_to floor_r xdut.xpair.fgr $awake_from $awake_to]
    set stop [format %.9g [expr {$base + [held::number $::read_stop]}]]
    if {$calibration_points_too} {
        set points [join_points [calibration_points 0 [dict get $calibration vdd]] $points]
        lappend floors cal_floor_s fgs 32.5e-6 100e-6 cal_floor_r xdut.xpair.fgr 32.5e-6 100e-6
    }
    lassign [deck "read at $temp C and $vdd V" $temp $points $ic $stop $reads 1 $floors] text nodes
    set values [simulate $name $text]

    # the sweep's times are those of the read run
    set saved [list $::sweep_from $::sweep_to]
    set ::sweep_from [expr {$::sweep_from + $base}]
    set ::sweep_to [expr {$::sweep_to + $base}]
    set result [judge $name $values $nodes $calibration $name]
    lassign $saved ::sweep_from ::sweep_to
    return $result
}

# Charge that M1's gate gives up between the calibration and read temperatures at each held
# gate's sleep level, from a copy of M1 whose gate is ramped down from its source in both.
# A run carries the gate voltage, not its charge, so this charge is put back in sleep.
proc gate_charges {name calibration read_temp} {
    global header cells
    if {[held::has_subckt $cells phr_follower]} {
        set found [held::gate_devices $cells phr_follower G]
    } else {
        set found [held::gate_devices $cells phr_pair FGS]
    }

    # every pfet on the gate, so that an extracted M1 counts all its fingers
    set body {}
    foreach device $found {
        lassign $device device_name type drain gate source bulk model parameters
        if {$type eq "pfet"} {
            lappend body "$device_name top g top top $model $parameters"
        }
    }
    if {[llength $body] == 0} {
        error "runs: no pfet on the held gate"
    }
    set vdd [dict get $calibration vdd]
    set lines [list "phr_channel: gate charge of M1 in sleep" ".include $header" ".include $::netlist" ".temp [dict get $calibration temp]"]
    lappend lines ".subckt held_gate top g" {*}$body ".ends"
    set index 0
    foreach level [list [dict get $calibration asleep fgs] [dict get $calibration asleep xdut.xpair.fgr]] {
        lappend lines "xgate$index top$index gate$index held_gate" "vtop$index top$index 0 $vdd" \
            "vgate$index gate$index 0 pwl(0 $vdd 10u [format %.9g $level])"
        incr index
    }
    lappend lines ".control" "set num_threads=1" "set numdgt=10" "tran 0.05u 10u" \
        "meas tran cal0 integ i(vgate0) from=0 to=10u" "meas tran cal1 integ i(vgate1) from=0 to=10u" \
        {*}[print cal0] {*}[print cal1] \
        "option temp=$read_temp" "tran 0.05u 10u" \
        "meas tran read0 integ i(vgate0) from=0 to=10u" "meas tran read1 integ i(vgate1) from=0 to=10u" \
        {*}[print read0] {*}[print read1] ".endc" ".end"
    set values [simulate $name [join $lines \n]]
    set charges {}
    foreach index {0 1} {
        lappend charges [expr {[held::value $values read$index] - [held::value $values cal$index]}]
    }
    return $charges
}


# settings of the run, the cells and the op-amp's input devices; ngspice then starts in the run folder
proc prepare {} {
    global root folder header netlist process corner_temp corner_vdd cells devices
    set root [pwd]
    set folder [setting SIGNOFF_DIR]
    set header [setting SIGNOFF_HEADER]
    set netlist [setting SIGNOFF_NETLIST]
    set process [setting SIGNOFF_PROCESS]
    set corner_temp [setting SIGNOFF_TEMP]
    set corner_vdd [setting SIGNOFF_VDD]
    set cells [read_text $netlist]
    foreach cell {phr_pair phr_diffamp phr_bias} {
        if {![held::has_subckt $cells $cell]} {
            error "runs: $netlist lacks $cell, so the bench's cell list must name it"
        }
    }
    set osdi [file join $root build osdi phr_isfet.osdi]
    if {![file readable $osdi]} {
        error "runs: no compiled sensor model $osdi"
    }

    set devices [pair_devices $cells [read_text [file join $root spice phr_channel.spice]] \
        [read_text [file join $root benches fixture.spice]]]

    cd $folder
    write_text .spiceinit [join [list \
        "set num_threads=1" "set ng_nomodcheck" "set norefvalue" "set numdgt=10" "set ngbehavior=hsa" \
        "osdi '$osdi'"] \n]
}
