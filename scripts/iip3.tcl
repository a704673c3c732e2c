# ------------------------------------------------------------------------------
# iip3.tcl    Two-tone input third-order intercept
# ------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] rf.tcl]

# Tones and products, Hz; all are multiples of 10 MHz, so a 100 ns
# window holds a whole number of periods of each
set tone_lo    2.43e9
set tone_hi    2.47e9
set product_lo 2.39e9
set product_hi 2.51e9
set window     100e-9

rf::main iip3.tcl {
    set options [rf::options $argv {pin "" settle 4e-9}]
    set settle [dict get $options settle]
    set table [rf::read_data [rf::run_file iip3.dat]]
    set times [rf::scale $table time]
    rf::column $table vin
    set vout [rf::column $table vout]

    # Output amplitudes
    foreach name {tone_lo tone_hi product_lo product_hi} {
        set amplitude($name) [rf::cabs [rf::dft $times $vout [set $name] $settle $window]]
    }

    # Fundamental over product on each side; the smaller is the worse
    set delta_lo [expr {[rf::db20 $amplitude(tone_lo)] - [rf::db20 $amplitude(product_lo)]}]
    set delta_hi [expr {[rf::db20 $amplitude(tone_hi)] - [rf::db20 $amplitude(product_hi)]}]
    set delta [rf::worst_of min [list $delta_lo $delta_hi]]

    rf::figure iip3_dbm    [expr {[dict get $options pin] + $delta / 2.0}]
    rf::figure im3_lo_dbc  [expr {-$delta_lo}]
    rf::figure im3_hi_dbc  [expr {-$delta_hi}]
}
