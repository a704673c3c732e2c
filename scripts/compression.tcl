# ------------------------------------------------------------------------------
# compression.tcl    Gain change between low and high drive
# ------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] rf.tcl]

# Drives, dBm available from the 100 ohm differential source
set frequency       2.45e9
set source_ohm      100.0
set drive_lo_dbm    -42.0
set drive_step_db   20.0
set drive_tolerance 0.2

# Gain and available drive of one run
proc measure {name settle first last} {
    global frequency source_ohm
    set table [rf::read_data [rf::run_file $name]]
    set times [rf::scale $table time]
    rf::check_span $times $first $last $name
    set vin  [rf::dft $times [rf::column $table vin]  $frequency $settle]
    set vout [rf::dft $times [rf::column $table vout] $frequency $settle]
    return [list [rf::transducer_gain_db $vin $vout] [rf::available_dbm [rf::cabs $vin] $source_ohm]]
}

rf::main compression.tcl {
    set options [rf::options $argv {settle 4e-9 first 0 last 12e-9}]
    set settle [dict get $options settle]
    set span [list [dict get $options first] [dict get $options last]]

    lassign [measure comp_lo.dat $settle {*}$span] gain_lo drive_lo
    lassign [measure comp_hi.dat $settle {*}$span] gain_hi drive_hi

    # A run at the wrong drive still gives a gain change, often a small
    # one, so the figure is withheld unless both drives are right.
    if {abs($drive_lo - $drive_lo_dbm) > $drive_tolerance} {
        error [format "low drive is %.3f dBm, expected %.1f +- %.1f dBm" \
                $drive_lo $drive_lo_dbm $drive_tolerance]
    }
    if {abs($drive_hi - $drive_lo - $drive_step_db) > $drive_tolerance} {
        error [format "high drive is %.3f dBm, %.3f dB above the low drive, expected %.1f +- %.1f dB" \
                $drive_hi [expr {$drive_hi - $drive_lo}] $drive_step_db $drive_tolerance]
    }

    set change [rf::worst_of max [list [expr {$gain_hi - $gain_lo}] [expr {$gain_lo - $gain_hi}]]]

    rf::figure drive_lo_dbm   $drive_lo
    rf::figure drive_hi_dbm   $drive_hi
    rf::figure gain_lo_db     $gain_lo
    rf::figure gain_hi_db     $gain_hi
    rf::figure gain_change_db $change
}
