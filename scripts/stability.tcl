# ------------------------------------------------------------------------------
# stability.tcl    Stability factors of both modes and mode conversion
# ------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] rf.tcl]

# An exactly symmetric netlist gives Sdc21 = 0, so the conversion is floored
# at -300 dB instead of failing the stability figures beside it.
set conversion_floor 1e-15

rf::main stability.tcl {
    set options [rf::options $argv {first 0.1e9 last 10e9}]
    set centre [rf::band_centre [rf::env SIGNOFF_CODE]]
    set table [rf::read_data [rf::run_file stab.dat]]
    set frequencies [rf::scale $table frequency]
    rf::check_span $frequencies [dict get $options first] [dict get $options last] stab.dat

    # K, mu and mu' per frequency and mode
    set factors {k mu mu_prime}
    foreach factor $factors {
        foreach mode {dd cc} {
            set ${factor}_$mode {}
        }
    }
    set sdc21 {}
    set sdd21 {}
    for {set row 0} {$row < [llength $frequencies]} {incr row} {
        set matrix [rf::four_port $table $row]
        foreach mode {dd cc} {
            set two_port [rf::mixed_mode $matrix $mode]
            lappend k_$mode        [rf::stability_k $two_port]
            lappend mu_$mode       [rf::stability_mu $two_port]
            lappend mu_prime_$mode [rf::stability_mu_prime $two_port]
        }
        lappend sdc21 [rf::mode_entry $matrix d c 2 1]
        lappend sdd21 [rf::mode_entry $matrix d d 2 1]
    }

    # Common mode in, differential out, at the band centre
    set conversion [rf::cabs [rf::interp_complex $frequencies $sdc21 $centre]]
    set gain [rf::cabs [rf::interp_complex $frequencies $sdd21 $centre]]
    if {$gain == 0.0} {
        error "Sdd21 is zero at the band centre, so the relative conversion is undefined"
    }
    set conversion [expr {max($conversion, $conversion_floor)}]

    foreach factor $factors {
        foreach mode {dd cc} {
            set ${factor}_${mode}_min [rf::worst_of min [set ${factor}_$mode]]
        }
    }
    foreach factor $factors {
        rf::figure ${factor}_min    [rf::worst_of min [list [set ${factor}_dd_min] [set ${factor}_cc_min]]]
        rf::figure ${factor}_dd_min [set ${factor}_dd_min]
        rf::figure ${factor}_cc_min [set ${factor}_cc_min]
    }
    rf::figure cm_to_dm_db     [rf::db20 $conversion]
    rf::figure cm_to_dm_rel_db [rf::db20 [expr {$conversion / $gain}]]
}
