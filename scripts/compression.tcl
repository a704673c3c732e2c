# ------------------------------------------------------------------------------
# compression.tcl    Gain change between low and high drive
# ------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] rf.tcl]

proc gain_at {name frequency settle} {
    set table [rf::read_data [rf::run_file $name]]
    set times [rf::scale $table time]
    set vin  [rf::dft $times [rf::column $table vin]  $frequency $settle]
    set vout [rf::dft $times [rf::column $table vout] $frequency $settle]
    return [rf::transducer_gain_db $vin $vout]
}

rf::main compression.tcl {
    set options [rf::options $argv {settle 4e-9}]
    set settle [dict get $options settle]

    set gain_lo [gain_at comp_lo.dat 2.45e9 $settle]
    set gain_hi [gain_at comp_hi.dat 2.45e9 $settle]
    set change [rf::worst_of max [list [expr {$gain_hi - $gain_lo}] [expr {$gain_lo - $gain_hi}]]]

    rf::figure gain_lo_db     $gain_lo
    rf::figure gain_hi_db     $gain_hi
    rf::figure gain_change_db $change
}
