# ------------------------------------------------------------------------------
# settle.tcl    Wake-up measurement procedures
# ------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] rf.tcl]

namespace eval wake {}

# Last rising crossing of level, interpolated
proc wake::last_rise {times values level} {
    set found ""
    for {set index 1} {$index < [llength $values]} {incr index} {
        set v0 [lindex $values [expr {$index - 1}]]
        set v1 [lindex $values $index]
        if {$v0 < $level && $v1 >= $level} {
            set t0 [lindex $times [expr {$index - 1}]]
            set t1 [lindex $times $index]
            set found [expr {$t0 + ($t1 - $t0) * ($level - $v0) / ($v1 - $v0)}]
        }
    }
    if {$found eq ""} {
        error "en never rises through [format %.4g $level] V"
    }
    return $found
}

# Mean current over consecutive windows from t_start
# Returns {t_end mean} for every whole window.
proc wake::current_windows {times current width t_start} {
    set result {}
    set t0 $t_start
    while {$t0 + $width <= [lindex $times end]} {
        set t1 [expr {$t0 + $width}]
        lappend result [list $t1 [mean_between $times $current $t0 $t1]]
        set t0 $t1
    }
    if {[llength $result] == 0} {
        error "no whole window of [format %.4g $width] s fits after [format %.4g $t_start] s"
    }
    return $result
}

# Amplitude of the tone at f in the samples from t0 to t1
# A least-squares fit of a cos + b sin + c to the simulator's own samples
# is exact for a sine whatever the steps, where integrating between
# samples taken 50 ps apart is not.
proc wake::sine_amplitude {times values f t0 t1} {
    set omega [expr {2.0 * acos(-1.0) * $f}]
    set sums [lrepeat 9 0.0]
    set right [lrepeat 3 0.0]
    set count 0
    foreach t $times x $values {
        if {$t < $t0 || $t > $t1} {
            continue
        }
        set basis [list [expr {cos($omega * $t)}] [expr {sin($omega * $t)}] 1.0]
        for {set row 0} {$row < 3} {incr row} {
            set br [lindex $basis $row]
            lset right $row [expr {[lindex $right $row] + $br * $x}]
            for {set column 0} {$column < 3} {incr column} {
                set k [expr {3 * $row + $column}]
                lset sums $k [expr {[lindex $sums $k] + $br * [lindex $basis $column]}]
            }
        }
        incr count
    }
    if {$count < 8} {
        error "a burst's window ([format %.4g $t0] to [format %.4g $t1] s) holds $count samples, and a fit needs eight"
    }
    set coefficients [solve3 $sums $right]
    return [expr {hypot([lindex $coefficients 0], [lindex $coefficients 1])}]
}

# Three linear equations by Gaussian elimination with partial pivoting
proc wake::solve3 {matrix right} {
    set rows {}
    for {set row 0} {$row < 3} {incr row} {
        lappend rows [list {*}[lrange $matrix [expr {3 * $row}] [expr {3 * $row + 2}]] [lindex $right $row]]
    }
    for {set pivot 0} {$pivot < 3} {incr pivot} {
        set best $pivot
        for {set row [expr {$pivot + 1}]} {$row < 3} {incr row} {
            if {abs([lindex $rows $row $pivot]) > abs([lindex $rows $best $pivot])} {
                set best $row
            }
        }
        set swap [lindex $rows $pivot]
        lset rows $pivot [lindex $rows $best]
        lset rows $best $swap
        set head [lindex $rows $pivot $pivot]
        if {abs($head) < 1e-300} {
            error "the fit's equations are singular"
        }
        for {set row 0} {$row < 3} {incr row} {
            if {$row == $pivot} {
                continue
            }
            set factor [expr {[lindex $rows $row $pivot] / $head}]
            for {set column $pivot} {$column < 4} {incr column} {
                lset rows $row $column [expr {[lindex $rows $row $column] - $factor * [lindex $rows $pivot $column]}]
            }
        }
    }
    return [lmap row {0 1 2} {expr {[lindex $rows $row 3] / [lindex $rows $row $row]}}]
}

# Input amplitude and gain of one burst's window
proc wake::burst_gain {times vin vout f t0 t1} {
    if {$t0 < [lindex $times 0] || $t1 > [lindex $times end]} {
        error "a burst's window ([format %.4g $t0] to [format %.4g $t1] s) lies outside the run"
    }
    set input [sine_amplitude $times $vin $f $t0 $t1]
    if {$input == 0.0} {
        error "a burst at [format %.4g $t0] s carries no input tone"
    }
    return [list $input [expr {[sine_amplitude $times $vout $f $t0 $t1] / $input}]]
}

# Mean of a piecewise-linear signal from t0 to t1
proc wake::mean_between {times values t0 t1} {
    if {$t0 < [lindex $times 0] || $t1 > [lindex $times end] || $t1 <= $t0} {
        error "averaging span [format %.4g $t0] to [format %.4g $t1] s lies outside the run"
    }
    set points [list [list $t0 [rf::interp $times $values $t0]]]
    foreach t $times v $values {
        if {$t > $t0 && $t < $t1} {
            lappend points [list $t $v]
        }
    }
    lappend points [list $t1 [rf::interp $times $values $t1]]
    set sum 0.0
    for {set k 1} {$k < [llength $points]} {incr k} {
        lassign [lindex $points [expr {$k - 1}]] ta va
        lassign [lindex $points $k] tb vb
        set sum [expr {$sum + 0.5 * ($tb - $ta) * ($va + $vb)}]
    }
    return [expr {$sum / ($t1 - $t0)}]
}

# End of the last current window outside tolerance of the final value
# The final value is the mean over the run's last span. Returns the time,
# or t_start when no window is outside.
proc wake::current_ready {times current t_start width span tolerance} {
    set windows [current_windows $times $current $width $t_start]
    set final [mean_between $times $current [expr {[lindex $times end] - $span}] [lindex $times end]]
    if {$final <= 0.0} {
        error "the supply current ends at [format %.4g $final] A"
    }
    set ready $t_start
    foreach window $windows {
        if {abs([lindex $window 1] / $final - 1.0) > $tolerance} {
            set ready [lindex $window 0]
        }
    }
    if {$ready == [lindex $windows end 0]} {
        error "the supply current is still outside its tolerance in the run's last window"
    }
    return [list $ready $final]
}
