# ------------------------------------------------------------------------------
# noise.tcl    Band-centre noise figure from input-referred noise
# ------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] rf.tcl]

# The reference is 4 k 290 K Rs at every corner, so SIGNOFF_TEMP is
# deliberately not read here.
rf::main noise.tcl {
    set options [rf::options $argv {rs 100}]
    set centre [rf::band_centre [rf::env SIGNOFF_CODE]]
    set table [rf::read_data [rf::run_file noise.dat]]
    set frequencies [rf::scale $table frequency]
    set inoise [rf::column $table inoise_spectrum]
    rf::column $table onoise_spectrum

    # Interpolate the noise power, not its root
    set power {}
    foreach value $inoise {
        if {$value < 0.0} {
            error "inoise_spectrum is negative ($value)"
        }
        lappend power [expr {$value * $value}]
    }
    set density [expr {sqrt([rf::interp $frequencies $power $centre])}]

    rf::figure nf_db [rf::noise_figure_db $density [dict get $options rs]]
}
