# ------------------------------------------------------------------------------
# startup.tcl    Settling time of bias currents and well bodies
# ------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] rf.tcl]

# Tolerances
set current_tolerance 0.01
set body_tolerance    5e-3

# Time after which the excess stays at or below zero, interpolated
# between the last sample above and the next one. Returns "" when the
# excess is never positive.
proc last_outside {times excess} {
    for {set index [expr {[llength $excess] - 1}]} {$index >= 0} {incr index -1} {
        if {[lindex $excess $index] > 0.0} {
            break
        }
    }
    if {$index < 0} {
        return ""
    }
    if {$index == [llength $excess] - 1} {
        error "still outside its tolerance at the last sample"
    }
    set t0 [lindex $times $index]
    set t1 [lindex $times [expr {$index + 1}]]
    set e0 [lindex $excess $index]
    set e1 [lindex $excess [expr {$index + 1}]]
    return [expr {$t0 + ($t1 - $t0) * $e0 / ($e0 - $e1)}]
}

# With uic ngspice writes no point at 0, so the bench's run starts at its
# first step (10 ps).
rf::main startup.tcl {
    set options [rf::options $argv {ramp "" first 1e-11 last 5e-6}]
    set ramp [dict get $options ramp]
    set table [rf::read_data [rf::run_file startup.dat]]
    set times [rf::scale $table time]
    rf::check_span $times [dict get $options first] [dict get $options last] startup.dat
    if {$ramp < [lindex $times 0] || $ramp >= [lindex $times end]} {
        error "ramp end $ramp s lies outside the run ([lindex $times 0] to [lindex $times end] s)"
    }

    # Signals and their excess over tolerance
    set signals [dict create]
    foreach name [lrange [dict get $table names] 1 end] {
        if {[regexp {^i_} $name]} {
            set values [rf::column $table $name]
            set final [lindex $values end]
            if {$final == 0.0} {
                error "$name ends at zero, so it has no relative tolerance"
            }
            set limit [expr {$current_tolerance * abs($final)}]
            dict set signals $name [lmap value $values {expr {abs($value - $final) - $limit}}]
        } elseif {[regexp {^vb_(.+)$} $name -> well]} {
            set body [rf::column $table $name]
            set source [rf::column $table vs_$well]
            dict set signals $name [lmap vb $body vs $source {expr {abs($vb - $vs) - $body_tolerance}}]
        } elseif {[regexp {^vs_(.+)$} $name -> well]} {
            rf::column $table vb_$well
        } else {
            error "column $name is neither a current i_* nor a body vb_N or source vs_N"
        }
    }
    if {[dict size $signals] == 0} {
        error "startup.dat holds no signal to settle"
    }

    # Latest time outside, after the ramp end
    set settle {}
    dict for {name excess} $signals {
        if {[catch {last_outside $times $excess} time]} {
            error "$name $time"
        }
        if {$time eq ""} {
            lappend settle 0.0
        } else {
            lappend settle [expr {max(0.0, $time - $ramp)}]
        }
    }

    rf::figure settle_us [expr {1e6 * [rf::worst_of max $settle]}]
}
