# ------------------------------------------------------------------------------
# wake.tcl    Wake-up time and energy from sleep
# ------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] settle.tcl]

rf::main wake.tcl {
    set options [rf::options $argv {
        tone_db 0.2 current 0.01 width 5e-9 span 50e-9 running 1e-3 off 19e-9 asleep 10e-6
        period 40e-9 tone_start "" reference_start 2e-9 window_from 3e-9 window_to 5e-9
        first 0 last 2.3e-6 reference_last 124e-9
    }]
    set vdd [rf::positive [rf::env SIGNOFF_VDD] SIGNOFF_VDD]
    set centre [rf::band_centre [rf::env SIGNOFF_CODE]]
    set period [dict get $options period]
    set from [dict get $options window_from]
    set to [dict get $options window_to]

    # Steady gain of the bursts with en high throughout
    set table [rf::read_data [rf::run_file wake_ref.dat]]
    set times [rf::scale $table time]
    rf::check_span $times [dict get $options first] [dict get $options reference_last] wake_ref.dat
    set vin [rf::column $table vin]
    set vout [rf::column $table vout]
    set steady {}
    for {set start [dict get $options reference_start]} {$start + $to <= [lindex $times end]} \
            {set start [expr {$start + $period}]} {
        lassign [wake::burst_gain $times $vin $vout $centre [expr {$start + $from}] [expr {$start + $to}]] \
                input_steady gain
        lappend steady $gain
    }
    if {[llength $steady] < 3} {
        error "wake_ref.dat holds [llength $steady] bursts, and the steady gain needs three"
    }
    set reference [lindex $steady end]
    set drift [rf::db20 [expr {[lindex $steady end-1] / $reference}]]
    if {abs($drift) > 0.1 * [dict get $options tone_db]} {
        error "the en-high bursts differ by [format %.3g $drift] dB, so the run is not steady"
    }

    # Wake run, from running through sleep to wake
    set table [rf::read_data [rf::run_file wake.dat]]
    set times [rf::scale $table time]
    rf::check_span $times [dict get $options first] [dict get $options last] wake.dat
    set vin [rf::column $table vin]
    set vout [rf::column $table vout]
    set current [rf::column $table isupply]
    set enable [rf::column $table ven]

    set running [rf::interp $times $current [dict get $options off]]
    if {$running < [dict get $options running]} {
        error "wake.dat draws [format %.4g $running] A before en falls, so it did not start running"
    }
    set t_en [wake::last_rise $times $enable [expr {0.5 * $vdd}]]
    set asleep [wake::mean_between $times $current [expr {$t_en - 30e-9}] [expr {$t_en - 10e-9}]]
    if {abs($asleep) > [dict get $options asleep]} {
        error "wake.dat draws [format %.4g $asleep] A just before en rises, so it was not asleep"
    }

    # Bursts after en rises, outside the tone's tolerance
    # A burst's window that ends in tolerance after the last one outside
    # marks the tone as woken, so the figure is never earlier than the truth
    # by more than one burst period.
    set tone_db [dict get $options tone_db]
    set last_outside ""
    set bursts 0
    set tone_ready ""
    for {set start [dict get $options tone_start]} {$start + $to <= [lindex $times end]} \
            {set start [expr {$start + $period}]} {
        if {$start + $from < $t_en} {
            continue
        }
        lassign [wake::burst_gain $times $vin $vout $centre [expr {$start + $from}] [expr {$start + $to}]] \
                input gain
        if {abs([rf::db20 [expr {$input / $input_steady}]]) > 0.01} {
            error "a burst at [format %.4g $start] s carries a different input from the en-high run's"
        }
        incr bursts
        if {abs([rf::db20 [expr {max($gain, 1e-30) / $reference}]]) > $tone_db} {
            set last_outside $start
            set tone_ready ""
        } elseif {$tone_ready eq ""} {
            set tone_ready [expr {$start + $to}]
        }
    }
    if {$bursts == 0} {
        error "no burst lies after en rises"
    }
    if {$tone_ready eq ""} {
        error "the tone is still outside its tolerance in the run's last burst"
    }

    # Supply current outside 1% of its final value
    lassign [wake::current_ready $times $current $t_en [dict get $options width] \
            [dict get $options span] [dict get $options current]] current_ready final

    # Bias block alone, timed by the same current window
    lassign [wake::current_ready $times [rf::column $table ibias] $t_en [dict get $options width] \
            [dict get $options span] [dict get $options current]] bias_ready bias_final

    set ready [expr {max($tone_ready, $current_ready)}]
    set energy [expr {$vdd * [wake::mean_between $times $current $t_en $ready] * ($ready - $t_en)}]

    rf::figure wake_us    [expr {1e6 * ($ready - $t_en)}]
    rf::figure tone_us    [expr {1e6 * ($tone_ready - $t_en)}]
    rf::figure current_us [expr {1e6 * ($current_ready - $t_en)}]
    rf::figure energy_nj  [expr {1e9 * $energy}]
    rf::figure idd_ma     [expr {1e3 * $final}]
    rf::figure bias_us    [expr {1e6 * ($bias_ready - $t_en)}]
    rf::figure model_wake_error_pct [expr {100.0 * ($bias_ready - $ready) / ($ready - $t_en)}]
}
