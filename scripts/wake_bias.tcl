# ------------------------------------------------------------------------------
# wake_bias.tcl    Wake-up time of the bias block alone
# ------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] settle.tcl]

rf::main wake_bias.tcl {
    set options [rf::options $argv {current 0.01 width 5e-9 span 50e-9 asleep 10e-6 first 0 last 2.3e-6}]
    set vdd [rf::positive [rf::env SIGNOFF_VDD] SIGNOFF_VDD]
    set table [rf::read_data [rf::run_file wake_bias.dat]]
    set times [rf::scale $table time]
    rf::check_span $times [dict get $options first] [dict get $options last] wake_bias.dat

    set t_en [wake::last_rise $times [rf::column $table ven] [expr {0.5 * $vdd}]]
    set current [rf::column $table ibias]
    set asleep [wake::mean_between $times $current [expr {$t_en - 30e-9}] [expr {$t_en - 10e-9}]]
    if {abs($asleep) > [dict get $options asleep]} {
        error "wake_bias.dat draws [format %.4g $asleep] A just before en rises, so it was not asleep"
    }
    lassign [wake::current_ready $times $current $t_en [dict get $options width] \
            [dict get $options span] [dict get $options current]] ready final

    rf::figure t_wake_us [expr {1e6 * ($ready - $t_en)}]
    rf::figure ibias_ma  [expr {1e3 * $final}]
}
