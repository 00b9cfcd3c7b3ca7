source [file join [file dirname [info script]] measure.tcl]
source [file join [file dirname [info script]] held.tcl]

# gate offsets from vrst: common-mode extremes of the planned gate excursion, then the
# output extremes at ph 4 and 10 (114 mV on the surface, 0.95 of it on the sensing gate)
set cases {
    cm_high 0.16 0.16
    cm_low -0.16 -0.16
    out_high 0.108 0
    out_low -0.108 0
}

# loop, drive side, load side
set loops {
    opamp drive vout
    sensing sensing_x sensing_gate
    reference reference_x reference_gate
}
set sweep "dec 20 1 1g"
set reported {vrst vrst fgs fgs fgr fgr shs shs outr outr p xamp.p n xamp.n vout vout}
set cell_names {phr_bias phr_diffamp phr_follower phr_resetgate phr_refcap phr_sink}

# op-amp input pair, judged at the common-mode extremes
set extremes {cm_high cm_low}

namespace import measure::setting measure::read_text measure::write_text

# Flat ngspice names of the op-amp's input devices, which the kit wraps in subcircuits:
# in the extracted diffamp those gated by P and N, on the schematic M1 and M2 of phr_opamp.
proc pair_paths {cells} {
    if {[held::has_subckt $cells phr_opamp]} {
        set devices [held::gate_devices $cells phr_opamp {INP INN}]
        set prefix xamp.xamp
    } else {
        set devices [held::gate_devices $cells phr_diffamp {P N}]
        set prefix xamp
    }
    set paths {}
    foreach device $devices {
        lassign $device name type drain gate source bulk model
        if {![regexp {^sky130_fd_pr__\w+$} $model]} {
            error "stability: $name of the op-amp names no kit device"
        }
        dict set paths $name "m.$prefix.[string tolower $name].m[string tolower $model]"
    }
    return $paths
}

proc deck_lines {header netlist probe offsets analyses} {
    set deck {}
    lappend deck "phr_channel stability: loops broken in place with their loads, gates held at set offsets from vrst"
    lappend deck ".include $header" ".include $netlist" ".include $probe"
    lappend deck {
.model sensor phr_isfet r_leak=1e30 i_leak=0

* The gates float, so gmin and abstol are lowered as in the hold benches. The operating
* point at ss, 0 C, 1.8 V needs more than the default 100 iterations, and with gmin this
* low it converges only at ngspice's default reltol, not at the configuration's 1e-4.
* Nothing is held in a transient here.
.options gmin=1e-18 abstol=1e-16 itl1=1000 reltol=1e-3

vsupply vdd 0 {vdd}
xbias vdd 0 en iref vrst nbias ncas iba phr_bias
xfs vdd 0 en fgs shs ibs shd sensing_x sensing_gate phr_follower_probe
xls ibs en ncas nbias 0 phr_sink
xrs vdd 0 fg_rst vrst fgs phr_resetgate
xfr vdd 0 en fgr outr ibr dr reference_x reference_gate phr_follower_probe
xlr ibr en ncas nbias 0 phr_sink
xrr vdd 0 fg_rst vrst fgr phr_resetgate
xcr refe fgr dr 0 phr_refcap
xamp vdd 0 en iba shs outr drive vout phr_diffamp

* bench loads
nsensor refe fgs shd ph psi sensor
ren en_drive en 1k
rrst rst_drive fg_rst 1k
relectrode electrode refe 10k
rref iref 0 1g
cadc vout 0 2p
ven en_drive 0 {vdd}
vrst rst_drive 0 0
iiref vdd iref 1u
velectrode electrode 0 0.9
vph ph 0 7

* Noiseless 1e12 ohm paths hold each gate at vrst plus an offset, for .op and .ac only.
* The off reset gate leaks about as much as 2e14 ohm at tt, so a 1e18 ohm path would leave
* the gates wherever that leakage puts them. The path's pole with the gate, 0.2 Hz,
* lies below the sweep.
esensing sensing_hold sensing_shift vrst 0 1
vsensing sensing_shift 0 dc 0
rsensing fgs sensing_hold 1e12 noisy=0
ereference reference_hold reference_shift vrst 0 1
vreference reference_shift 0 dc 0
rreference fgr reference_hold 1e12 noisy=0
}

    lappend deck "* loop breaks"
    foreach {name drive load} $::loops {
        lappend deck {*}[loopgain::break_lines $name $drive $load]
    }

    lappend deck "" ".control" "set num_threads=1" "set wr_singlescale"
    foreach {case sensing reference} $offsets {
        lappend deck "" "* $case" "alter vsensing dc = [format %.6f $sensing]" "alter vreference dc = [format %.6f $reference]" "op"
        set report "point $case"
        foreach {name node} $::reported {
            lappend deck "let point_$name = v($node)"
            append report " $name \$&point_$name"
        }
        lappend deck "echo \"$report\""
        set report "pair $case"
        dict for {device path} $::pair_paths {
            lappend deck "let pair_${device}_vds = @${path}\[vds\]" "let pair_${device}_vdsat = @${path}\[vdsat\]"
            append report " $device \$&pair_${device}_vds \$&pair_${device}_vdsat"
        }
        lappend deck "echo \"$report\""
        if {$analyses} {
            foreach {name drive load} $::loops {
                lappend deck {*}[loopgain::sweep_lines $name $drive $load $::sweep ${case}_$name]
            }
        }
    }
    lappend deck ".endc" ".end"
    return [join $deck \n]
}

# ngspice's notes go to their own file, because they can land inside a printed line
proc simulate {deck} {
    write_text stability.sp $deck
    if {[catch {exec ngspice -b stability.sp > stability.log 2> stability.notes} message]} {
        error "stability: ngspice failed ($message), see [file join [pwd] stability.log]"
    }
    set log [read_text stability.log]
    foreach line [split "$log\n[read_text stability.notes]" \n] {
        if {[regexp -nocase {^\s*error|\merror:|aborted|singular matrix|no such vector|not found|timestep too small} $line]} {
            error "stability: ngspice reported '[string trim $line]', see [file join [pwd] stability.log]"
        }
    }
    return $log
}

# gate errors from their set points, in volts
proc gate_errors {log targets} {
    set errors {}
    foreach {case sensing reference} $targets {
        if {![regexp -line "^point $case (.*)$" $log -> fields] || [llength $fields] != [llength $::reported]} {
            error "stability: no operating point for case $case"
        }
        set point [dict create {*}$fields]
        dict for {node value} $point {
            if {![string is double -strict $value]} {
                error "stability: case $case gives $node '$value'"
            }
        }
        set vrst [dict get $point vrst]
        lappend errors $case \
            [expr {[dict get $point fgs] - $vrst - $sensing}] \
            [expr {[dict get $point fgr] - $vrst - $reference}]
        dict set ::points $case $fields
    }
    return $errors
}

try {
    set root [pwd]
    set folder [setting SIGNOFF_DIR]
    set header [setting SIGNOFF_HEADER]
    set netlist [setting SIGNOFF_NETLIST]
    set osdi [file join $root build osdi phr_isfet.osdi]
    if {![file readable $osdi]} {
        error "stability: no compiled sensor model $osdi"
    }

    set cells [read_text $netlist]
    set missing {}
    foreach cell $cell_names {
        if {![regexp -nocase -line "^\\s*\\.subckt\\s+$cell\\s" $cells]} {
            lappend missing $cell
        }
    }
    if {[llength $missing] > 0} {
        error "stability: $netlist lacks [join $missing {, }], so the bench's cell list must name them"
    }

    set pair_paths [pair_paths $cells]
    puts "stability: the op-amp loop is broken between AOUT and FB of phr_diffamp as the netlist has it;\
        the follower loops are broken inside the follower's schematic"

    # the shunt transistor's gate is cut from node x inside a copy of the follower
    set probe [file join $folder probe.spice]
    write_text $probe [loopgain::probe_subcircuit $cells phr_follower phr_follower_probe XM3 X SHUNT_GATE]

    # ngspice starts in the run folder, which has no .spiceinit of its own
    cd $folder
    write_text .spiceinit [join [list \
        "set num_threads=1" "set ng_nomodcheck" "set norefvalue" "set numdgt=10" "set ngbehavior=hsa" \
        "osdi '$osdi'"] \n]

    # trim the offsets so that the gates land on their set points despite the switch leakage
    set points [dict create]
    set offsets $cases
    for {set pass 1} {$pass <= 10} {incr pass} {
        set log [simulate [deck_lines $header $netlist $probe $offsets 0]]
        set trimmed {}
        set settled 1
        foreach {case sensing reference} $offsets {name sensing_error reference_error} [gate_errors $log $cases] {
            if {abs($sensing_error) > 2e-4 || abs($reference_error) > 2e-4} {
                set settled 0
            }
            lappend trimmed $case [expr {$sensing - $sensing_error}] [expr {$reference - $reference_error}]
        }
        if {$settled} break
        set offsets $trimmed
    }

    set log [simulate [deck_lines $header $netlist $probe $offsets 1]]
    foreach {case sensing_error reference_error} [gate_errors $log $cases] {
        if {abs($sensing_error) > 1e-3 || abs($reference_error) > 1e-3} {
            error "stability: case $case holds the gates [format {%.4f and %.4f} $sensing_error $reference_error] V from their set points"
        }
    }
    set channel [open points.txt w]
    dict for {case fields} $points {
        puts $channel "$case $fields"
    }
    close $channel

    # loop gain, margin and crossing of every loop in every case, each written to margins.txt
    set worst [dict create]
    set failures {}
    set summary [open margins.txt w]
    foreach {case sensing reference} $cases {
        foreach {name drive load} $loops {
            if {[catch {
                set voltage [measure::read_columns ${case}_${name}_voltage.txt 5]
                set current [measure::read_columns ${case}_${name}_current.txt 3]
                lassign [loopgain::loop_table $voltage $current] frequencies reals imaginaries
                set low [loopgain::low_frequency_db $reals $imaginaries]
                lassign [measure::unity_crossing $frequencies $reals $imaginaries] unity phase
                set margin [expr {180 + $phase}]
            } message]} {
                lappend failures "$name loop, case $case: $message"
                puts $summary "$name $case failed: $message"
                continue
            }
            puts $summary [format "%s %s margin %.2f deg, crossing %.4g Hz, low-frequency gain %.2f dB" $name $case $margin $unity $low]
            set group [expr {$name eq "opamp" ? "opamp" : "follower"}]
            dict lappend worst $group [list $margin $unity $low $name $case]
        }
    }
    close $summary
    if {[llength $failures] > 0} {
        error "stability: [join $failures {; }]"
    }

    foreach group {opamp follower} {
        set entries [dict get $worst $group]
        lassign [loopgain::worst $entries] margin unity
        measure::figure ${group}_pm_deg $margin
        measure::figure ${group}_ugf_hz $unity
        set gains {}
        foreach entry $entries {
            lappend gains [lrange $entry 2 end]
        }
        measure::figure ${group}_loop_db [lindex [loopgain::worst $gains] 0]
    }
    # input pair of the op-amp at the common-mode extremes
    set margins {}
    foreach case $extremes {
        if {![regexp -line "^pair $case (.*)$" $log -> fields] || [llength $fields] != 3 * [dict size $pair_paths]} {
            error "stability: no pair operating point for case $case"
        }
        # an extracted finger may have its drain and source exchanged, which turns V_DS round
        set devices {}
        foreach {device vds vdsat} $fields {
            if {[string is double -strict $vds] && [string is double -strict $vdsat] && $vds * $vdsat < 0} {
                set vds [expr {-$vds}]
            }
            lappend devices [list $device $vds $vdsat]
        }
        lassign [measure::saturation_margin $devices] margin device
        lappend margins [list $margin $case]
        measure::figure opamp_pair_${case}_margin_v $margin
    }
    measure::figure opamp_pair_margin_v [lindex [loopgain::worst $margins] 0]

    foreach group {opamp follower} {
        foreach entry [dict get $worst $group] {
            lassign $entry margin unity low name case
            measure::figure ${name}_${case}_pm_deg $margin
        }
    }
} on error {message} {
    puts stderr $message
    exit 1
}
