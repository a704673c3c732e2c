# ------------------------------------------------------------------------------
# test_wake.tcl    Sleep current and wake-up times
# ------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] support.tcl]
namespace import ::tcltest::test

# Band centres of the codes under test, Hz
set centres {0 2.55e9 3 2.35e9}

# ------------------------------------------------------------------------------
# Synthetic runs
# ------------------------------------------------------------------------------

# Time grid with steps of 0.3 to 1 times largest, and of 25 to 75 ps
# inside each {from to} span, landing on every breakpoint and span edge
# as the simulator's steps do
proc run_grid {stop largest spans breakpoints {seed 11}} {
    expr {srand($seed)}
    set marks {}
    foreach mark [concat {*}$spans $breakpoints $stop] {
        if {$mark > 0.0 && $mark <= $stop} {
            lappend marks $mark
        }
    }
    set marks [lsort -real -unique $marks]
    set spans [lsort -real -index 0 $spans]
    set times {0.0}
    set t 0.0
    set next 0
    set span 0
    while {$t < $stop} {
        while {$span < [llength $spans] && [lindex $spans $span 1] <= $t} {
            incr span
        }
        if {$span < [llength $spans] && [lindex $spans $span 0] <= $t} {
            set step [expr {50e-12 * (0.5 + rand())}]
        } else {
            set step [expr {$largest * (0.3 + 0.7 * rand())}]
        }
        while {[lindex $marks $next] <= $t} {
            incr next
        }
        set t [expr {min($t + $step, [lindex $marks $next])}]
        lappend times $t
    }
    return $times
}

# Tone envelope of benches/wake.sp, pulse(0 1 start 1n 1n 4n 40n)
proc envelope {t start} {
    if {$t < $start} {
        return 0.0
    }
    set phase [expr {fmod($t - $start, 40e-9)}]
    if {$phase < 1e-9} {
        return [expr {$phase / 1e-9}]
    } elseif {$phase < 5e-9} {
        return 1.0
    } elseif {$phase < 6e-9} {
        return [expr {1.0 - ($phase - 5e-9) / 1e-9}]
    }
    return 0.0
}

# Burst number of time t, counted from start
proc burst_index {t start} {
    return [expr {int(floor(($t - $start) / 40e-9))}]
}

# Fine spans and corners of every burst from start
proc burst_edges {start stop} {
    set spans {}
    set corners {}
    for {set burst $start} {$burst < $stop} {set burst [expr {$burst + 40e-9}]} {
        lappend spans [list [expr {$burst - 0.5e-9}] [expr {$burst + 6.5e-9}]]
        lappend corners $burst [expr {$burst + 1e-9}] [expr {$burst + 5e-9}] [expr {$burst + 6e-9}]
    }
    return [list $spans $corners]
}

# en behind the bench's 1 kohm: high, falling at 20 ns and rising at rise,
# each edge an exponential of time constant edge, so it crosses top/2
# edge ln(2) after rise
proc enable_level {t rise top {edge 1e-9}} {
    if {$t <= 20e-9} {
        return $top
    } elseif {$t <= $rise} {
        return [expr {$top * exp(-($t - 20e-9) / $edge)}]
    }
    return [expr {$top * (1.0 - exp(-($t - $rise) / $edge))}]
}

proc enable_crossing {rise {edge 1e-9}} {
    return [expr {$rise + $edge * log(2.0)}]
}

# A current at running until en falls, at sleep 3 ns later, and from en's
# crossing at t_en on final - (final - start) exp(-x/tau), x = t - t_en
proc wake_current {t t_en running sleep final start tau} {
    set x [expr {$t - $t_en}]
    if {$t <= 20e-9} {
        return $running
    } elseif {$x <= 0.0} {
        return [expr {$sleep + ($running - $sleep) * exp(-($t - 20e-9) / 3e-9)}]
    }
    return [expr {$final - ($final - $start) * exp(-$x / $tau)}]
}

# Pulses of 1 ns rise, 1 ns top and 1 ns fall, {x height} each, height
# relative to final, plus a drift in A/s from drift_from on
proc current_extra {t t_en final bumps drift drift_from} {
    set extra 0.0
    foreach bump $bumps {
        lassign $bump from height
        set u [expr {($t - $t_en - $from) / 1e-9}]
        if {$u > 0.0 && $u < 3.0} {
            set extra [expr {$extra + $height * $final * min(1.0, $u, 3.0 - $u)}]
        }
    }
    if {$t > $drift_from} {
        set extra [expr {$extra + $drift * ($t - $drift_from)}]
    }
    return $extra
}

proc bump_corners {t_en bumps} {
    set corners {}
    foreach bump $bumps {
        foreach offset {0 1e-9 2e-9 3e-9} {
            lappend corners [expr {$t_en + [lindex $bump 0] + $offset}]
        }
    }
    return $corners
}

# Both runs of benches/wake.sp, wake_ref.dat with en high and wake.dat
# from sleep. After en's crossing the gain is gain (1 - depth exp(-x/tau_gain))
# with a phase of phase + swing exp(-x/tau_gain), and zero before it.
# The wake run's tone is at wake_level, which defaults to the en-high
# run's level. dips, inputs and references map a burst's number to a step
# in dB: of the gain in the wake run, of the input (with its output) in the
# wake run, and of the gain in the en-high run.
proc wake_files {name args} {
    set options [dict merge {
        code 0 vdd 1.8 top "" rise 1.02e-6 stop 2.3e-6 reference_stop 124e-9 tone_start 0.982e-6
        level -42 wake_level "" gain 2.6 depth 0.9 tau_gain 120e-9 phase 0.4 swing 0.8
        current 7.4e-3 running "" sleep 0.3e-6 start "" tau_current 50e-9
        bias 1.2e-3 bias_sleep 0.05e-6 bias_start "" tau_bias 100e-9
        bumps {} drift 0.0 bias_drift 0.0 drift_from 2.2e-6 sign 1.0
        dips {} inputs {} references {}
    } $args]
    dict with options {}
    foreach {key fallback} [list top $vdd running $current start $sleep bias_start $bias_sleep \
            wake_level $level] {
        if {[set $key] eq ""} {
            set $key $fallback
        }
    }
    set omega [expr {2.0 * $::support::pi * [dict get $::centres $code]}]
    set amplitude [support::emf $level]
    set wake_amplitude [support::emf $wake_level]
    set t_en [enable_crossing $rise]
    set folder [support::new_folder $name]

    # En-high run
    lassign [burst_edges 2e-9 $reference_stop] spans corners
    set rows {}
    foreach t [run_grid $reference_stop 1e-9 $spans $corners] {
        set burst [burst_index $t 2e-9]
        set step 0.0
        if {[dict exists $references $burst]} {
            set step [dict get $references $burst]
        }
        set vin [expr {$amplitude * [envelope $t 2e-9] * sin($omega * ($t - 2e-9))}]
        set vout [expr {$gain * 10.0 ** ($step / 20.0) * $amplitude * [envelope $t 2e-9] \
                * sin($omega * ($t - 2e-9) + $phase)}]
        lappend rows [list $t $vout $vin]
    }
    support::write_data [file join $folder wake_ref.dat] {time vout vin} $rows

    # Wake run
    lassign [burst_edges $tone_start $stop] spans corners
    lappend spans [list $rise [expr {$rise + 3e-9}]]
    lappend corners 20e-9 $rise $t_en [expr {$t_en + 1e-12}] $drift_from {*}[bump_corners $t_en $bumps]
    set rows {}
    foreach t [run_grid $stop 1e-9 $spans $corners] {
        set x [expr {$t - $t_en}]
        set supply [expr {$sign * ([wake_current $t $t_en $running $sleep $current $start $tau_current] \
                + [current_extra $t $t_en $current $bumps $drift $drift_from])}]
        set ibias [expr {[wake_current $t $t_en $bias $bias_sleep $bias $bias_start $tau_bias] \
                + [current_extra $t $t_en $bias {} $bias_drift $drift_from]}]

        set burst [burst_index $t $tone_start]
        set drive $wake_amplitude
        if {[dict exists $inputs $burst]} {
            set drive [expr {$drive * 10.0 ** ([dict get $inputs $burst] / 20.0)}]
        }
        set awake 0.0
        set shift $phase
        if {$x > 0.0} {
            set awake [expr {$gain * (1.0 - $depth * exp(-$x / $tau_gain))}]
            set shift [expr {$phase + $swing * exp(-$x / $tau_gain)}]
        }
        if {[dict exists $dips $burst]} {
            set awake [expr {$awake * 10.0 ** ([dict get $dips $burst] / 20.0)}]
        }
        set tone [expr {$drive * [envelope $t $tone_start]}]
        set vin [expr {$tone * sin($omega * ($t - $tone_start))}]
        set vout [expr {$awake * $tone * sin($omega * ($t - $tone_start) + $shift)}]
        lappend rows [list $t $supply $vout $vin [enable_level $t $rise $top] $ibias]
    }
    support::write_data [file join $folder wake.dat] {time isupply vout vin ven ibias} $rows
    return $folder
}

# A sleep current at running until en falls at 20 ns and at its level
# 3 ns later. From 1 us on it moves by slope (A/s) through its level at
# 1.4 us, so only the last 200 ns average exactly that level.
proc sleep_level {t level slope running} {
    set value [expr {$level + $slope * (max($t, 1e-6) - 1.4e-6)}]
    if {$t <= 20e-9} {
        return $running
    }
    return [expr {$value + ($running - $value) * exp(-($t - 20e-9) / 3e-9)}]
}

# Both runs of benches/sleep.sp, the off run with its pair and buffer
# shares. The driven run's reference stays at 50 uA until en falls.
proc sleep_files {name args} {
    set options [dict merge {
        off 0.35e-6 pair 0.12e-6 buffer 0.05e-6 driven 0.62e-6 reference 48e-6
        running 7.4e-3 off_running "" driven_running "" stop 1.5e-6 sign 1.0
    } $args]
    dict with options {}
    foreach key {off_running driven_running} {
        if {[set $key] eq ""} {
            set $key $running
        }
    }
    set folder [support::new_folder $name]
    set off_rows {}
    set driven_rows {}
    foreach t [run_grid $stop 2e-9 {} {20e-9 1e-6}] {
        lappend off_rows [list $t [expr {$sign * [sleep_level $t $off 0.5 $off_running]}] \
                [sleep_level $t $pair 0.2 5.6e-3] [sleep_level $t $buffer -0.1 1.2e-3]]
        lappend driven_rows [list $t [expr {$sign * [sleep_level $t $driven 0.5 $driven_running]}] \
                [expr {$t <= 20e-9 ? 50e-6 : $reference + 20.0 * (max($t, 1e-6) - 1.4e-6)}]]
    }
    support::write_data [file join $folder sleep_off.dat] {time isupply ipair ibuffer} $off_rows
    support::write_data [file join $folder sleep_driven.dat] {time isupply iref} $driven_rows
    return $folder
}

# The run of benches/blocks/wake_bias.sp, with the bias current timed as
# in wake_files from en's crossing
proc bias_files {name args} {
    set options [dict merge {
        vdd 1.8 top "" rise 1.02e-6 edge 1e-9 stop 2.3e-6
        bias 1.2e-3 running "" sleep 0.05e-6 start "" tau 150e-9 drift 0.0 drift_from 2.2e-6
    } $args]
    dict with options {}
    foreach {key fallback} [list top $vdd running $bias start $sleep] {
        if {[set $key] eq ""} {
            set $key $fallback
        }
    }
    set t_en [enable_crossing $rise $edge]
    set folder [support::new_folder $name]
    set spans [list [list $rise [expr {$rise + 3e-9}]]]
    set rows {}
    foreach t [run_grid $stop 2e-9 $spans [list 20e-9 $rise $t_en [expr {$t_en + 1e-12}] $drift_from]] {
        set ibias [expr {[wake_current $t $t_en $running $sleep $bias $start $tau] \
                + [current_extra $t $t_en $bias {} $drift $drift_from]}]
        lappend rows [list $t $ibias [enable_level $t $rise $top $edge]]
    }
    support::write_data [file join $folder wake_bias.dat] {time ibias ven} $rows
    return $folder
}

# Renames a column so that the script finds it missing
proc rename_column {path from to} {
    set channel [open $path r]
    set lines [split [read $channel] "\n"]
    close $channel
    lset lines 0 [regsub "\\m$from\\M" [lindex $lines 0] $to]
    set channel [open $path w]
    puts -nonewline $channel [join $lines "\n"]
    close $channel
}

# ------------------------------------------------------------------------------
# Hand answers
# ------------------------------------------------------------------------------

# Mean of final - offset exp(-x/tau) over the span that ends at x_end
proc settling_mean {final offset tau x_end span} {
    return [expr {$final - $offset * $tau / $span * (1.0 - exp(-$span / $tau)) * exp(-($x_end - $span) / $tau)}]
}

# A current final - d exp(-x/tau) averages final - d g exp(-x/tau) over the
# 5 ns window that opens at x, with g = (tau / 5 ns)(1 - exp(-5 ns / tau)).
# Against the mean F of the run's last 50 ns, the windows are more than 1%
# off while x < tau ln(|d| g / (0.01 F + sign(d)(final - F))), so the last
# of them ends at that time rounded up to whole windows.
proc current_answer {final start tau x_end} {
    set width 5e-9
    set offset [expr {$final - $start}]
    if {$offset == 0.0} {
        return 0.0
    }
    set tail [settling_mean $final $offset $tau $x_end 50e-9]
    set g [expr {$tau / $width * (1.0 - exp(-$width / $tau))}]
    set sign [expr {$offset > 0.0 ? 1.0 : -1.0}]
    set crossing [expr {$tau * log(abs($offset) * $g / (0.01 * $tail + $sign * ($final - $tail)))}]
    if {$crossing <= 0.0} {
        return 0.0
    }
    set windows [expr {$crossing / $width}]
    set fraction [expr {$windows - floor($windows)}]
    if {$fraction < 0.02 || $fraction > 0.98} {
        error "the case puts the 1% crossing ([format %.5g $crossing] s) on a window's edge"
    }
    return [expr {$width * ceil($windows)}]
}

# The gain (1 - depth exp(-x/tau)) is more than 0.2 dB off its steady value
# while |depth| exp(-x/tau) exceeds 1 - 10^-0.01 (from below) or 10^0.01 - 1
# (from above), up to x = tau ln(|depth| / limit). A burst's fit reads the
# gain at its window's middle, 4 ns after the burst starts, so the tone is
# woken 5 ns after the start of the first burst whose middle lies later.
# Bursts come every 40 ns from tone_start, and one whose window opens before
# en's crossing is not counted.
proc tone_answer {t_en tone_start depth tau} {
    set limit [expr {$depth > 0.0 ? 1.0 - 10.0 ** -0.01 : 10.0 ** 0.01 - 1.0}]
    set crossing [expr {$tau * log(abs($depth) / $limit)}]
    set first [expr {ceil(($t_en - 3e-9 - $tone_start) / 40e-9)}]
    set burst [expr {ceil(($t_en + $crossing - 4e-9 - $tone_start) / 40e-9)}]
    if {$burst > $first} {
        set margin [expr {$tone_start + 40e-9 * $burst + 4e-9 - $t_en - $crossing}]
        if {$margin < 1e-9 || $margin > 39e-9} {
            error "the case puts the 0.2 dB crossing ([format %.5g $crossing] s) beside a burst"
        }
    }
    return [expr {$tone_start + 40e-9 * max($burst, $first) + 5e-9 - $t_en}]
}

# VDD times the charge of final - (final - start) exp(-x/tau) up to x = time
proc energy_answer {vdd final start tau time} {
    return [expr {$vdd * ($final * $time - ($final - $start) * $tau * (1.0 - exp(-$time / $tau)))}]
}

# ------------------------------------------------------------------------------
# sleep.tcl
# ------------------------------------------------------------------------------

test sleep-known-mean {sleep figures and the off run's shares of known sleep levels} -body {
    set result [support::run_post sleep [sleep_files sleep_known]]
    support::report \
            [support::near sleep_ua [support::figure $result sleep_ua] 0.35 1e-4] \
            [support::near sleep_iref_ua [support::figure $result sleep_iref_ua] 0.62 1e-4] \
            [support::near iref_ua [support::figure $result iref_ua] 48.0 1e-3] \
            [support::near sleep_pair_ua [support::figure $result sleep_pair_ua] 0.12 1e-4] \
            [support::near sleep_buffer_ua [support::figure $result sleep_buffer_ua] 0.05 1e-4] \
            [support::near sleep_bias_ua [support::figure $result sleep_bias_ua] 0.18 1e-4]
} -result {}

test sleep-not-running {either run at 0.7 mA when en falls fails, and 1.5 mA passes} -body {
    list [support::failure [support::run_post sleep [sleep_files sleep_off_low off_running 0.7e-3]]] \
            [support::failure [support::run_post sleep [sleep_files sleep_driven_low driven_running 0.7e-3]]] \
            [dict get [support::run_post sleep [sleep_files sleep_running running 1.5e-3]] status]
} -result {{1 1} {1 1} 0}

test sleep-negative {a supply current of the wrong sign fails} -body {
    support::failure [support::run_post sleep [sleep_files sleep_negative sign -1.0]]
} -result {1 1}

test sleep-not-driven {a driven run carrying 0.7 uA of reference fails, and 1.5 uA passes} -body {
    list [support::failure [support::run_post sleep [sleep_files sleep_undriven reference 0.7e-6]]] \
            [support::near iref_ua [support::figure [support::run_post sleep \
                    [sleep_files sleep_driven reference 1.5e-6]] iref_ua] 1.5 1e-3]
} -result {{1 1} {}}

test sleep-missing-file {a folder without either run fails} -body {
    lmap file {sleep_off.dat sleep_driven.dat} {
        set folder [sleep_files sleep_missing]
        file delete [file join $folder $file]
        support::failure [support::run_post sleep $folder]
    }
} -result {{1 1} {1 1}}

test sleep-missing-column {a driven run without iref, or an off run without a share, fails} -body {
    lmap {file column} {sleep_driven.dat iref sleep_off.dat ipair sleep_off.dat ibuffer} {
        set folder [sleep_files sleep_no_$column]
        rename_column [file join $folder $file] $column ${column}9
        support::failure [support::run_post sleep $folder]
    }
} -result {{1 1} {1 1} {1 1}}

test sleep-cut-run {either run stopping at 1.4 us fails on its end} -body {
    lmap file {sleep_off.dat sleep_driven.dat} {
        set folder [sleep_files sleep_cut]
        set short [sleep_files sleep_short stop 1.4e-6]
        file copy -force [file join $short $file] [file join $folder $file]
        set result [support::run_post sleep $folder]
        list {*}[support::failure $result] [regexp "$file ends at" [dict get $result stderr]]
    }
} -result {{1 1 1} {1 1 1}}

test sleep-garbled {a non-number or a missing field in either run fails} -body {
    set outcomes {}
    foreach file {sleep_off.dat sleep_driven.dat} {
        foreach value {1.2.3 ""} {
            set folder [sleep_files sleep_garbled]
            set path [file join $folder $file]
            support::garble $path $path 300 1 $value
            lappend outcomes [support::failure [support::run_post sleep $folder]]
        }
    }
    set outcomes
} -result {{1 1} {1 1} {1 1} {1 1}}

# ------------------------------------------------------------------------------
# wake.tcl
# ------------------------------------------------------------------------------

proc run_wake {folder {environment {VDD 1.8 CODE 0}} {arguments {}}} {
    return [support::run_post wake $folder $environment [list -tone_start 0.982e-6 {*}$arguments]]
}

# Messages for every figure of a run against its hand answers, times in s
proc wake_report {result tone current bias energy final} {
    set wake [expr {max($tone, $current)}]
    return [support::report \
            [support::near wake_us [support::figure $result wake_us] [expr {1e6 * $wake}] 1e-5] \
            [support::near tone_us [support::figure $result tone_us] [expr {1e6 * $tone}] 1e-5] \
            [support::near current_us [support::figure $result current_us] [expr {1e6 * $current}] 1e-5] \
            [support::near bias_us [support::figure $result bias_us] [expr {1e6 * $bias}] 1e-5] \
            [support::near model_wake_error_pct [support::figure $result model_wake_error_pct] \
                    [expr {100.0 * ($bias - $wake) / $wake}] 0.01] \
            [support::near energy_nj [support::figure $result energy_nj] [expr {1e9 * $energy}] \
                    [expr {1e6 * $energy}]] \
            [support::near idd_ma [support::figure $result idd_ma] [expr {1e3 * $final}] 1e-4]]
}

set t_en  [enable_crossing 1.02e-6]
set x_end [expr {2.3e-6 - $t_en}]

# en crosses at 1.020693 us. The gain's 0.2 dB crossing is at
# 120 ns ln(0.9 / 0.022763) = 441.3 ns, so the burst at 1.462 us, whose
# middle is 445.3 ns after en, is the first inside and tone_us is
# 0.446307. The current's 1% crossing is at 227.8 ns (230 ns, 46 windows)
# and the bias copy's at 458.0 ns (460 ns), 3.07% slower than the tone.
test wake-tone-last {the tone sets wake_us when it settles after the current, code 0} -body {
    set result [run_wake [wake_files wake_tone_last]]
    set tone [tone_answer $t_en 0.982e-6 0.9 120e-9]
    set current [current_answer 7.4e-3 0.3e-6 50e-9 $x_end]
    set bias [current_answer 1.2e-3 0.05e-6 100e-9 $x_end]
    support::report \
            [expr {$tone > $current && $bias > $tone ? "" : "case does not put the tone last"}] \
            [wake_report $result $tone $current $bias [energy_answer 1.8 7.4e-3 0.3e-6 50e-9 $tone] \
                    [settling_mean 7.4e-3 [expr {7.4e-3 - 0.3e-6}] 50e-9 $x_end 50e-9]]
} -result {}

# The current's 200 ns time constant leaves 0.19% of it unsettled in the
# last 50 ns, which moves its 1% crossing from 918.5 to 884.2 ns (885 ns).
# The gain's crossing is at 220.6 ns (tone_us 0.246307) and the bias
# copy's at 684.8 ns (685 ns), 22.6% faster than the current.
test wake-current-last {the current sets wake_us when it settles after the tone, code 3 at 1.62 V} -body {
    set folder [wake_files wake_current_last code 3 vdd 1.62 gain 2.2 tau_gain 60e-9 \
            tau_current 200e-9 tau_bias 150e-9]
    set result [run_wake $folder {VDD 1.62 CODE 3}]
    set tone [tone_answer $t_en 0.982e-6 0.9 60e-9]
    set current [current_answer 7.4e-3 0.3e-6 200e-9 $x_end]
    set bias [current_answer 1.2e-3 0.05e-6 150e-9 $x_end]
    support::report \
            [expr {$current > $tone && $bias < $current ? "" : "case does not put the current last"}] \
            [wake_report $result $tone $current $bias [energy_answer 1.62 7.4e-3 0.3e-6 200e-9 $current] \
                    [settling_mean 7.4e-3 [expr {7.4e-3 - 0.3e-6}] 200e-9 $x_end 50e-9]]
} -result {}

# A gain 0.5 dB high settling in 90 ns crosses 0.2 dB at 276.0 ns, and a
# current 50% high settling in 100 ns crosses 1% at 388.7 ns (390 ns)
test wake-from-above {a gain and currents that settle from above are timed alike} -body {
    set folder [wake_files wake_above depth -0.5 tau_gain 90e-9 start 11.1e-3 tau_current 100e-9 \
            bias_start 1.8e-3 tau_bias 80e-9]
    set result [run_wake $folder]
    set tone [tone_answer $t_en 0.982e-6 -0.5 90e-9]
    set current [current_answer 7.4e-3 11.1e-3 100e-9 $x_end]
    set bias [current_answer 1.2e-3 1.8e-3 80e-9 $x_end]
    wake_report $result $tone $current $bias [energy_answer 1.8 7.4e-3 11.1e-3 100e-9 $current] \
            [settling_mean 7.4e-3 -3.7e-3 100e-9 $x_end 50e-9]
} -result {}

# The gain is inside 0.2 dB at the first burst after en, whose window
# ends 6.307 ns after it. Both currents step to their final values, so no
# window is outside, current_us and bias_us are 0 and the model's error
# is -100%.
test wake-first-burst {a tone inside at once and currents that step give the first window} -body {
    set folder [wake_files wake_first depth 0.01 start 7.4e-3 bias_start 1.2e-3]
    set result [run_wake $folder]
    set tone [expr {1.027e-6 - $t_en}]
    wake_report $result $tone 0.0 0.0 [expr {1.8 * 7.4e-3 * $tone}] 7.4e-3
} -result {}

# The gain settles by 40 ns ln(0.9 / 0.022763) = 147.1 ns, but burst 15
# (1.582 us) dips 0.3 dB and burst 20 only 0.1 dB, so the tone is woken
# at the end of burst 16's window, 0.606307 us after en. A pulse of 6%
# from 700 ns lifts its window's mean 2.4% and one of 2% from 900 ns
# only 0.8%, so the current is woken at 705 ns.
test wake-late-outside {a late dip or pulse outside tolerance restarts the wait, one inside does not} -body {
    set folder [wake_files wake_late tau_gain 40e-9 dips {15 -0.3 20 -0.1} \
            bumps {{700e-9 0.06} {900e-9 0.02}}]
    set result [run_wake $folder]
    set tone [expr {0.982e-6 + 16 * 40e-9 + 5e-9 - $t_en}]
    support::report \
            [support::near wake_us [support::figure $result wake_us] 0.705 1e-5] \
            [support::near tone_us [support::figure $result tone_us] [expr {1e6 * $tone}] 1e-5] \
            [support::near current_us [support::figure $result current_us] 0.705 1e-5]
} -result {}

# ------------------------------------------------------------------------------
# wake.tcl inputs that must fail
# ------------------------------------------------------------------------------

test wake-not-running {0.7 mA at 19 ns, or a current of the wrong sign, fails and 1.5 mA passes} -body {
    list [support::failure [run_wake [wake_files wake_never_ran running 0.7e-3]]] \
            [support::failure [run_wake [wake_files wake_negative sign -1.0]]] \
            [dict get [run_wake [wake_files wake_ran running 1.5e-3]] status]
} -result {{1 1} {1 1} 0}

test wake-not-asleep {15 uA or -15 uA before en rises fails, and 6 uA passes} -body {
    set outcomes [lmap sleep {15e-6 -15e-6} {
        set result [run_wake [wake_files wake_awake sleep $sleep]]
        list {*}[support::failure $result] [regexp {not asleep} [dict get $result stderr]]
    }]
    lappend outcomes [dict get [run_wake [wake_files wake_asleep sleep 6e-6]] status]
} -result {{1 1 1} {1 1 1} 0}

test wake-input-differs {a burst's input 0.015 dB high, or a run at -41 dBm, fails, and 0.007 dB passes} -body {
    set outcomes [lmap {name options} {
        wake_input_burst {inputs {10 0.015}}
        wake_input_level {wake_level -41}
    } {
        set result [run_wake [wake_files $name {*}$options]]
        list {*}[support::failure $result] [regexp {different input} [dict get $result stderr]]
    }]
    lappend outcomes [dict get [run_wake [wake_files wake_input_close inputs {10 0.007}]] status]
} -result {{1 1 1} {1 1 1} 0}

test wake-tone-unsettled {a gain still 2.6 dB low at the last burst fails} -body {
    set result [run_wake [wake_files wake_tone_unsettled tau_gain 1e-6]]
    list {*}[support::failure $result] [regexp {tone is still outside} [dict get $result stderr]]
} -result {1 1 1}

# A drift of 2e4 A/s from 2.2 us puts the last window 4.1% above the
# mean of the supply's last 50 ns, and 13.5% above the bias copy's
test wake-current-unsettled {a supply or bias current still drifting at the end fails} -body {
    lmap options {{drift 2e4} {bias_drift 2e4}} {
        set result [run_wake [wake_files wake_drifting {*}$options]]
        list {*}[support::failure $result] [regexp {still outside} [dict get $result stderr]]
    }
} -result {{1 1 1} {1 1 1}}

# Only the last two en-high bursts are compared, 0.02 dB apart at most
test wake-steady-drift {the last en-high bursts 0.03 dB apart fail, and 0.015 dB passes} -body {
    lmap references {{2 0.03} {1 -0.03} {2 0.015} {0 0.05}} {
        dict get [run_wake [wake_files wake_steady references $references]] status
    }
} -result {1 1 0 0}

test wake-few-bursts {an en-high run of 80 ns holds two bursts and fails} -body {
    set result [run_wake [wake_files wake_few reference_stop 80e-9] {VDD 1.8 CODE 0} {-reference_last 80e-9}]
    list {*}[support::failure $result] [regexp {needs three} [dict get $result stderr]]
} -result {1 1 1}

test wake-tone-start-off {a tone start 20 ns off the bursts fails} -body {
    support::failure [support::run_post wake [wake_files wake_start_off] {VDD 1.8 CODE 0} \
            {-tone_start 0.962e-6}]
} -result {1 1}

test wake-en-never-rises {an en that reaches only 0.8 V of 1.8 V fails} -body {
    set result [run_wake [wake_files wake_en_low top 0.8]]
    list {*}[support::failure $result] [regexp {never rises} [dict get $result stderr]]
} -result {1 1 1}

test wake-missing-file {a folder without either run fails} -body {
    lmap file {wake.dat wake_ref.dat} {
        set folder [wake_files wake_missing]
        file delete [file join $folder $file]
        support::failure [run_wake $folder]
    }
} -result {{1 1} {1 1}}

test wake-cut-run {a wake run to 2.2 us, or an en-high run to 100 ns, fails on its end} -body {
    lmap {file options} {wake.dat {stop 2.2e-6} wake_ref.dat {reference_stop 100e-9}} {
        set result [run_wake [wake_files wake_cut {*}$options]]
        list {*}[support::failure $result] [regexp "$file ends at" [dict get $result stderr]]
    }
} -result {{1 1 1} {1 1 1}}

test wake-garbled {a non-number or a missing field in either run fails} -body {
    set outcomes {}
    foreach {file row} {wake.dat 3000 wake_ref.dat 400} {
        foreach value {1.2.3 ""} {
            set folder [wake_files wake_garbled]
            set path [file join $folder $file]
            support::garble $path $path $row 2 $value
            lappend outcomes [support::failure [run_wake $folder]]
        }
    }
    set outcomes
} -result {{1 1} {1 1} {1 1} {1 1}}

test wake-missing-column {a wake run without ibias or ven fails} -body {
    lmap column {ibias ven} {
        set folder [wake_files wake_no_$column]
        rename_column [file join $folder wake.dat] $column ${column}9
        support::failure [run_wake $folder]
    }
} -result {{1 1} {1 1}}

test wake-environment {no SIGNOFF_VDD, no SIGNOFF_CODE, code 4 or no -tone_start fails} -body {
    set folder [wake_files wake_environment]
    list [support::failure [run_wake $folder {CODE 0}]] \
            [support::failure [run_wake $folder {VDD 1.8}]] \
            [support::failure [run_wake $folder {VDD 1.8 CODE 4}]] \
            [support::failure [support::run_post wake $folder {VDD 1.8 CODE 0}]]
} -result {{1 1} {1 1} {1 1} {1 1}}

# ------------------------------------------------------------------------------
# wake_bias.tcl
# ------------------------------------------------------------------------------

# 150 ns from below crosses 1% at 684.8 ns (685 ns), and 80 ns from 50%
# above at 1.62 V crosses it at 310.5 ns (315 ns). The second en rises
# with a 50 ns time constant, so that its crossings of 0.81 and 0.9 V lie
# 5.9 ns apart, more than a window.
test wake-bias-known {t_wake_us and ibias_ma of a bias current settling from below and above} -body {
    set below [support::run_post wake_bias [bias_files wake_bias_below] {VDD 1.8}]
    set above [support::run_post wake_bias [bias_files wake_bias_above vdd 1.62 edge 50e-9 \
            start 1.8e-3 tau 80e-9] {VDD 1.62}]
    set x_above [expr {2.3e-6 - [enable_crossing 1.02e-6 50e-9]}]
    support::report \
            [support::near "t_wake_us from below" [support::figure $below t_wake_us] \
                    [expr {1e6 * [current_answer 1.2e-3 0.05e-6 150e-9 $x_end]}] 1e-5] \
            [support::near "ibias_ma from below" [support::figure $below ibias_ma] \
                    [expr {1e3 * [settling_mean 1.2e-3 [expr {1.2e-3 - 0.05e-6}] 150e-9 $x_end 50e-9]}] 1e-5] \
            [support::near "t_wake_us from above" [support::figure $above t_wake_us] \
                    [expr {1e6 * [current_answer 1.2e-3 1.8e-3 80e-9 $x_above]}] 1e-5] \
            [support::near "ibias_ma from above" [support::figure $above ibias_ma] 1.2 1e-5]
} -result {}

test wake-bias-unsettled {a bias current still drifting at the end fails} -body {
    set result [support::run_post wake_bias [bias_files wake_bias_drifting drift 2e4] {VDD 1.8}]
    list {*}[support::failure $result] [regexp {still outside} [dict get $result stderr]]
} -result {1 1 1}

# A bias block that draws its full current until en rises has measured
# no wake-up, and must not read as one that wakes at once
test wake-bias-never-slept {a bias block at its full current before en rises fails} -body {
    set result [support::run_post wake_bias [bias_files wake_bias_awake sleep 1.2e-3] {VDD 1.8}]
    list {*}[support::failure $result] [regexp {not asleep} [dict get $result stderr]]
} -result {1 1 1}

test wake-bias-not-asleep {15 uA or -15 uA before en rises fails, and 6 uA passes} -body {
    set outcomes [lmap sleep {15e-6 -15e-6} {
        support::failure [support::run_post wake_bias [bias_files wake_bias_awake sleep $sleep] {VDD 1.8}]
    }]
    lappend outcomes [dict get [support::run_post wake_bias [bias_files wake_bias_asleep sleep 6e-6] \
            {VDD 1.8}] status]
} -result {{1 1} {1 1} 0}

test wake-bias-negative {a bias current of the wrong sign fails} -body {
    support::failure [support::run_post wake_bias \
            [bias_files wake_bias_negative bias -1.2e-3 sleep -0.05e-6] {VDD 1.8}]
} -result {1 1}

test wake-bias-en-never-rises {an en that reaches only 0.8 V of 1.8 V fails} -body {
    support::failure [support::run_post wake_bias [bias_files wake_bias_en_low top 0.8] {VDD 1.8}]
} -result {1 1}

test wake-bias-bad-input {a missing, cut or garbled run, or no SIGNOFF_VDD, fails} -body {
    set missing [support::new_folder wake_bias_missing]
    set garbled [bias_files wake_bias_garbled]
    set path [file join $garbled wake_bias.dat]
    support::garble $path $path 900 1 1.2.3
    set column [bias_files wake_bias_column]
    rename_column [file join $column wake_bias.dat] ibias ibias9
    list [support::failure [support::run_post wake_bias $missing {VDD 1.8}]] \
            [support::failure [support::run_post wake_bias [bias_files wake_bias_cut stop 2.2e-6] {VDD 1.8}]] \
            [support::failure [support::run_post wake_bias $garbled {VDD 1.8}]] \
            [support::failure [support::run_post wake_bias $column {VDD 1.8}]] \
            [support::failure [support::run_post wake_bias [bias_files wake_bias_novdd]]]
} -result {{1 1} {1 1} {1 1} {1 1} {1 1}}

if {![info exists ::support::driver]} {
    tcltest::cleanupTests
    support::remove_scratch
}
