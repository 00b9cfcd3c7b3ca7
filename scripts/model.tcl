source [file join [file dirname [info script]] fit.tcl]
source [file join [file dirname [info script]] held.tcl]

namespace import measure::setting measure::read_text measure::write_text

# gate excursion of ph 4 to 10 (0.93 of 114 mV each way) and the settling band of the wake row
set gate_swing 0.108
set band 0.005

# the op-amp's bias diode, IBA's load where the op-amp is left out
set iba_load [list "xiba iba iba 0 0 sky130_fd_pr__nfet_01v8 l=4 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58"]

# model netlist capacitors and the reset's time constant
set c_hold 1e-12
set t_reset 1e-6

proc simulate {name lines} {
    return [held::printed [measure::ngspice $name [join $lines \n]]]
}

# lines that print a vector as value_NAME for held::printed
proc print {args} {
    set lines {}
    foreach name $args {
        lappend lines "let value_$name = $name" "print value_$name"
    }
    return $lines
}

proc value {values name} {
    fit::number $name [held::value $values $name]
}

# An operating point with the drawn bias awake needs more than the default 100 iterations.
proc opening {title} {
    list "phr_channel model: $title" ".include $::header" ".include $::netlist" ".options itl1=1000"
}

# bench drive of the bias: enable and reference current, both from the start or at 2 us
proc drive_lines {wake} {
    if {$wake} {
        set lines [list "ven en_drive 0 pwl(0 0 2u 0 2.002u {vdd})" "iiref vdd iref pwl(0 0 2u 0 2.002u 1u)"]
    } else {
        set lines [list "ven en_drive 0 {vdd}" "iiref vdd iref 1u"]
    }
    lappend lines "ren en_drive en 1k" "rref iref 0 1g" "vsupply vdd 0 {vdd}"
}

# Sensor stack: the charge that the electrode gives up when the plate moves, so the series
# capacitance of the passivation and the sensing dielectric as the sensor model has them.
proc sensor_run {} {
    set lines [opening "series stack of the sensor"]
    lappend lines ".model sensor phr_isfet" "nsensor refe plate shield ph psi sensor" \
        "vrefe refe 0 0.9" "vshield shield 0 0.9" "vph ph 0 7" "vplate plate 0 pwl(0 0.9 1u 0.9 11u 1.1)" \
        ".control" "set num_threads=1" "set numdgt=10" "tran 0.05u 12u" \
        "meas tran stack_charge integ i(vrefe) from=1u to=11u" {*}[print stack_charge] ".endc" ".end"
    set charge [value [simulate sensor $lines] stack_charge]
    if {$charge <= 0} {
        error "model: the electrode took $charge C as the plate rose"
    }
    return [expr {$charge / 0.2}]
}

# Capacitance on the sensing gate, from the charge that a source driving it supplies over
# the gate's excursion, with the drawn pair awake, the array's schematic as its load and
# the sensor on the plate. Bootstrapped parts count only by what the follower fails to
# follow. The floating reference gate's share of the excursion (crosstalk through the
# routes) is taken from the same run. The channel wakes at 2 us, because an operating point
# with the followers awake and a floating gate does not converge at ss.
proc gate_run {} {
    set swing $::gate_swing
    set lines [opening "capacitance on the sensing gate, drawn pair"]
    lappend lines ".model sensor phr_isfet" ".options gmin=1e-18 abstol=1e-16 method=gear" \
        "xbias vdd 0 en iref vrst nbias ncas iba phr_bias" \
        "xpair vdd 0 en fg_rst vrst nbias ncas refe fgs shs shd outr phr_pair" \
        "xra vdd 0 en shs outr p n out phr_rarray" "vout out 0 {vdd/2}" {*}$::iba_load \
        "nsensor refe fgs shd ph psi sensor" {*}[drive_lines 1] \
        "vreset reset_drive 0 pwl(0 0 12u 0 12.002u {vdd} 19u {vdd} 19.002u 0)" "rreset reset_drive fg_rst 1k" \
        "velectrode electrode 0 0.9" "relectrode electrode refe 10k" "vph ph 0 7" \
        "vgate fgs gate_drive 0" "egate gate_drive step vrst 0 1" \
        "vstep step 0 pwl(0 0 20u 0 25u -$swing 35u -$swing 45u $swing 55u $swing)" \
        ".ic v(xpair.fgr)={vdd/2}" \
        ".control" "set num_threads=1" "set numdgt=10" "tran 0.05u 56u" \
        "meas tran gate_charge integ i(vgate) from=35u to=55u" \
        "meas tran gate_low find v(fgs) at=35u" "meas tran gate_high find v(fgs) at=55u" \
        "meas tran reference_low find v(xpair.fgr) at=35u" "meas tran reference_high find v(xpair.fgr) at=55u" \
        {*}[print gate_charge gate_low gate_high reference_low reference_high] ".endc" ".end"
    set values [simulate gate $lines]
    set span [expr {[value $values gate_high] - [value $values gate_low]}]
    set charge [expr {-[value $values gate_charge]}]
    if {$span < $swing || $charge <= 0} {
        error "model: the gate moved $span V and took $charge C"
    }
    set crosstalk [expr {([value $values reference_high] - [value $values reference_low]) / $span}]
    dict create total [expr {$charge / $span}] crosstalk $crosstalk
}

# Both followers with their bias and the array as load, the sensing gate at VRST and
# the gate excursion either side; returns a dict of the levels.
proc follower_run {} {
    set swing $::gate_swing
    set lines [opening "follower transfer, schematic"]
    lappend lines "xbias vdd 0 en iref vrst nbias ncas iba phr_bias" \
        "xfs vdd 0 en sensing_gate shs ibs shd phr_follower" "xls ibs en ncas nbias 0 phr_sink" \
        "xfr vdd 0 en reference_gate outr ibr dr phr_follower" "xlr ibr en ncas nbias 0 phr_sink" \
        "xra vdd 0 en shs outr p n out phr_rarray" \
        "vout out 0 {vdd/2}" "cshd shd 0 253f" "cdr dr 0 253f" {*}[drive_lines 0] \
        "egate sensing_gate step vrst 0 1" "vstep step 0 0" "ereference reference_gate 0 vrst 0 1" \
        "isensing 0 shs dc 0" "ireference 0 outr dc 0" \
        ".control" "set num_threads=1" "set numdgt=10" "dc vstep -$swing $swing $swing" \
        "let gate_low = v(sensing_gate)\[0\]" "let gate_mid = v(sensing_gate)\[1\]" \
        "let gate_high = v(sensing_gate)\[2\]" "let out_low = v(shs)\[0\]" "let out_mid = v(shs)\[1\]" \
        "let out_high = v(shs)\[2\]" "let reference_mid = v(outr)\[1\]" "let vrst_mid = v(vrst)\[1\]" \
        {*}[print gate_low gate_mid gate_high out_low out_mid out_high reference_mid vrst_mid] \
        "dc isensing -1u 1u 1u" "let sensing_resistance = (v(shs)\[2\] - v(shs)\[0\]) / 2u" \
        {*}[print sensing_resistance] \
        "dc ireference -1u 1u 1u" "let reference_resistance = (v(outr)\[2\] - v(outr)\[0\]) / 2u" \
        {*}[print reference_resistance] ".endc" ".end"
    set values [simulate follower $lines]
    set result [dict create]
    foreach name {gate_low gate_mid gate_high out_low out_mid out_high reference_mid vrst_mid \
            sensing_resistance reference_resistance} {
        dict set result $name [value $values $name]
    }
    foreach name {sensing_resistance reference_resistance} {
        if {[dict get $result $name] <= 0} {
            error "model: follower $name is [dict get $result $name] ohm"
        }
    }
    return $result
}

# Array coefficients at the followers' levels, P = a S + p0 and N = d R + e OUT + n0, with
# S and R the followers' open-circuit levels behind their output resistance
proc array_run {sensing reference sensing_resistance reference_resistance} {
    set step 0.1
    set lines [opening "resistor array ratios, schematic"]
    lappend lines "xra vdd 0 en s r p n out phr_rarray" "vsupply vdd 0 {vdd}" "ven en 0 {vdd}" \
        "vs sensing 0 $sensing" "vr reference 0 $reference" "vo out 0 {vdd/2}" \
        "rs sensing s [format %.6g $sensing_resistance]" "rr reference r [format %.6g $reference_resistance]" \
        ".control" "set num_threads=1" "set numdgt=10" \
        "dc vs [expr {$sensing - $step}] [expr {$sensing + $step}] $step" \
        "let sensing_share = (v(p)\[2\] - v(p)\[0\]) / [expr {2 * $step}]" "let p_mid = v(p)\[1\]" \
        {*}[print sensing_share p_mid] \
        "dc vr [expr {$reference - $step}] [expr {$reference + $step}] $step" \
        "let reference_share = (v(n)\[2\] - v(n)\[0\]) / [expr {2 * $step}]" "let n_mid = v(n)\[1\]" \
        {*}[print reference_share n_mid] \
        "dc vo [expr {$::vdd / 2 - $step}] [expr {$::vdd / 2 + $step}] $step" \
        "let feedback_share = (v(n)\[2\] - v(n)\[0\]) / (v(out)\[2\] - v(out)\[0\])" "let out_mid = v(out)\[1\]" \
        {*}[print feedback_share out_mid] ".endc" ".end"
    set values [simulate array $lines]
    set a [value $values sensing_share]
    set d [value $values reference_share]
    set e [value $values feedback_share]
    set p_mid [value $values p_mid]
    set n_mid [value $values n_mid]
    set out_mid [value $values out_mid]
    if {$a <= 0 || $d <= 0 || $e <= 0} {
        error "model: array coefficients $a, $d and $e are not all positive"
    }
    dict create a $a d $d e $e p0 [expr {$p_mid - $a * $sensing}] \
        n0 [expr {$n_mid - $d * $reference - $e * $out_mid}]
}

# Op-amp open-loop gain at 1 Hz and its input offset, its output loaded by the array and
# the ADC. The feedback for the operating point is cut above 1e-12 Hz.
proc opamp_run {input sensing reference} {
    set lines [opening "op-amp open-loop gain, schematic"]
    lappend lines "xbias vdd 0 en iref vrst nbias ncas iba phr_bias" \
        "xamp vdd 0 en iba inp inn out phr_opamp" "xra vdd 0 en s r p n out phr_rarray" \
        "cadc out 0 2p" "vs s 0 $sensing" "vr r 0 $reference" {*}[drive_lines 0] \
        "vinp inp 0 dc $input ac 1" "rfeedback out inn 1e12" "cfeedback inn 0 1" \
        ".control" "set num_threads=1" "set numdgt=10" "op" \
        "let out_dc = v(out)" "let inp_dc = v(inp)" {*}[print out_dc inp_dc] \
        "ac lin 1 1 1" "let loop = v(out) / (v(inp) - v(inn))" \
        "let open_real = real(loop)" "let open_magnitude = mag(loop)" {*}[print open_real open_magnitude] \
        ".endc" ".end"
    set values [simulate opamp $lines]
    set real [value $values open_real]
    set gain [value $values open_magnitude]
    if {$real <= 0 || $gain < 10} {
        error "model: op-amp open-loop gain is $real at 1 Hz"
    }
    set out [value $values out_dc]
    dict create gain $gain offset [expr {$out * (1 + $gain) / $gain - [value $values inp_dc]}]
}

# Difference amplifier with its array and the ADC, woken at 2 us with its inputs at the
# followers' levels, then a 10 mV step on S at 60 us
proc amplifier_run {sensing reference} {
    set lines [opening "difference amplifier wake and step, schematic"]
    lappend lines "xbias vdd 0 en iref vrst nbias ncas iba phr_bias" \
        "xamp vdd 0 en iba p n out phr_opamp" "xra vdd 0 en s r p n out phr_rarray" "cadc out 0 2p" \
        "vs s 0 pwl(0 $sensing 60u $sensing 60.01u [expr {$sensing + 0.01}])" "vr r 0 $reference" \
        {*}[drive_lines 1] \
        ".control" "set num_threads=1" "set numdgt=10" "set wr_singlescale" "tran 0.01u 100u 0 0.02u" \
        "wrdata amplifier.txt v(out)" ".endc" ".end"
    simulate amplifier $lines
    set rows [measure::read_columns [file join amplifier amplifier.txt] 2]
    set wake_times {}
    set wake_values {}
    set step_times {}
    set step_values {}
    foreach row $rows {
        lassign $row time out
        if {$time <= 1.9e-6} {
            set asleep $out
        } elseif {$time <= 59.9e-6} {
            lappend wake_times $time
            lappend wake_values $out
            set before $out
        } else {
            lappend step_times $time
            lappend step_values $out
        }
    }
    if {![info exists asleep] || [llength $wake_times] < 10 || [llength $step_times] < 10} {
        error "model: the amplifier run holds too few samples"
    }
    set awake [lindex $wake_values end]
    set wake [measure::settle_time $wake_times $wake_values $awake $::band 2.002e-6]

    set moved {}
    foreach out $step_values {
        lappend moved [expr {$out - $before}]
    }
    set step [lindex $moved end]
    if {$step < 0.02 || $step > 0.06} {
        error "model: a 10 mV step moved the output by $step V"
    }
    set settle [measure::settle_time $step_times $moved $step $::band 60e-6]
    set tau [fit::time_constant $settle 0 $step $::band]
    dict create asleep $asleep awake $awake wake $wake settle $settle tau $tau closed_loop [expr {$step / 0.01}]
}

# Wake of the drawn follower pair with its bias and sensor, the array's schematic as its load:
# a calibration at ph 7, 0.2 ms of sleep, then an ordinary wake at ph 10 as in the wake
# bench. Returns the times from the wake's enable and SHS - OUTR.
proc pair_run {} {
    set lines [opening "follower pair wake, drawn pair"]
    lappend lines ".model sensor phr_isfet" ".options gmin=1e-18 abstol=1e-16 method=gear" \
        "xbias vdd 0 en iref vrst nbias ncas iba phr_bias" \
        "xpair vdd 0 en fg_rst vrst nbias ncas refe fgs shs shd outr phr_pair" \
        "xra vdd 0 en shs outr p n out phr_rarray" "vout out 0 {vdd/2}" {*}$::iba_load \
        "nsensor refe fgs shd ph psi sensor" "vsupply vdd 0 {vdd}" "ren en_drive en 1k" "rref iref 0 1g" \
        "ven en_drive 0 pwl(0 0 2u 0 2.002u {vdd} 100u {vdd} 100.002u 0 302u 0 302.002u {vdd})" \
        "iiref vdd iref pwl(0 0 2u 0 2.002u 1u 100u 1u 100.002u 0 302u 0 302.002u 1u)" \
        "vreset reset_drive 0 pwl(0 0 12u 0 12.002u {vdd} 32u {vdd} 32.002u 0)" "rreset reset_drive fg_rst 1k" \
        "velectrode electrode 0 0.9" "relectrode electrode refe 10k" "vph ph 0 pwl(0 7 200u 7 201u 10)" \
        ".ic v(fgs)={vdd/2} v(xpair.fgr)={vdd/2}" \
        ".control" "set num_threads=1" "set numdgt=10" "set wr_singlescale" \
        "save v(shs) v(outr)" "tran 0.1u 0.5m 0 0.1u" "wrdata pair.txt v(shs) v(outr)" ".endc" ".end"
    simulate pair $lines
    set times {}
    set differences {}
    foreach row [measure::read_columns [file join pair pair.txt] 3] {
        lassign $row time sensing reference
        if {$time >= 302.002e-6} {
            lappend times [expr {$time - 302.002e-6}]
            lappend differences [expr {$sensing - $reference}]
        }
    }
    if {[llength $times] < 10} {
        error "model: the pair run holds too few samples after its wake"
    }
    list $times $differences
}

# the gain bench's drive: calibration wake at ph 7, then ph 4 and 10
proc gain_drive {} {
    list "vrst_drive rst_drive 0 pwl(0 0 12u 0 12.002u {vdd} 32u {vdd} 32.002u 0)" \
        "velectrode electrode 0 0.9" "vph ph 0 pwl(0 7 60u 7 61u 4 110u 4 111u 10)"
}

proc transistor_run {} {
    set lines [opening "whole channel on transistors, drawn leaves"]
    lappend lines ".include $::root/spice/phr_channel.spice" ".include $::root/benches/fixture.spice" \
        ".model sensor phr_isfet" "vsupply vdd 0 {vdd}" ".options gmin=1e-18 abstol=1e-16 method=gear" \
        "ven en_drive 0 pwl(0 0 2u 0 2.002u {vdd})" "iiref vdd iref pwl(0 0 2u 0 2.002u 1u)" {*}[gain_drive] \
        ".ic v(fgs)={vdd/2} v(xdut.xpair.fgr)={vdd/2}" \
        ".control" "set num_threads=1" "set numdgt=10" "save v(vout) v(psi) v(fgs) v(shs) v(xdut.outr)" "tran 0.1u 150u" \
        "meas tran vout_cal find v(vout) at=55u" "meas tran vout_low find v(vout) at=100u" \
        "meas tran vout_high find v(vout) at=150u" "meas tran psi_low find v(psi) at=100u" \
        "meas tran psi_high find v(psi) at=150u" \
        "meas tran gate_low find v(fgs) at=100u" "meas tran gate_high find v(fgs) at=150u" \
        "meas tran sensing_low find v(shs) at=100u" "meas tran sensing_high find v(shs) at=150u" \
        "meas tran reference_low find v(xdut.outr) at=100u" \
        "meas tran reference_high find v(xdut.outr) at=150u" \
        {*}[print vout_cal vout_low vout_high psi_low psi_high gate_low gate_high sensing_low sensing_high \
            reference_low reference_high] \
        ".endc" ".end"
    set values [simulate transistors $lines]
    set difference_low [expr {[value $values sensing_low] - [value $values reference_low]}]
    set difference_high [expr {[value $values sensing_high] - [value $values reference_high]}]
    dict create gain [held::gain [value $values vout_low] [value $values vout_high] \
        [value $values psi_low] [value $values psi_high]] offset [expr {[value $values vout_cal] - $::vdd / 2}] \
        coupling [held::gain [value $values gate_low] [value $values gate_high] \
            [value $values psi_low] [value $values psi_high]] \
        follower [held::gain $difference_low $difference_high [value $values gate_low] [value $values gate_high]] \
        amplifier [held::gain [value $values vout_low] [value $values vout_high] $difference_low $difference_high]
}

# the model on the same drive, then an ordinary wake at ph 10 at 170 us, as in the pair run
proc model_run {parameters} {
    set settings {}
    dict for {name setting} $parameters {
        lappend settings "$name=[format %.9g $setting]"
    }
    set lines [list "phr_channel model: channel model on the gain bench's drive" ".include $::header"]
    lappend lines ".model sensor phr_isfet" ".model channel phr_channel_model [join $settings { }]" \
        "vsupply vdd 0 {vdd}" "nchannel vdd 0 en fg_rst psi vout hd hc channel" \
        "chd hd 0 $::c_hold" "chc hc 0 $::c_hold" "cadc vout 0 2p" \
        "nsensor refe plate shield ph psi sensor" "vplate plate 0 {vdd/2}" "vshield shield 0 {vdd/2}" \
        "relectrode electrode refe 10k" "ren en_drive en 1k" "rrst rst_drive fg_rst 1k" \
        "ven en_drive 0 pwl(0 0 2u 0 2.002u {vdd} 152u {vdd} 152.002u 0 170u 0 170.002u {vdd})" \
        {*}[lrange [gain_drive] 0 1] "vph ph 0 pwl(0 7 60u 7 61u 4 110u 4 111u 10)" \
        ".ic v(hd)=0 v(hc)=0" \
        ".control" "set num_threads=1" "set numdgt=10" "set wr_singlescale" "tran 0.1u 230u 0 0.02u" \
        "meas tran vout_low find v(vout) at=100u" "meas tran vout_high find v(vout) at=150u" \
        "meas tran psi_low find v(psi) at=100u" "meas tran psi_high find v(psi) at=150u" \
        {*}[print vout_low vout_high psi_low psi_high] "wrdata wake.txt v(vout)" ".endc" ".end"
    set values [simulate model $lines]
    set times {}
    set outs {}
    foreach row [measure::read_columns [file join model wake.txt] 2] {
        lassign $row time out
        if {$time >= 170e-6} {
            lappend times $time
            lappend outs $out
        }
    }
    dict create gain [held::gain [value $values vout_low] [value $values vout_high] \
        [value $values psi_low] [value $values psi_high]] \
        wake [measure::settle_time $times $outs [lindex $outs end] $::band 170.002e-6]
}

try {
    set root [pwd]
    set folder [setting SIGNOFF_DIR]
    set header [setting SIGNOFF_HEADER]
    set netlist [setting SIGNOFF_NETLIST]
    set vdd [fit::number SIGNOFF_VDD [setting SIGNOFF_VDD]]
    set cells [read_text $netlist]
    foreach cell {phr_pair phr_diffamp phr_bias phr_opamp phr_follower phr_sink phr_rarray} {
        if {![held::has_subckt $cells $cell]} {
            error "model: $netlist lacks $cell, so the bench's cell list must name it"
        }
    }
    set osdi [measure::osdi_lines $root {phr_isfet phr_channel_model}]
    cd $folder
    write_text .spiceinit [join [list "set num_threads=1" "set ng_nomodcheck" "set norefvalue" \
        "set numdgt=10" "set ngbehavior=hsa" {*}$osdi] \n]

    # block runs
    set stack [sensor_run]
    set gate [gate_run]
    set total [dict get $gate total]
    set crosstalk [dict get $gate crosstalk]
    set coupling [fit::coupling $stack $total]
    set follower [follower_run]
    set follower_gain [held::gain [dict get $follower out_high] [dict get $follower out_low] \
        [dict get $follower gate_high] [dict get $follower gate_low]]
    set bend [fit::curvature [list [dict get $follower gate_low] [dict get $follower gate_mid] [dict get $follower gate_high]] \
        [list [dict get $follower out_low] [dict get $follower out_mid] [dict get $follower out_high]]]
    set sensing [dict get $follower out_mid]
    set reference [dict get $follower reference_mid]
    set array [array_run $sensing $reference [dict get $follower sensing_resistance] \
        [dict get $follower reference_resistance]]
    dict with array {}
    set opamp [opamp_run [expr {$a * $sensing + $p0}] $sensing $reference]
    set amplifier [amplifier_run $sensing $reference]

    # model parameters
    set open_loop [dict get $opamp gain]
    lassign [fit::amplifier_gains $open_loop $a $d $e] sensing_gain reference_gain
    set level [fit::amplifier_output $open_loop $a $d $e $p0 $n0 [dict get $opamp offset] $sensing $reference]

    # The pair's difference through the fitted amplifier gives the output that its wake would
    # leave, and the slower of that and the amplifier's own wake sets the first lag.
    lassign [pair_run] times differences
    set outputs {}
    foreach difference $differences {
        lappend outputs [expr {$level + $sensing_gain * $difference}]
    }
    set final [lindex $outputs end]
    set pair_wake [measure::settle_time $times $outputs $final $band 0]
    set wake [expr {max($pair_wake, [dict get $amplifier wake])}]
    set asleep [dict get $amplifier asleep]
    set tau_start [fit::start_constant $wake [dict get $amplifier tau] [expr {$band * abs($final) / abs($final - $asleep)}]]
    set parameters [dict create \
        gain [expr {$coupling * (1 - $crosstalk) * $follower_gain * $sensing_gain}] \
        offset [expr {$level - $vdd / 2}] \
        cm_gain [expr {$follower_gain * ($sensing_gain - $reference_gain)}] \
        curvature [expr {$bend * $coupling}] \
        tau [dict get $amplifier tau] \
        tau_start $tau_start \
        sleep_level [dict get $amplifier asleep] \
        c_hold $c_hold t_reset $t_reset]

    # model against transistors
    set model [model_run $parameters]
    set transistors [transistor_run]

    measure::figure gain_error_pct [fit::gain_error [dict get $model gain] [dict get $transistors gain]]
    measure::figure gain_vv [dict get $model gain]
    measure::figure transistor_gain_vv [dict get $transistors gain]
    measure::figure fit_gain_vv [dict get $parameters gain]
    measure::figure offset_mv [expr {1000 * [dict get $parameters offset]}]
    measure::figure transistor_offset_mv [expr {1000 * [dict get $transistors offset]}]
    measure::figure cm_gain_vv [dict get $parameters cm_gain]
    measure::figure curvature_per_v [dict get $parameters curvature]
    measure::figure tau_us [expr {1e6 * [dict get $parameters tau]}]
    measure::figure tau_start_us [expr {1e6 * [dict get $parameters tau_start]}]
    measure::figure sleep_level_v [dict get $parameters sleep_level]
    measure::figure amplifier_wake_us [expr {1e6 * [dict get $amplifier wake]}]
    measure::figure pair_wake_us [expr {1e6 * $pair_wake}]
    measure::figure model_wake_us [expr {1e6 * [dict get $model wake]}]
    measure::figure stack_ff [expr {1e15 * $stack}]
    measure::figure gate_ff [expr {1e15 * $total}]
    measure::figure coupling_vv $coupling
    measure::figure crosstalk_vv $crosstalk
    measure::figure follower_gain_vv $follower_gain
    measure::figure amplifier_gain_vv $sensing_gain
    measure::figure closed_loop_step_vv [dict get $amplifier closed_loop]
    measure::figure opamp_gain_db [expr {20 * log10($open_loop)}]
    measure::figure opamp_offset_mv [expr {1000 * [dict get $opamp offset]}]
    measure::figure array_sensing_share $a
    measure::figure array_feedback_share $e
    measure::figure follower_resistance_ohm [dict get $follower sensing_resistance]

    # the transistor run's own stages, for comparison only
    measure::figure transistor_coupling_vv [dict get $transistors coupling]
    measure::figure transistor_follower_gain_vv [dict get $transistors follower]
    measure::figure transistor_amplifier_gain_vv [dict get $transistors amplifier]

    # parameters for the records, one line the model's .model card can take
    set card {}
    dict for {name setting} $parameters {
        lappend card "$name=[format %.9g $setting]"
    }
    write_text parameters.txt [join $card { }]
} on error {message} {
    puts stderr $message
    exit 1
}
