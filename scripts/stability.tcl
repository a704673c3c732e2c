# ------------------------------------------------------------------------------
# stability.tcl    Least stability factor K of both modes
# ------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] rf.tcl]

rf::main stability.tcl {
    rf::options $argv {}
    set table [rf::read_data [rf::run_file stab.dat]]
    set frequencies [rf::scale $table frequency]

    # K per frequency and mode
    set k_dd {}
    set k_cc {}
    for {set row 0} {$row < [llength $frequencies]} {incr row} {
        set matrix [rf::four_port $table $row]
        lappend k_dd [rf::stability_k [rf::mixed_mode $matrix dd]]
        lappend k_cc [rf::stability_k [rf::mixed_mode $matrix cc]]
    }

    set k_dd_min [rf::worst_of min $k_dd]
    set k_cc_min [rf::worst_of min $k_cc]
    rf::figure k_min    [rf::worst_of min [list $k_dd_min $k_cc_min]]
    rf::figure k_dd_min $k_dd_min
    rf::figure k_cc_min $k_cc_min
}
