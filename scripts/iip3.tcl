# ------------------------------------------------------------------------------
# iip3.tcl    Two-tone input third-order intercept at two levels
# ------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] rf.tcl]

# Tones and products (Hz), all multiples of 10 MHz, so a 100 ns window
# holds a whole number of periods of each
set tone_lo    2.43e9
set tone_hi    2.47e9
set product_lo 2.39e9
set product_hi 2.51e9
set window     100e-9

# Source (ohm) and input checks (dB and dB/dB)
set source_ohm      100.0
set tone_balance    0.2
set level_step_min  3.0
set slope_target    3.0
set slope_tolerance 0.2

# Tone input power (dBm, mean of the two tones) and output amplitudes
# in dB of one run
proc measure {name settle first last} {
    global tone_lo tone_hi product_lo product_hi window source_ohm tone_balance
    set table [rf::read_data [rf::run_file $name]]
    set times [rf::scale $table time]
    rf::check_span $times $first $last $name
    set vin  [rf::column $table vin]
    set vout [rf::column $table vout]

    set power_lo [rf::available_dbm [rf::cabs [rf::dft $times $vin $tone_lo $settle $window]] $source_ohm]
    set power_hi [rf::available_dbm [rf::cabs [rf::dft $times $vin $tone_hi $settle $window]] $source_ohm]
    if {abs($power_lo - $power_hi) > $tone_balance} {
        error [format "%s: tones are %.3f and %.3f dBm, more than %.1f dB apart" \
                $name $power_lo $power_hi $tone_balance]
    }

    set result [dict create pin [expr {($power_lo + $power_hi) / 2.0}]]
    foreach frequency {tone_lo tone_hi product_lo product_hi} {
        dict set result $frequency \
                [rf::db20 [rf::cabs [rf::dft $times $vout [set $frequency] $settle $window]]]
    }
    return $result
}

# Intercept on each side, the fundamental next to its product. With tones
# of unequal power the mean in dB is the exact reference for a cubic.
proc intercepts {run} {
    dict with run {}
    return [list [expr {$pin + ($tone_lo - $product_lo) / 2.0}] \
            [expr {$pin + ($tone_hi - $product_hi) / 2.0}]]
}

rf::main iip3.tcl {
    set options [rf::options $argv {settle 4e-9 first 0 last 110e-9}]
    set settle [dict get $options settle]
    set span [list [dict get $options first] [dict get $options last]]

    set low  [measure iip3_low.dat  $settle {*}$span]
    set high [measure iip3_high.dat $settle {*}$span]

    set step [expr {[dict get $high pin] - [dict get $low pin]}]
    if {$step < $level_step_min} {
        error [format "the high level is %.3f dB above the low level, at least %.1f dB is needed" \
                $step $level_step_min]
    }

    # Third-order slope on each side
    set slopes {}
    foreach side {product_lo product_hi} {
        lappend slopes [expr {([dict get $high $side] - [dict get $low $side]) / $step}]
    }
    set errors [lmap slope $slopes {expr {abs($slope - $slope_target)}}]
    set slope [lindex $slopes [rf::worst_index max $errors]]
    if {abs($slope - $slope_target) > $slope_tolerance} {
        error [format "third-order products rise %.3f and %.3f dB/dB, outside %.1f +- %.1f" \
                {*}$slopes $slope_target $slope_tolerance]
    }

    rf::figure pin_low_dbm         [dict get $low pin]
    rf::figure pin_high_dbm        [dict get $high pin]
    rf::figure iip3_dbm            [rf::worst_of min [intercepts $low]]
    rf::figure iip3_high_level_dbm [rf::worst_of min [intercepts $high]]
    rf::figure im3_lo_dbc          [expr {[dict get $low product_lo] - [dict get $low tone_lo]}]
    rf::figure im3_hi_dbc          [expr {[dict get $low product_hi] - [dict get $low tone_hi]}]
    rf::figure im3_slope           $slope
    rf::figure im3_slope_lo        [lindex $slopes 0]
    rf::figure im3_slope_hi        [lindex $slopes 1]
}
