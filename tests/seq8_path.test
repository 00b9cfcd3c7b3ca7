package require tcltest
namespace import ::tcltest::*

# the eight-channel include runs a short scan from a copy of the project under a folder
# whose name holds capitals, with $ROOT put in as signoff puts it in

set here [file dirname [file normalize [info script]]]
set project [file dirname $here]
source [file join $project scripts sequence.tcl]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] Seq8-Path-[pid]]
file delete -force $scratch

proc read_file {path} {
    set chan [open $path]
    set text [read $chan]
    close $chan
    return $text
}

proc write_file {path text} {
    set chan [open $path w]
    puts -nonewline $chan $text
    close $chan
}

# a project root with the eight-channel image, or without it
proc make_root {name with_image} {
    set root [file join $::scratch $name Project]
    file mkdir [file join $root benches] [file join $root build seq] [file join $root Run]
    foreach {from to} {benches/sequencer8.spice benches/sequencer8.spice tests/cases/seq8_path.sp benches/seq8_path.sp} {
        set text [string map [list {$ROOT} $root] [read_file [file join $::project $from]]]
        write_file [file join $root $to] $text
    }
    if {$with_image} {
        file copy [file join $::project build seq phr_seq8_cosim.vvp] [file join $root build seq]
    }
    return $root
}

proc run_deck {root} {
    set here [pwd]
    cd [file join $root Run]
    set status [catch {exec ngspice -b [file join $root benches seq8_path.sp] 2>@1} output]
    cd $here
    return [list $status $output]
}

proc figure {output name} {
    if {![regexp -line "^$name = (\\S+)" $output -> value] || ![string is double -strict $value]} {
        error "no figure $name"
    }
    return $value
}

if {![file exists [file join $project build seq phr_seq8_cosim.vvp]]} {
    puts "seq8_path: no build/seq/phr_seq8_cosim.vvp, run make cosim"
    exit 1
}

# the counts as the reset test prints them from the elaborated image
file mkdir $scratch
set reset_image [file join $scratch seq8_reset.vvp]
exec iverilog -g2012 -DPHR_SEQ_SCAN -o $reset_image {*}[lmap path {benches/seq8_reset.sv rtl/phr_seq.sv rtl/phr_seq8_cosim.sv} {
    file join $project $path
}]
set count [sequence::parameters [exec vvp -n $reset_image] {N_WAKE N_SETTLE N_MUX N_READ}]
dict with count {}

# the eighth READY and pair 7's enable in cycles from EN, by the rules of the scan
set start 0
set previous 0
for {set channel 0} {$channel < 8} {incr channel} {
    set enable [expr {$channel < 2 ? 0 : $previous}]
    set eighth [sequence::ready_due [list 0 $N_WAKE $enable $N_SETTLE $start $N_MUX]]
    set previous $start
    set start [expr {$eighth + $N_READ + 1}]
}

test image-present {the image is found under capitals, the scan ends on time, pair 7 wakes a step before it is read} -body {
    lassign [run_deck [make_root With_Image 1]] status output
    set en [figure $output en_delay_us]
    set scan [figure $output scan_us]
    set enp7 [figure $output enp7_us]
    list $status [expr {$en > 1.9 && $en < 3.1}] [expr {abs($scan - $en - $eighth) < 0.01}] \
        [expr {abs($enp7 - $enable) < 0.01}]
} -result {0 1 1 1}

test image-missing {a missing image stops the run at once with a non-zero status} -body {
    lassign [run_deck [make_root No_Image 0]] status output
    list $status [string match "*sequencer: no image*" $output]
} -result {1 1}

set failed $::tcltest::numTests(Failed)
cleanupTests
file delete -force $scratch
exit [expr {$failed > 0}]
