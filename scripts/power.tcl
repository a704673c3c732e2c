# ------------------------------------------------------------------------------
# power.tcl    Supply power from the end of a transient
# ------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] rf.tcl]

rf::main power.tcl {
    set options [rf::options $argv {span 20e-9 first 0 last 200e-9}]
    set vdd [rf::positive [rf::env SIGNOFF_VDD] SIGNOFF_VDD]
    set table [rf::read_data [rf::run_file power.dat]]
    set times [rf::scale $table time]
    rf::check_span $times [dict get $options first] [dict get $options last] power.dat

    set span [dict get $options span]
    set current [rf::tail_mean $times [rf::column $table isupply] $span]
    if {$current <= 0.0} {
        error "mean isupply is [format %.4g $current] A; the supply must deliver a positive current"
    }

    # The pair draws through the load inductors and the buffer through its
    # followers' drains, and the bias takes the rest.
    set pair [rf::tail_mean $times [rf::column $table ipair] $span]
    set buffer [rf::tail_mean $times [rf::column $table ibuffer] $span]

    rf::figure power_mw  [expr {1e3 * $current * $vdd}]
    rf::figure idd_ma    [expr {1e3 * $current}]
    rf::figure pair_ma   [expr {1e3 * $pair}]
    rf::figure buffer_ma [expr {1e3 * $buffer}]
    rf::figure bias_ma   [expr {1e3 * ($current - $pair - $buffer)}]
}
