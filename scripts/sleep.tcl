# ------------------------------------------------------------------------------
# sleep.tcl    Supply current in sleep
# ------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] rf.tcl]

# A run that never ran draws no current before en falls, and would read
# as a good sleep, so each run must start above -running.
proc sleep_current {path options} {
    set table [rf::read_data $path]
    set times [rf::scale $table time]
    rf::check_span $times [dict get $options first] [dict get $options last] [file tail $path]
    set current [rf::column $table isupply]

    set running [rf::interp $times $current [dict get $options off]]
    if {$running < [dict get $options running]} {
        error "[file tail $path] draws [format %.4g $running] A before en falls, so it did not start running"
    }
    return [rf::tail_mean $times $current [dict get $options span]]
}

# The driven run must still carry its reference at the end, or the second
# figure would repeat the first.
proc driven_reference {path options} {
    set table [rf::read_data $path]
    set times [rf::scale $table time]
    set reference [rf::tail_mean $times [rf::column $table iref] [dict get $options span]]
    if {$reference < [dict get $options driven]} {
        error "[file tail $path] carries [format %.4g $reference] A of reference in sleep, so it was not driven"
    }
    return $reference
}

rf::main sleep.tcl {
    set options [rf::options $argv {span 200e-9 off 19e-9 running 1e-3 driven 1e-6 first 0 last 1.5e-6}]
    set off    [sleep_current [rf::run_file sleep_off.dat] $options]
    set driven [sleep_current [rf::run_file sleep_driven.dat] $options]
    set reference [driven_reference [rf::run_file sleep_driven.dat] $options]

    rf::figure sleep_ua      [expr {1e6 * $off}]
    rf::figure sleep_iref_ua [expr {1e6 * $driven}]
    rf::figure iref_ua       [expr {1e6 * $reference}]

    # Each block's share of the first, as the power bench splits it
    set table [rf::read_data [rf::run_file sleep_off.dat]]
    set times [rf::scale $table time]
    set pair [rf::tail_mean $times [rf::column $table ipair] [dict get $options span]]
    set buffer [rf::tail_mean $times [rf::column $table ibuffer] [dict get $options span]]
    rf::figure sleep_pair_ua   [expr {1e6 * $pair}]
    rf::figure sleep_buffer_ua [expr {1e6 * $buffer}]
    rf::figure sleep_bias_ua   [expr {1e6 * ($off - $pair - $buffer)}]
}
