package require tcltest
namespace import ::tcltest::*

# the co-simulated deck runs from a copy of the project under a folder whose name
# holds capitals, with $ROOT put in as signoff puts it in

set here [file dirname [file normalize [info script]]]
set project [file dirname $here]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] Cosim-Path-[pid]]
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

# a project root with the sequencer's image, or without it
proc make_root {name with_image} {
    set root [file join $::scratch $name Project]
    file mkdir [file join $root benches] [file join $root build seq] [file join $root Run]
    foreach deck {sequencer.spice cosim_path.sp} {
        set text [string map [list {$ROOT} $root] [read_file [file join $::project benches $deck]]]
        write_file [file join $root benches $deck] $text
    }
    if {$with_image} {
        file copy [file join $::project build seq phr_seq_cosim.vvp] [file join $root build seq]
    }
    return $root
}

proc run_deck {root} {
    set here [pwd]
    cd [file join $root Run]
    set status [catch {exec ngspice -b [file join $root benches cosim_path.sp] 2>@1} output]
    cd $here
    return [list $status $output]
}

proc figure {output name} {
    if {![regexp -line "^$name = (\\S+)" $output -> value] || ![string is double -strict $value]} {
        error "no figure $name"
    }
    return $value
}

if {![file exists [file join $project build seq phr_seq_cosim.vvp]]} {
    puts "cosim_path: no build/seq/phr_seq_cosim.vvp, run make cosim"
    exit 1
}

set settle_cycles [regexp -inline {N_SETTLE = (\d+)} [read_file [file join $project rtl phr_seq.sv]]]
set settle_cycles [lindex $settle_cycles 1]

test image-present {the image is found under capitals, EN follows WAKE through the synchroniser} -body {
    lassign [run_deck [make_root With_Image 1]] status output
    set en [figure $output en_delay_us]
    set ready [figure $output ready_delay_us]
    list $status [expr {$en > 1.9 && $en < 3.1}] [expr {abs($ready - $en - $settle_cycles) < 0.01}]
} -result {0 1 1}

test image-missing {a missing image stops the run at once with a non-zero status} -body {
    lassign [run_deck [make_root No_Image 0]] status output
    list $status [string match "*sequencer: no image*" $output]
} -result {1 1}

set failed $::tcltest::numTests(Failed)
cleanupTests
file delete -force $scratch
exit [expr {$failed > 0}]
