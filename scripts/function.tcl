# ------------------------------------------------------------------------------
# function.tcl    Whole-circuit transient gain at the band centre
# ------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] rf.tcl]

rf::main function.tcl {
    set options [rf::options $argv {settle 4e-9 first 0 last 12e-9}]
    set centre [rf::band_centre [rf::env SIGNOFF_CODE]]
    set table [rf::read_data [rf::run_file func.dat]]
    set times [rf::scale $table time]
    rf::check_span $times [dict get $options first] [dict get $options last] func.dat
    set settle [dict get $options settle]

    set vin  [rf::dft $times [rf::column $table vin]  $centre $settle]
    set vout [rf::dft $times [rf::column $table vout] $centre $settle]

    rf::figure gain_db [rf::transducer_gain_db $vin $vout]
}
