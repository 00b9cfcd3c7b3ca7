package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
cd $root
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] crossing-test-[pid]]
file mkdir $scratch
configure -tmpdir $scratch
source [file join $here .. scripts runs.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc near_list {values expected tolerance} {
    foreach value $values target $expected {
        if {![near $value $target $tolerance]} {
            return 0
        }
    }
    return 1
}

# a follower that follows with unity gain between 0.8 and 1.5 V and clips outside
proc clipped_sweep {from to step {gain 1.0}} {
    set gates {}
    set outs {}
    set count [expr {int(round(abs($to - $from) / $step))}]
    for {set k 0} {$k <= $count} {incr k} {
        set gate [expr {$from + ($to > $from ? 1 : -1) * $k * $step}]
        lappend gates $gate
        lappend outs [expr {min(1.5, max(0.8, 0.7 + $gain * $gate))}]
    }
    list $gates $outs
}

# printed values

test printed-values {value lines are read, other lines are not} -body {
    set values [held::printed "r0_1 = 1.0\nvalue_r0_1 = 1.2345678901e-01\nvalue_floor = -2\nnoise"]
    list [dict get $values r0_1] [dict get $values floor] [dict size $values]
} -result {1.2345678901e-01 -2 2}

test printed-nan {a value that is not a number fails} -body {
    held::printed "value_gain = nan"
} -returnCodes error -match glob -result {*not a number*}

test printed-twice {a value printed twice fails} -body {
    held::printed "value_a = 1\nvalue_a = 2"
} -returnCodes error -match glob -result {*twice*}

test value-missing {a value that was never printed fails} -body {
    held::value [dict create a 1] b
} -returnCodes error -match glob -result {*no value b*}

# gain

test gain-known {0.76 V of output over 0.2 V of surface is 3.8 V/V} -body {
    near [held::gain 1.28 0.52 0.1 -0.1] 3.8 1e-12
} -result 1

test gain-order {both reads swapped give the same gain, one swapped gives its sign} -body {
    list [near [held::gain 0.52 1.28 -0.1 0.1] 3.8 1e-12] [near [held::gain 0.52 1.28 0.1 -0.1] -3.8 1e-12]
} -result {1 1}

test gain-still {reads at one surface potential fail} -body {
    held::gain 1.0 0.9 0.1 0.1
} -returnCodes error -match glob -result {*did not move*}

# choosing the worst

test window-worst-order {the gain nearer an edge of 3.496 to 4.104 wins in both orders} -body {
    list [held::worst_in_window {3.9 3.6} 3.496 4.104] [held::worst_in_window {3.6 3.9} 3.496 4.104] \
        [held::worst_in_window {4.07 3.55} 3.496 4.104] [held::worst_in_window {3.55 4.07} 3.496 4.104]
} -result {3.6 3.6 4.07 4.07}

test window-worst-outside {a gain outside the window beats one inside, on either side} -body {
    list [held::worst_in_window {3.8 0.09} 3.496 4.104] [held::worst_in_window {4.3 3.5} 3.496 4.104]
} -result {0.09 4.3}

test window-worst-garbled {a value that is not a number fails} -body {
    held::worst_in_window {3.8 x} 3.496 4.104
} -returnCodes error -match glob -result {*not a number*}

test window-worst-empty {no values fail} -body {
    held::worst_in_window {} 3.496 4.104
} -returnCodes error -match glob -result {*nothing*}

test least-order {the least of unequal values in both orders} -body {
    list [held::least {0.2 -0.05}] [held::least {-0.05 0.2}]
} -result {-0.05 -0.05}

test least-empty {no values fail} -body {
    held::least {}
} -returnCodes error -match glob -result {*nothing*}

test largest-order {the largest size keeps its sign, in both orders} -body {
    list [held::largest_magnitude {0.2 -0.5}] [held::largest_magnitude {-0.5 0.2}] [held::largest_magnitude {0.7 -0.5}]
} -result {-0.5 -0.5 0.7}

test largest-garbled {a value that is not a number fails} -body {
    held::largest_magnitude {0.1 {}}
} -returnCodes error -match glob -result {*not a number*}

# follower window

test window-clipped {a follower clipped at 0.8 and 1.5 V, swept down} -body {
    lassign [clipped_sweep 1.2 -0.5 0.001] gates outs
    near_list [held::follower_window $gates $outs] {0.8 1.5} 0.006
} -result 1

test window-rising {the same follower swept up gives the same window} -body {
    lassign [clipped_sweep -0.5 1.2 0.001] gates outs
    near_list [held::follower_window $gates $outs] {0.8 1.5} 0.006
} -result 1

test window-soft-knee {a slope of 0.95 above 1.2 V ends the window there} -body {
    set gates {}
    set outs {}
    for {set k 0} {$k <= 1700} {incr k} {
        set gate [expr {1.2 - 0.001 * $k}]
        lappend gates $gate
        set out [expr {0.7 + $gate}]
        if {$out > 1.2} {
            set out [expr {1.2 + 0.95 * ($out - 1.2)}]
        }
        lappend outs [expr {max(0.8, $out)}]
    }
    near_list [held::follower_window $gates $outs] {0.8 1.2} 0.006
} -result 1

test window-half-gain {a follower of gain 0.5 never follows} -body {
    lassign [clipped_sweep 2.0 -0.5 0.001 0.5] gates outs
    held::follower_window $gates $outs
} -returnCodes error -match glob -result {*never follows*}

test window-open-end {a sweep that ends inside the window fails} -body {
    lassign [clipped_sweep 1.2 0.4 0.001] gates outs
    held::follower_window $gates $outs
} -returnCodes error -match glob -result {*end of the sweep*}

test window-still {a gate that never moves fails} -body {
    held::follower_window {0.5 0.5 0.5} {1.2 1.2 1.2}
} -returnCodes error -match glob -result {*never moved*}

test window-short {mismatched lists fail} -body {
    held::follower_window {0.5 0.6 0.7} {1.2 1.3}
} -returnCodes error -match glob -result {*matching*}

test margins-known {reads of 1.0 to 1.4 V in a window of 0.8 to 1.5 V, in any order} -body {
    list [near_list [held::window_margins {0.8 1.5} {1.0 1.4 1.2}] {0.2 0.1} 1e-12] \
        [near_list [held::window_margins {0.8 1.5} {1.4 1.2 1.0}] {0.2 0.1} 1e-12]
} -result {1 1}

test margins-outside {a read above the window gives a negative top margin} -body {
    near_list [held::window_margins {0.8 1.5} {1.0 1.6}] {0.2 -0.1} 1e-12
} -result 1

test margins-upside-down {a window whose ends are swapped fails} -body {
    held::window_margins {1.5 0.8} {1.0}
} -returnCodes error -match glob -result {*not a span*}

# saturation margin

test saturation-nfet {nfet with V_DS 0.7 V and 0.4 V overdrive has 0.3 V to spare} -body {
    near [held::saturation_margin nfet 1.0 0.3 1.2 0.5] 0.3 1e-12
} -result 1

test saturation-weak {below threshold the 0.1 V floor stands for V_DSAT} -body {
    near [held::saturation_margin nfet 1.0 0.3 0.7 0.5] 0.6 1e-12
} -result 1

test saturation-pfet {pfet with V_SD 0.7 V and 0.2 V overdrive has 0.5 V to spare, either sign of V_T} -body {
    list [near [held::saturation_margin pfet 0.8 1.5 0.8 -0.5] 0.5 1e-12] \
        [near [held::saturation_margin pfet 0.8 1.5 0.8 0.5] 0.5 1e-12]
} -result {1 1}

test saturation-swapped {drain and source swapped give a negative margin} -body {
    expr {[held::saturation_margin nfet 0.3 1.0 1.2 0.5] < 0}
} -result 1

test saturation-type {an unknown device type fails} -body {
    held::saturation_margin bjt 1.0 0.3 1.2 0.5
} -returnCodes error -match glob -result {*neither*}

test saturation-garbled {a node voltage that is not a number fails} -body {
    held::saturation_margin nfet 1.0 {} 1.2 0.5
} -returnCodes error -match glob -result {*not a number*}

# loss referred to sleep, interval

test sleep-shift {35 mV awake with 0.4 of the gate bootstrapped is 21 mV in sleep} -body {
    list [near [held::sleep_shift 0.035 0.4] 0.021 1e-12] [near [held::sleep_shift -0.035 0.4] -0.021 1e-12]
} -result {1 1}

test sleep-shift-ratio {a ratio outside 0 to 1 fails} -body {
    held::sleep_shift 0.035 1.2
} -returnCodes error -match glob -result {*outside*}

test interval-known {35 mV at 0.7 mV/s of either sign is 50 s} -body {
    list [near [held::interval 35 -0.7] 50 1e-9] [near [held::interval 35 0.7] 50 1e-9]
} -result {1 1}

test interval-none {no loss gives no interval} -body {
    held::interval 35 0
} -returnCodes error -match glob -result {*no interval*}

# netlists

set opamp {.subckt phr_opamp VDD VSS EN IB INP INN OUT
XMT TAIL IB VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=8 nf=4
XM1 STAGE1 INP TAIL VSS sky130_fd_pr__nfet_01v8 L=4 W=10
+ nf=2
XM2 MIRROR INN TAIL VSS sky130_fd_pr__nfet_01v8 L=4 W=10 nf=2
XM3 MIRROR MIRROR VDD VDD sky130_fd_pr__pfet_01v8_lvt L=4 W=48 nf=12
.ends
}
set diffamp {.subckt phr_diffamp VDD VSS EN IBA S R AOUT FB
xra VDD VSS EN S R P N FB phr_rarray
xamp VDD VSS EN IBA P N AOUT phr_opamp
.ends
}
set extracted {.subckt phr_diffamp VDD VSS EN IBA S R AOUT FB
X0 xamp_STAGE1 P xamp_TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=4
X1 xamp_TAIL N xamp_MIRROR VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=4
X2 xamp_TAIL xamp_IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4
.ends
}
set channel {.subckt phr_channel VDD VSS IREF EN FG_RST FGS SHS SHD REFE VOUT
xamp VDD VSS EN IBA SHS OUTR VOUT VOUT phr_diffamp
.ends phr_channel
}
set fixture {* sensor and loads around phr_channel
xdut vdd 0 iref en fg_rst fgs shs shd refe vout phr_channel}

test gate-devices {the pair is found by its gates, continuation lines joined} -body {
    set devices [held::gate_devices $opamp phr_opamp {INP INN}]
    list [llength $devices] [lrange [lindex $devices 0] 0 6] [lindex $devices 0 7]
} -result {2 {XM1 nfet STAGE1 INP TAIL VSS sky130_fd_pr__nfet_01v8} {L=4 W=10 nf=2}}

test gate-devices-none {a cell with no device on the nets fails} -body {
    held::gate_devices $opamp phr_opamp {FGS}
} -returnCodes error -match glob -result {*no device*}

test subckt-missing {a missing cell fails} -body {
    held::subckt_lines $opamp phr_pair
} -returnCodes error -match glob -result {*no subcircuit*}

test subckt-open {a cell without .ends fails} -body {
    held::subckt_lines ".subckt phr_pair A B\nr1 A B 1k\n" phr_pair
} -returnCodes error -match glob -result {*no .ends*}

test has-subckt {a cell is found by name only} -body {
    list [held::has_subckt $opamp phr_opamp] [held::has_subckt $opamp phr_op]
} -result {1 0}

set pair_netlist {.subckt phr_pair VDD FGS
X1 FGS xrs_rstb VRST VDD sky130_fd_pr__pfet_01v8 ad=0.1386 pd=1.5 as=0.1218 ps=1.42 w=0.42 l=8
X2 VRST xrr_rstb fgr VDD sky130_fd_pr__pfet_01v8 ad=0.1218 pd=1.42
+ as=0.1386 ps=1.5 w=0.42 l=8
X3 FGS rst VRST VSS sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.42 l=2
.ends
.subckt phr_resetgate VDD VSS RST VRST FG
XM2 FG RSTB VRST VDD sky130_fd_pr__pfet_01v8 L=8 W=0.42 ad='1.058 * W * 0.29' pd='1.058 * 2 * (W + 0.29)' as=0.1 ps=1
.ends
}

test scale-junctions-extracted {a drain or a source on a held gate is scaled, the other end and the nfet are not} -body {
    lassign [held::scale_junctions $pair_netlist phr_pair {FGS FGR} 0.8] text count
    set lines [split $text \n]
    list $count [lrange [lindex $lines 1] 6 9] [lrange [lindex $lines 2] 6 9] [lrange [lindex $lines 3] 6 9]
} -result {4 {ad='0.8*(0.1386)' pd='0.8*(1.5)' as=0.1218 ps=1.42} {ad=0.1218 pd=1.42 as='0.8*(0.1386)' ps='0.8*(1.5)'} {ad=0.1 pd=1 as=0.1 ps=1}}

test scale-junctions-schematic {a quoted expression is scaled whole} -body {
    lassign [held::scale_junctions $pair_netlist phr_resetgate {FG} 1.2] text count
    list $count [regexp {ad='1.2\*\(1.058 \* W \* 0.29\)' pd='1.2\*\(1.058 \* 2 \* \(W \+ 0.29\)\)' as=0.1 ps=1} $text]
} -result {2 1}

test scale-junctions-none {a cell with no pfet on the nets fails} -body {
    held::scale_junctions $pair_netlist phr_pair {SHS} 0.8
} -returnCodes error -match glob -result {*no pfet*}

test scale-junctions-ratio {a ratio that is not a positive number fails} -body {
    held::scale_junctions $pair_netlist phr_pair {FGS} 0.8x
} -returnCodes error -match glob -result {*not a positive number*}

test device-ratio {W over L, with and without scales} -body {
    list [held::device_ratio {L=4 W=10 nf=2}] [held::device_ratio {w=2u l=0.5u}]
} -result {2.5 4.0}

test device-ratio-missing {parameters without L fail} -body {
    held::device_ratio {W=10 nf=2}
} -returnCodes error -match glob -result {*no W and L*}

test number-scales {spice scales} -body {
    list [near [held::number 95u] 95e-6 1e-18] [near [held::number 2.002u] 2.002e-6 1e-18] \
        [near [held::number 1meg] 1e6 1e-9] [near [held::number 7] 7 0] [near [held::number 3f] 3e-15 1e-27]
} -result {1 1 1 1 1}

test number-garbled {text that is not a number fails} -body {
    held::number 9x5
} -returnCodes error -match glob -result {*not a number*}

test pair-nodes {on the schematic, pair terminals map through the diffamp to the op-amp's own nets} -body {
    set devices [pair_devices "$opamp$diffamp" $channel $fixture]
    list [lrange [lindex $devices 0] 0 5] [lrange [lindex $devices 1] 0 5]
} -result {{XM1 nfet xdut.xamp.xamp.stage1 xdut.xamp.p xdut.xamp.xamp.tail 0} {XM2 nfet xdut.xamp.xamp.mirror xdut.xamp.n xdut.xamp.xamp.tail 0}}

test pair-nodes-extracted {in the flat extracted diffamp the pair is the devices gated by P and N, each with the shared tail as its source} -body {
    set devices [pair_devices $extracted $channel $fixture]
    list [llength $devices] [lrange [lindex $devices 0] 0 5] [lrange [lindex $devices 1] 0 5]
} -result {2 {X0 nfet xdut.xamp.xamp_stage1 xdut.xamp.p xdut.xamp.xamp_tail 0} {X1 nfet xdut.xamp.xamp_mirror xdut.xamp.n xdut.xamp.xamp_tail 0}}

test pair-no-diffamp {a channel without the diffamp fails} -body {
    pair_devices $extracted ".subckt phr_channel VDD VSS\n.ends\n" $fixture
} -returnCodes error -match glob -result {*no instance of phr_diffamp*}

test pair-no-tail {input devices with no terminal in common fail} -body {
    set split [string map {"N xamp_MIRROR" "N xamp_OTHER"} [string map {"xamp_TAIL N" "xamp_MIRROR N"} $extracted]]
    pair_devices $split $channel $fixture
} -returnCodes error -match glob -result {*share no tail*}

test pair-no-fixture {a fixture without the channel fails} -body {
    pair_devices $extracted $channel "rload vout 0 1k"
} -returnCodes error -match glob -result {*no instance of phr_channel*}

test replica-current {an nfet replica of W/L 2.5 is fed 250 nA from VDD, a pfet's is drawn to ground} -body {
    set lines [replica_lines [list {XM1 nfet d g s 0 sky130_fd_pr__nfet_01v8 {L=4 W=10}} {XM5 pfet d g s vdd sky130_fd_pr__pfet_01v8 {L=1 W=4}}]]
    list [lsearch -inline $lines ireplica_0*] [lsearch -inline $lines ireplica_1*]
} -result {{ireplica_0 vdd replica_g0 2.5e-07} {ireplica_1 replica_g1 0 4e-07}}

test at-offset {times add with their scales, 2 ns edges kept after 1 s} -body {
    list [at 1m 2.002u] [at 0 95u] [at 1.001 2.002u]
} -result {0.001002002 9.5e-05 1.001002002}

test read-nodes-missing {a node whose read was not printed fails} -body {
    read_nodes [dict create r0_0 1.0] r0 {fgs shs}
} -returnCodes error -match glob -result {*no value r0_1*}

# simulation

test simulate-values {a run's printed values come back} -body {
    set folder [makeDirectory simulate_good]
    cd $folder
    write_text .spiceinit "set num_threads=1"
    set values [simulate good "divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 3k\n.control\nop\nlet value_b = v(b)\nprint value_b\n.endc\n.end"]
    cd $root
    near [dict get $values b] 0.75 1e-9
} -result 1

test simulate-broken {a deck that ngspice cannot read fails} -body {
    set folder [makeDirectory simulate_broken]
    cd $folder
    write_text .spiceinit "set num_threads=1"
    set code [catch {simulate broken "broken\nv1 a 0 1\nq1 a b\n.control\nop\n.endc\n.end"} message]
    cd $root
    list $code [string match {*ngspice*} $message]
} -result {1 1}

test simulate-failed-measure {a failed measurement fails the run} -body {
    set folder [makeDirectory simulate_meas]
    cd $folder
    write_text .spiceinit "set num_threads=1"
    set code [catch {simulate meas "late\nv1 a 0 pwl(0 0 1u 1)\nr1 a 0 1k\n.control\ntran 0.1u 1u\nmeas tran late find v(a) at=5u\n.endc\n.end"} message]
    cd $root
    list $code [string match {*late*} $message]
} -result {1 1}

# bench scripts

test crossing-no-folder {the crossing bench without its run folder exits non-zero} -body {
    set saved [array get ::env SIGNOFF_*]
    foreach name [array names ::env SIGNOFF_*] {unset ::env($name)}
    set code [catch {exec tclsh [file join $root scripts crossing.tcl]} message]
    array set ::env $saved
    list $code [string match {*SIGNOFF_DIR is not set*} $message]
} -result {1 1}

test hold-garbled-electrode {the hold bench with a garbled electrode level exits non-zero} -body {
    set saved [array get ::env SIGNOFF_*]
    set ::env(SIGNOFF_REFE) 0.6V
    set code [catch {exec tclsh [file join $root scripts hold.tcl]} message]
    unset ::env(SIGNOFF_REFE)
    array set ::env $saved
    list $code [string match {*SIGNOFF_REFE*} $message]
} -result {1 1}

test crossing-unknown-part {the crossing bench asked for a part it does not have exits non-zero} -body {
    set code [catch {exec tclsh [file join $root scripts crossing.tcl] 70 nopart} message]
    list $code [string match {*part 'nopart'*} $message]
} -result {1 1}

test hold-unknown-part {the hold bench asked for a part it does not have exits non-zero} -body {
    set saved [array get ::env SIGNOFF_*]
    set ::env(SIGNOFF_REFE) 0.6
    set code [catch {exec tclsh [file join $root scripts hold.tcl] 1 nopart} message]
    unset ::env(SIGNOFF_REFE)
    array set ::env $saved
    list $code [string match {*part 'nopart'*} $message]
} -result {1 1}

test crossing-missing-cell {a netlist without the pair makes the crossing bench exit non-zero} -body {
    set folder [makeDirectory crossing_cells]
    set cells [makeFile ".subckt phr_bias VDD\n.ends\n" cells.spice $folder]
    set saved [array get ::env SIGNOFF_*]
    array set ::env [list SIGNOFF_DIR $folder SIGNOFF_HEADER $cells SIGNOFF_NETLIST $cells \
        SIGNOFF_PROCESS tt SIGNOFF_TEMP 37 SIGNOFF_VDD 1.8]
    set code [catch {exec tclsh [file join $root scripts crossing.tcl] 2>@1} message]
    foreach name [array names ::env SIGNOFF_*] {unset ::env($name)}
    array set ::env $saved
    list $code [string match {*lacks phr_pair*} $message]
} -result {1 1}

set failed $::tcltest::numTests(Failed)
cleanupTests
file delete -force $scratch
exit [expr {$failed > 0}]
