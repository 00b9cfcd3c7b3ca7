source [file join [file dirname [info script]] measure.tcl]
source [file join [file dirname [info script]] loopgain.tcl]

try {
    set folder [measure::run_folder $argv]

    # each end of the input window
    set ends {}
    foreach side {low high} {
        set voltage [measure::read_columns [file join $folder ${side}_voltage.txt] 5]
        set current [measure::read_columns [file join $folder ${side}_current.txt] 3]
        lassign [loopgain::loop_table $voltage $current] frequencies reals imaginaries
        set gain [loopgain::low_frequency_db $reals $imaginaries]
        lassign [measure::unity_crossing $frequencies $reals $imaginaries] unity phase
        set margin [measure::folded_margin $phase]
        measure::figure phase_margin_${side}_deg $margin
        measure::figure unity_gain_${side}_hz $unity
        measure::figure loop_gain_${side}_db $gain
        lappend ends [list $margin $unity]
    }

    lassign [loopgain::worst $ends] margin unity
    measure::figure phase_margin_deg $margin
    measure::figure unity_gain_hz $unity
} on error {message} {
    puts stderr "diffamp_loop: $message"
    exit 1
}
