# ------------------------------------------------------------------------------
# sp.tcl    Band-centre gain, peak offset and match
# ------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] rf.tcl]

rf::main sp.tcl {
    set options [rf::options $argv {first 1.8e9 last 3.2e9}]
    set centre [rf::band_centre [rf::env SIGNOFF_CODE]]
    set table [rf::read_data [rf::run_file sp.dat]]
    set frequencies [rf::scale $table frequency]
    rf::check_span $frequencies [dict get $options first] [dict get $options last] sp.dat

    # Differential gain and match per frequency
    set s21_db {}
    set s11_db {}
    foreach point [rf::dd_db $table] {
        lappend s21_db [lindex $point 1]
        lappend s11_db [lindex $point 2]
    }

    # Centre and peak
    set s21_centre [rf::interp $frequencies $s21_db $centre]
    set peak [rf::worst_index max $s21_db]
    set s21_peak [lindex $s21_db $peak]

    rf::figure s21_db            $s21_centre
    rf::figure s21_below_peak_db [expr {$s21_peak - $s21_centre}]
    rf::figure s11_db            [rf::interp $frequencies $s11_db $centre]
    rf::figure s21_peak_ghz      [expr {[lindex $frequencies $peak] / 1e9}]
}
