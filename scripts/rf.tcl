# ------------------------------------------------------------------------------
# rf.tcl    Shared RF measurement procedures for the bench scripts
# ------------------------------------------------------------------------------

package require Tcl 8.6
package require math::complexnumbers

namespace eval rf {
    variable boltzmann   1.380649e-23
    variable t_reference 290.0

    # Band centre by code, Hz
    variable band_centres {
        0 2.55e9
        1 2.45e9
        2 2.40e9
        3 2.35e9
    }

    variable number_pattern {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}

    # Sweep end tolerance, relative to the larger end
    # wrdata writes nine to eleven significant digits, so 1e-6 clears its
    # rounding and stays well under one sweep or print step of any bench.
    variable span_tolerance 1e-6

    # Figures held until the script's body has finished
    variable figures    {}
    variable collecting 0
}

# ------------------------------------------------------------------------------
# Numbers and checks
# ------------------------------------------------------------------------------

proc rf::is_number {value} {
    variable number_pattern
    if {![regexp $number_pattern $value]} {
        return 0
    }
    return [expr {abs(double($value)) < Inf}]
}

proc rf::number {value what} {
    if {![is_number $value]} {
        error "$what is not a finite number: \"$value\""
    }
    return [expr {double($value)}]
}

proc rf::positive {value what} {
    set value [number $value $what]
    if {$value <= 0.0} {
        error "$what must be positive, got $value"
    }
    return $value
}

# ------------------------------------------------------------------------------
# Data file reader
# ------------------------------------------------------------------------------

# wrdata with wr_singlescale and wr_vecnames
proc rf::read_data {path} {
    if {![file exists $path]} {
        error "data file $path is missing"
    }
    if {![file isfile $path]} {
        error "data file $path is not a regular file"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set lines {}
    foreach line [split $text "\n"] {
        if {[string trim $line] ne ""} {
            lappend lines $line
        }
    }
    if {[llength $lines] == 0} {
        error "data file $path is empty"
    }

    # Header and column layout
    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    foreach field $header {
        if {[is_number $field]} {
            error "$path: header row holds a number (\"$field\"); wr_vecnames was not set"
        }
    }
    set names {}
    set kind [dict create]
    set columns {}
    set index 0
    while {$index < [llength $header]} {
        set name [lindex $header $index]
        if {[dict exists $kind $name]} {
            error "$path: vector $name appears twice apart or more than twice"
        }
        lappend names $name

        # A complex vector fills two adjacent columns under one name.
        if {$index > 0 && [lindex $header [expr {$index + 1}]] eq $name} {
            dict set kind $name complex
            lappend columns [list $name $index [expr {$index + 1}]]
            incr index 2
        } else {
            dict set kind $name real
            lappend columns [list $name $index]
            incr index
        }
    }
    if {[llength $names] < 2} {
        error "$path: header names no vector after the scale"
    }
    set width [llength $header]

    # Data rows
    set data [dict create]
    foreach name $names {
        dict set data $name {}
    }
    set row_number 1
    set previous -Inf
    foreach line [lrange $lines 1 end] {
        incr row_number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $width} {
            error "$path: row $row_number has [llength $fields] fields, expected $width"
        }
        foreach field $fields {
            if {![is_number $field]} {
                error "$path: row $row_number holds a non-number \"$field\""
            }
        }
        set scale_value [expr {double([lindex $fields 0])}]
        if {$scale_value < $previous} {
            error "$path: scale decreases at row $row_number"
        }
        set previous $scale_value
        foreach column $columns {
            lassign $column name first second
            if {$second eq ""} {
                dict lappend data $name [expr {double([lindex $fields $first])}]
            } else {
                dict lappend data $name [list [expr {double([lindex $fields $first])}] \
                        [expr {double([lindex $fields $second])}]]
            }
        }
    }
    if {$row_number < 2} {
        error "data file $path has a header and no data rows"
    }
    return [dict create scale [lindex $names 0] names $names kind $kind data $data]
}

# Named column of one kind
proc rf::column {table name {want real}} {
    if {![dict exists $table kind $name]} {
        error "vector $name is missing from the data file"
    }
    set have [dict get $table kind $name]
    if {$have ne $want} {
        error "vector $name is $have, expected $want"
    }
    return [dict get $table data $name]
}

# Scale column by name
proc rf::scale {table want} {
    set name [dict get $table scale]
    if {$name ne $want} {
        error "scale is $name, expected $want"
    }
    return [dict get $table data $name]
}

# Sweep ends against the bench's promise
proc rf::check_span {values first last what {tolerance ""}} {
    variable span_tolerance
    if {$tolerance eq ""} {
        set tolerance $span_tolerance
    }
    set first     [number $first "first scale value of $what"]
    set last      [number $last "last scale value of $what"]
    set tolerance [positive $tolerance "span tolerance of $what"]
    if {$last <= $first} {
        error "$what: the promised sweep must rise, got $first to $last"
    }
    if {[llength $values] < 2} {
        error "$what: a sweep from $first to $last needs two or more points, got [llength $values]"
    }
    set slack [expr {$tolerance * max(abs($first), abs($last))}]
    set have_first [number [lindex $values 0] "first scale value of $what"]
    set have_last  [number [lindex $values end] "last scale value of $what"]
    if {abs($have_first - $first) > $slack} {
        error "$what starts at $have_first, expected $first"
    }
    if {abs($have_last - $last) > $slack} {
        error "$what ends at $have_last, expected $last"
    }
    return [llength $values]
}

# ------------------------------------------------------------------------------
# Complex arithmetic
# ------------------------------------------------------------------------------

# tcllib operations on {re im} lists
interp alias {} ::rf::cadd {} ::math::complexnumbers::+
interp alias {} ::rf::cmul {} ::math::complexnumbers::*
interp alias {} ::rf::conj {} ::math::complexnumbers::conj
interp alias {} ::rf::cabs {} ::math::complexnumbers::mod

# An empty subtrahend is refused, because tcllib's - reads it as a negation.
proc rf::csub {a b} {
    if {[llength $b] != 2} {
        error "complex subtraction needs a {re im} subtrahend, got \"$b\""
    }
    return [::math::complexnumbers::- $a $b]
}

proc rf::cdiv {a b} {
    lassign $b br bi
    if {$br * $br + $bi * $bi == 0.0} {
        error "complex division by zero"
    }
    return [::math::complexnumbers::/ $a $b]
}

proc rf::cscale {a factor} {
    return [::math::complexnumbers::* $a [list $factor 0.0]]
}

# ------------------------------------------------------------------------------
# Decibels and interpolation
# ------------------------------------------------------------------------------

proc rf::db20 {magnitude} {
    set magnitude [number $magnitude "magnitude"]
    if {$magnitude <= 0.0} {
        error "dB of a zero or negative magnitude ($magnitude)"
    }
    return [expr {20.0 * log10($magnitude)}]
}

proc rf::db10 {power} {
    set power [number $power "power ratio"]
    if {$power <= 0.0} {
        error "dB of a zero or negative power ratio ($power)"
    }
    return [expr {10.0 * log10($power)}]
}

# Linear, on a non-decreasing scale
proc rf::interp {xs ys x} {
    set count [llength $xs]
    if {$count == 0 || $count != [llength $ys]} {
        error "interpolation needs equal, non-empty scale and value lists"
    }
    set x [number $x "interpolation point"]
    set first [lindex $xs 0]
    set last [lindex $xs end]
    set slack [expr {1e-9 * max(abs($last - $first), abs($x))}]
    if {$x < $first - $slack || $x > $last + $slack} {
        error "point $x lies outside the scale ($first to $last)"
    }
    if {$count == 1} {
        return [lindex $ys 0]
    }

    # Bracketing samples
    set low 0
    set high [expr {$count - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $xs $middle] <= $x} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set x0 [lindex $xs $low]
    set x1 [lindex $xs $high]
    set y0 [lindex $ys $low]
    set y1 [lindex $ys $high]
    if {$x1 == $x0} {
        return $y1
    }
    set fraction [expr {min(1.0, max(0.0, ($x - $x0) / ($x1 - $x0)))}]
    return [expr {$y0 + $fraction * ($y1 - $y0)}]
}

# Complex values, real and imaginary parts apart
proc rf::interp_complex {xs zs x} {
    set re [interp $xs [lmap z $zs {lindex $z 0}] $x]
    set im [interp $xs [lmap z $zs {lindex $z 1}] $x]
    return [list $re $im]
}

# ------------------------------------------------------------------------------
# Worst-of pick
# ------------------------------------------------------------------------------

proc rf::worst_index {how values} {
    if {$how ni {min max}} {
        error "worst-of pick must be min or max, got \"$how\""
    }
    if {[llength $values] == 0} {
        error "worst-of pick over an empty list"
    }
    set best 0
    set best_value [number [lindex $values 0] "value 1 of the worst-of pick"]
    for {set index 1} {$index < [llength $values]} {incr index} {
        set value [number [lindex $values $index] "value [expr {$index + 1}] of the worst-of pick"]
        if {($how eq "min" && $value < $best_value) || ($how eq "max" && $value > $best_value)} {
            set best $index
            set best_value $value
        }
    }
    return $best
}

proc rf::worst_of {how values} {
    return [expr {double([lindex $values [worst_index $how $values]])}]
}

# ------------------------------------------------------------------------------
# Band centres and input match
# ------------------------------------------------------------------------------

# A code such as 1.0 is accepted, because signoff passes codes as reals.
proc rf::band_centre {code} {
    variable band_centres
    if {![is_number $code] || double($code) != round(double($code))
            || ![dict exists $band_centres [expr {int(round(double($code)))}]]} {
        error "band code must be 0, 1, 2 or 3, got \"$code\""
    }
    return [dict get $band_centres [expr {int(round(double($code)))}]]
}

# Degenerated input resistance gm*Ls/Cgs (S, F and H to ohm), after
# Section II.B of "A 2.35/2.4/2.45/2.55 GHz Low-Noise Amplifier Design
# Using Body Self-Biasing Technique for ISM and LTE Band Application"
proc rf::zin_real {gm cgs ls} {
    set gm  [positive $gm "gm"]
    set cgs [positive $cgs "Cgs"]
    set ls  [positive $ls "Ls"]
    return [expr {$gm * $ls / $cgs}]
}

# ------------------------------------------------------------------------------
# S-parameters
# ------------------------------------------------------------------------------

# Ports 1 inp, 2 inn, 3 outp, 4 outn
proc rf::four_port {table row} {
    set matrix [dict create]
    foreach i {1 2 3 4} {
        foreach j {1 2 3 4} {
            dict set matrix "$i $j" [lindex [column $table S_${i}_${j} complex] $row]
        }
    }
    return $matrix
}

# dd at 100 ohm, cc at 25 ohm
proc rf::mixed_mode {matrix mode} {
    switch -- $mode {
        dd {set sign -1.0}
        cc {set sign 1.0}
        default {error "mixed mode must be dd or cc, got \"$mode\""}
    }
    set result {}
    foreach a {1 2} {
        set row {}
        set pa [expr {2 * $a - 1}]
        set na [expr {2 * $a}]
        foreach b {1 2} {
            set pb [expr {2 * $b - 1}]
            set nb [expr {2 * $b}]
            set sum [dict get $matrix "$pa $pb"]
            set sum [cadd $sum [cscale [dict get $matrix "$pa $nb"] $sign]]
            set sum [cadd $sum [cscale [dict get $matrix "$na $pb"] $sign]]
            set sum [cadd $sum [dict get $matrix "$na $nb"]]
            lappend row [cscale $sum 0.5]
        }
        lappend result $row
    }
    return $result
}

# |Sdd21| and |Sdd11| in dB at every row, as {f s21_db s11_db}
proc rf::dd_db {table} {
    set rows {}
    set row 0
    foreach f [scale $table frequency] {
        set dd [mixed_mode [four_port $table $row] dd]
        lappend rows [list $f [db20 [cabs [lindex $dd 1 0]]] [db20 [cabs [lindex $dd 0 0]]]]
        incr row
    }
    return $rows
}

# Rollett stability factor
proc rf::stability_k {two_port} {
    lassign [lindex $two_port 0] s11 s12
    lassign [lindex $two_port 1] s21 s22
    set delta [csub [cmul $s11 $s22] [cmul $s12 $s21]]
    set loop [cabs [cmul $s12 $s21]]
    if {$loop == 0.0} {
        error "K is undefined for a two-port with S12*S21 = 0"
    }
    set a11 [cabs $s11]
    set a22 [cabs $s22]
    set ad [cabs $delta]
    return [expr {(1.0 - $a11 * $a11 - $a22 * $a22 + $ad * $ad) / (2.0 * $loop)}]
}

# Mixed-mode entry of a single-ended four-port
# Each mode weights the p and n entries of its port pair, d by +1 and -1
# and c by +1 and +1, and the entry is half the weighted sum. Sdd21 is then
# (S31 - S32 - S41 + S42) / 2, as in rf::mixed_mode, and the conversion
# from common mode in to differential out is
# Sdc21 = (S31 + S32 - S41 - S42) / 2.
proc rf::mode_entry {matrix out_mode in_mode out_port in_port} {
    set weights {d {1.0 -1.0} c {1.0 1.0}}
    foreach mode [list $out_mode $in_mode] {
        if {![dict exists $weights $mode]} {
            error "mode must be d or c, got \"$mode\""
        }
    }
    foreach port [list $out_port $in_port] {
        if {$port ni {1 2}} {
            error "mixed-mode port must be 1 or 2, got \"$port\""
        }
    }
    set sum {0.0 0.0}
    foreach i [list [expr {2 * $out_port - 1}] [expr {2 * $out_port}]] \
            out_weight [dict get $weights $out_mode] {
        foreach j [list [expr {2 * $in_port - 1}] [expr {2 * $in_port}]] \
                in_weight [dict get $weights $in_mode] {
            set sum [cadd $sum [cscale [dict get $matrix "$i $j"] [expr {$out_weight * $in_weight}]]]
        }
    }
    return [cscale $sum 0.5]
}

# Edwards-Sinsky mu
proc rf::stability_mu {two_port} {
    lassign [lindex $two_port 0] s11 s12
    lassign [lindex $two_port 1] s21 s22
    set delta [csub [cmul $s11 $s22] [cmul $s12 $s21]]
    set denominator [expr {[cabs [csub $s22 [cmul $delta [conj $s11]]]] + [cabs [cmul $s21 $s12]]}]
    if {$denominator == 0.0} {
        error "mu is undefined for a two-port with S22 = Delta*conj(S11) and S12*S21 = 0"
    }
    set a11 [cabs $s11]
    return [expr {(1.0 - $a11 * $a11) / $denominator}]
}

# Edwards-Sinsky mu', source side: mu of the two-port seen from port 2
proc rf::stability_mu_prime {two_port} {
    lassign [lindex $two_port 0] s11 s12
    lassign [lindex $two_port 1] s21 s22
    return [stability_mu [list [list $s22 $s21] [list $s12 $s11]]]
}

# ------------------------------------------------------------------------------
# Noise
# ------------------------------------------------------------------------------

# Source noise, V^2/Hz
# The source is held at 290 K at every corner to keep the standard
# definition of NF.
proc rf::noise_reference {rs} {
    variable boltzmann
    variable t_reference
    set rs [positive $rs "source resistance"]
    return [expr {4.0 * $boltzmann * $t_reference * $rs}]
}

# NF from input-referred density
proc rf::noise_figure_db {inoise rs} {
    set inoise [number $inoise "input-referred noise"]
    if {$inoise < 0.0} {
        error "input-referred noise density is negative ($inoise)"
    }
    return [db10 [expr {1.0 + $inoise * $inoise / [noise_reference $rs]}]]
}

# ------------------------------------------------------------------------------
# Transient spectra
# ------------------------------------------------------------------------------

# Complex peak amplitude at f
# The one bin is integrated over the simulator's own, non-uniform time steps
# instead of through math::fourier, which transforms whole uniformly sampled
# lists at the bins k/(N dt) only.
proc rf::dft {times values f t_from {window ""}} {
    set f [positive $f "DFT frequency"]
    set t_from [number $t_from "DFT start time"]
    if {$window eq ""} {
        set window [expr {1.0 / $f}]
    }
    set window [positive $window "DFT window"]
    set count [llength $times]
    if {$count < 2 || $count != [llength $values]} {
        error "DFT needs equal time and value lists of two or more samples"
    }
    set t_first [lindex $times 0]
    set t_last [lindex $times end]
    set periods [expr {int(floor(($t_last - $t_from) / $window + 1e-6))}]
    if {$periods < 1} {
        error "no whole window of [format %.4g $window] s fits between [format %.4g $t_from] s and the last sample at [format %.4g $t_last] s"
    }

    # Whole windows ending at the last sample
    set span [expr {$periods * $window}]
    set t_start [expr {$t_last - $span}]
    if {$t_start < $t_first - 1e-6 * $window} {
        error "the DFT window starts before the first sample"
    }

    # First sample inside the span
    set low 0
    set high [expr {$count - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $t_start} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set start_value [interp [lrange $times $low $high] [lrange $values $low $high] \
            [expr {max($t_start, $t_first)}]]

    # Trapezoidal sum
    set omega [expr {2.0 * acos(-1.0) * $f}]
    set t_previous [expr {max($t_start, $t_first)}]
    set x_previous $start_value
    set re_previous [expr {$x_previous * cos($omega * $t_previous)}]
    set im_previous [expr {-$x_previous * sin($omega * $t_previous)}]
    set re_sum 0.0
    set im_sum 0.0
    for {set index $high} {$index < $count} {incr index} {
        set t [lindex $times $index]
        if {$t <= $t_previous} {
            continue
        }
        set x [lindex $values $index]
        set re [expr {$x * cos($omega * $t)}]
        set im [expr {-$x * sin($omega * $t)}]
        set step [expr {$t - $t_previous}]
        set re_sum [expr {$re_sum + 0.5 * $step * ($re + $re_previous)}]
        set im_sum [expr {$im_sum + 0.5 * $step * ($im + $im_previous)}]
        set t_previous $t
        set re_previous $re
        set im_previous $im
    }
    return [list [expr {2.0 * $re_sum / $span}] [expr {2.0 * $im_sum / $span}]]
}

# Available power |V|^2 / (8 R), dBm
proc rf::available_dbm {amplitude resistance} {
    set amplitude [number $amplitude "source amplitude"]
    set resistance [positive $resistance "source resistance"]
    if {$amplitude == 0.0} {
        error "source amplitude is zero at the measured frequency"
    }
    return [db10 [expr {$amplitude * $amplitude / (8.0 * $resistance) / 1e-3}]]
}

# Transducer gain from source EMF
proc rf::transducer_gain_db {vin vout} {
    set magnitude_in [cabs $vin]
    if {$magnitude_in == 0.0} {
        error "input amplitude is zero at the measured frequency"
    }
    return [db20 [expr {2.0 * [cabs $vout] / $magnitude_in}]]
}

# Mean over the last span
proc rf::tail_mean {times values span} {
    set span [positive $span "averaging span"]
    set count [llength $times]
    if {$count < 2 || $count != [llength $values]} {
        error "averaging needs equal time and value lists of two or more samples"
    }
    set t_last [lindex $times end]
    set t_start [expr {$t_last - $span}]
    if {$t_start < [lindex $times 0] - 1e-9 * $span} {
        error "the run ([format %.4g [expr {$t_last - [lindex $times 0]}]] s) is shorter than the averaging span ([format %.4g $span] s)"
    }
    set t_previous [expr {max($t_start, [lindex $times 0])}]
    set y_previous [interp $times $values $t_previous]
    set sum 0.0
    for {set index 0} {$index < $count} {incr index} {
        set t [lindex $times $index]
        if {$t <= $t_previous} {
            continue
        }
        set y [lindex $values $index]
        set sum [expr {$sum + 0.5 * ($t - $t_previous) * ($y + $y_previous)}]
        set t_previous $t
        set y_previous $y
    }
    return [expr {$sum / $span}]
}

# ------------------------------------------------------------------------------
# Script plumbing
# ------------------------------------------------------------------------------

proc rf::env {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "environment variable $name is not set"
    }
    return $::env($name)
}

proc rf::run_file {name} {
    set folder [env SIGNOFF_DIR]
    if {![file isdirectory $folder]} {
        error "SIGNOFF_DIR ($folder) is not a folder"
    }
    return [file join $folder $name]
}

# Numeric -name value pairs
# An empty default marks a required option.
proc rf::options {arguments defaults} {
    if {[llength $arguments] % 2} {
        error "options come in -name value pairs, got \"$arguments\""
    }
    set result $defaults
    foreach {key value} $arguments {
        set name [string range $key 1 end]
        if {[string index $key 0] ne "-" || ![dict exists $defaults $name]} {
            error "unknown option \"$key\" (known: [join [lmap k [dict keys $defaults] {string cat - $k}] {, }])"
        }
        dict set result $name [number $value "option $key"]
    }
    dict for {name value} $result {
        if {$value eq ""} {
            error "option -$name is required"
        }
    }
    return $result
}

# One "name = value" line
# Inside rf::main the line is held until the whole body has run, so a
# script that fails after its first figure prints none.
proc rf::figure {name value} {
    variable figures
    variable collecting
    set value [number $value "figure $name"]
    set line [format "%s = %.6g" $name $value]
    if {$collecting} {
        lappend figures $line
    } else {
        puts $line
    }
}

# Errors exit non-zero
proc rf::main {script body} {
    variable figures
    variable collecting
    set figures {}
    set collecting 1
    set status [catch {uplevel #0 $body} message]
    set collecting 0
    if {$status} {
        puts stderr "$script: $message"
        exit 1
    }
    foreach line $figures {
        puts $line
    }
    flush stdout
    exit 0
}
