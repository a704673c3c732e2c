# ------------------------------------------------------------------------------
# fit.tcl    Block fits for the Kazbandi model
# ------------------------------------------------------------------------------

package require math::complexnumbers

namespace eval fit {
    namespace import ::math::complexnumbers::complex ::math::complexnumbers::/
    namespace import ::math::complexnumbers::real ::math::complexnumbers::imag
    variable boltzmann 1.380649e-23
    variable pi        3.14159265358979
}

# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------

proc fit::need {condition message} {
    if {![uplevel 1 [list expr $condition]]} {
        error $message
    }
}

proc fit::finite {value what} {
    if {![string is double -strict $value] || $value != $value
            || abs($value) == Inf} {
        error "$what is not a finite number (\"$value\")"
    }
    return $value
}

# Three points at least, rising, positive, one value per frequency
proc fit::check_sweep {frequencies values what} {
    need {[llength $frequencies] >= 3} "$what: fewer than three frequencies"
    need {[llength $frequencies] == [llength $values]} \
        "$what: [llength $frequencies] frequencies against [llength $values] values"
    set previous 0.0
    foreach f $frequencies {
        finite $f "$what frequency"
        need {$f > $previous} "$what: frequencies must rise and be positive"
        set previous $f
    }
}

# ------------------------------------------------------------------------------
# Least squares of y = a x + b / x
# ------------------------------------------------------------------------------

# Normal equations of the reactance (or susceptance) of a series (or
# parallel) LC; the cross term sums x / x = 1 per point.
proc fit::reactance {omegas ys} {
    set sxx 0.0
    set sii 0.0
    set sxy 0.0
    set siy 0.0
    foreach w $omegas y $ys {
        set sxx [expr {$sxx + $w * $w}]
        set sii [expr {$sii + 1.0 / ($w * $w)}]
        set sxy [expr {$sxy + $w * $y}]
        set siy [expr {$siy + $y / $w}]
    }
    set n [llength $omegas]
    set det [expr {$sxx * $sii - $n * $n}]
    need {$det > 0.0} "reactance fit is singular"
    set a [expr {($sxy * $sii - $n * $siy) / $det}]
    set b [expr {($sxx * $siy - $n * $sxy) / $det}]
    return [list $a $b]
}

proc fit::omegas {frequencies} {
    variable pi
    lmap f $frequencies {expr {2.0 * $pi * $f}}
}

proc fit::mean {values} {
    need {[llength $values] > 0} "mean of nothing"
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value}]
    }
    return [expr {$sum / [llength $values]}]
}

# ------------------------------------------------------------------------------
# Parallel tank
# ------------------------------------------------------------------------------

# Y = G + j(wC - 1/(wL)) from impedances {re im}; returns f0, q and rp
proc fit::tank {frequencies impedances} {
    variable pi
    check_sweep $frequencies $impedances tank
    set conductances {}
    set susceptances {}
    foreach z $impedances {
        lassign $z zr zi
        finite $zr "tank resistance"
        finite $zi "tank reactance"
        set y [/ [complex 1.0 0.0] [complex [expr {double($zr)}] [expr {double($zi)}]]]
        lappend conductances [real $y]
        lappend susceptances [imag $y]
    }
    lassign [reactance [omegas $frequencies] $susceptances] c minus_inverse_l
    set g [mean $conductances]
    need {$c > 0.0 && $minus_inverse_l < 0.0} "tank fit gives no positive L and C"
    need {$g > 0.0} "tank fit gives no positive conductance"
    set l [expr {-1.0 / $minus_inverse_l}]
    set w0 [expr {1.0 / sqrt($l * $c)}]
    return [dict create f0 [expr {$w0 / (2.0 * $pi)}] \
                        q  [expr {$w0 * $c / $g}] \
                        rp [expr {1.0 / $g}]]
}

# Tank from a run file of v(dp) and v(dn) under 1 A between them, read
# by rf::read_data
proc fit::tank_file {path} {
    set table [rf::read_data $path]
    set impedances {}
    foreach dp [rf::column $table v(dp) complex] dn [rf::column $table v(dn) complex] {
        lappend impedances [rf::csub $dp $dn]
    }
    return [tank [rf::scale $table frequency] $impedances]
}

# ------------------------------------------------------------------------------
# Series input loop
# ------------------------------------------------------------------------------

# Z = R + j(wL - 1/(wC)); returns r, l and c
proc fit::series {frequencies impedances} {
    check_sweep $frequencies $impedances "input loop"
    set resistances {}
    set reactances {}
    foreach z $impedances {
        lassign $z zr zi
        lappend resistances [finite $zr "input resistance"]
        lappend reactances [finite $zi "input reactance"]
    }
    lassign [reactance [omegas $frequencies] $reactances] l minus_inverse_c
    need {$l > 0.0 && $minus_inverse_c < 0.0} "input fit gives no positive L and C"
    return [dict create r [mean $resistances] l $l c [expr {-1.0 / $minus_inverse_c}]]
}

# Input match seen from a source rs: resonance f_in, loaded Q_in, and the
# capacitance that carries the controlling voltage
proc fit::input_match {loop rs} {
    variable pi
    dict with loop {}
    need {$rs + $r > 0.0} "input loop has no positive loaded resistance"
    set w0 [expr {1.0 / sqrt($l * $c)}]
    return [dict create f_in [expr {$w0 / (2.0 * $pi)}] \
                        q_in [expr {$w0 * $l / ($rs + $r)}] \
                        r_in $r c_in $c]
}

# |Gm_eff| = gm / (w C_in |Rs + Z_in|), the drain current per source volt
proc fit::gm_effective {match gm rs f} {
    variable pi
    dict with match {}
    set w [expr {2.0 * $pi * $f}]
    set detune [expr {$q_in * ($f / $f_in - $f_in / $f)}]
    set loaded [expr {($rs + $r_in) * sqrt(1.0 + $detune * $detune)}]
    return [expr {$gm / ($w * $c_in * $loaded)}]
}

# gm from the drain current per loop current, |Id/Iin| = gm / (w C_in)
proc fit::transconductance {frequencies loop_currents drain_currents c_in} {
    check_sweep $frequencies $loop_currents "loop current"
    check_sweep $frequencies $drain_currents "drain current"
    set values {}
    foreach w [omegas $frequencies] iin $loop_currents id $drain_currents {
        need {$iin > 0.0} "loop current is not positive"
        lappend values [expr {$id * $w * $c_in / $iin}]
    }
    return [mean $values]
}

# ------------------------------------------------------------------------------
# Noise
# ------------------------------------------------------------------------------

# Series resistance whose 4kTR equals a mean input-referred density (V2/Hz)
proc fit::noise_resistance {densities temp_k} {
    variable boltzmann
    foreach density $densities {
        need {$density >= 0.0} "noise density is negative"
    }
    set value [mean $densities]
    return [expr {$value / (4.0 * $boltzmann * $temp_k)}]
}

# Excess factor of a drain noise current, 4 k T gamma gm, from input-referred
# densities and the fitted drain current per source volt
proc fit::noise_gamma {frequencies densities match gm rs temp_k} {
    variable boltzmann
    check_sweep $frequencies $densities "drain noise"
    set values {}
    foreach f $frequencies density $densities {
        need {$density >= 0.0} "noise density is negative"
        set gain [gm_effective $match $gm $rs $f]
        lappend values [expr {$density * $gain * $gain}]
    }
    return [expr {[mean $values] / (4.0 * $boltzmann * $temp_k * $gm)}]
}
