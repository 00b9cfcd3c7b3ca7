# datasheet curves from the output of one run of the linearity, wake and noise benches
source [file join [file dirname [info script]] measure.tcl]
source [file join [file dirname [info script]] plot.tcl]

lassign $argv runs corner folder
if {$folder eq ""} {
    error "usage: datasheet_plots.tcl RUNS CORNER DOC_FOLDER"
}
set run_name [expr {[info exists env(PLOT_RUN)] ? $env(PLOT_RUN) : $runs}]

# transfer curve
set rows [measure::read_columns [file join $runs linearity $corner linearity.txt] 2]
set middle [lindex $rows [expr {[llength $rows] / 2}] 0]
set points {}
foreach row $rows {
    lassign $row surface output
    lappend points [list [expr {1000.0 * ($surface - $middle)}] $output]
}
plot::png [plot::svg [list [dict create points $points colour "#1f4e9c" name "" dots 1]] \
    title "Transfer, extracted leaves, $corner" \
    xlabel "surface potential from mid-span (mV)" ylabel "VOUT (V)"] \
    [file join $folder transfer.png]

# wake transient, from WAKE
set wake [lindex [measure::read_columns [file join $runs wake $corner marks.txt] 1] 0 0]
set times {}
set readies {}
set points {}
foreach row [measure::read_columns [file join $runs wake $corner wake.txt] 4] {
    lassign $row time output ready
    lappend times $time
    lappend readies $ready
    if {$time >= $wake && $time <= $wake + 60e-6} {
        lappend points [list [expr {1e6 * ($time - $wake)}] $output]
    }
}
set ready [measure::first_rise $times $readies 0.5 $wake]
plot::png [plot::svg [list [dict create points $points colour "#1f4e9c" name ""]] \
    title "Ordinary wake, extracted leaves, $corner" \
    xlabel "time from WAKE (us)" ylabel "VOUT (V)" \
    markers [list [expr {1e6 * ($ready - $wake)}] READY]] \
    [file join $folder wake.png]

# noise at the surface
set points {}
foreach row [measure::read_columns [file join $runs noise $corner noise_spectrum.txt] 2] {
    lassign $row frequency density
    lappend points [list $frequency [expr {1e6 * $density}]]
}
plot::png [plot::svg [list [dict create points $points colour "#1f4e9c" name ""]] \
    title "Noise at the surface, .noise estimate, $corner" \
    xlabel "frequency (Hz)" ylabel "uV per root Hz" xlog 1 ylog 1] \
    [file join $folder noise.png]

puts "plots from $run_name written to $folder"
