# ------------------------------------------------------------------------------
# noise.tcl    Band-centre noise figure from input-referred noise
# ------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] rf.tcl]

# Input-referred density at the centre, interpolated as power
proc centre_density {name centre first last} {
    set table [rf::read_data [rf::run_file $name]]
    set frequencies [rf::scale $table frequency]
    rf::check_span $frequencies $first $last $name
    set inoise [rf::column $table inoise_spectrum]
    rf::column $table onoise_spectrum
    set power {}
    foreach value $inoise {
        if {$value < 0.0} {
            error "inoise_spectrum is negative ($value) in $name"
        }
        lappend power [expr {$value * $value}]
    }
    return [expr {sqrt([rf::interp $frequencies $power $centre])}]
}

# The reference is 4 k 290 K Rs at every corner, so SIGNOFF_TEMP is
# deliberately not read here. With -wells 1, a second run with a noiseless
# well estimate (noise_quiet_wells.dat) gives the wells' share of the NF.
rf::main noise.tcl {
    set options [rf::options $argv {rs 100 wells 0 first 2.35e9 last 2.55e9}]
    set rs [dict get $options rs]
    set span [list [dict get $options first] [dict get $options last]]
    set wells [expr {[dict get $options wells] != 0}]
    set centre [rf::band_centre [rf::env SIGNOFF_CODE]]

    # Both runs read before any figure
    set nf [rf::noise_figure_db [centre_density noise.dat $centre {*}$span] $rs]
    if {$wells} {
        set density [centre_density noise_quiet_wells.dat $centre {*}$span]
        set nf_quiet [rf::noise_figure_db $density $rs]
    }

    rf::figure nf_db $nf
    if {$wells} {
        rf::figure well_noise_db [expr {$nf - $nf_quiet}]
    }
}
