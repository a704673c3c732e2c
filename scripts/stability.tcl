# ------------------------------------------------------------------------------
# stability.tcl    Least stability factors K and mu of both modes
# ------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] rf.tcl]

rf::main stability.tcl {
    rf::options $argv {}
    set table [rf::read_data [rf::run_file stab.dat]]
    set frequencies [rf::scale $table frequency]

    # K and mu per frequency and mode
    foreach name {k_dd k_cc mu_dd mu_cc} {
        set $name {}
    }
    for {set row 0} {$row < [llength $frequencies]} {incr row} {
        set matrix [rf::four_port $table $row]
        foreach mode {dd cc} {
            set two_port [rf::mixed_mode $matrix $mode]
            lappend k_$mode  [rf::stability_k $two_port]
            lappend mu_$mode [rf::stability_mu $two_port]
        }
    }

    foreach name {k_dd k_cc mu_dd mu_cc} {
        set ${name}_min [rf::worst_of min [set $name]]
    }
    rf::figure k_min     [rf::worst_of min [list $k_dd_min $k_cc_min]]
    rf::figure k_dd_min  $k_dd_min
    rf::figure k_cc_min  $k_cc_min
    rf::figure mu_min    [rf::worst_of min [list $mu_dd_min $mu_cc_min]]
    rf::figure mu_dd_min $mu_dd_min
    rf::figure mu_cc_min $mu_cc_min
}
