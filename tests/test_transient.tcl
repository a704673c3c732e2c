# ------------------------------------------------------------------------------
# test_transient.tcl    Transient gain, compression, IIP3, power and start-up
# ------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] support.tcl]
namespace import ::tcltest::test

set pi [expr {acos(-1.0)}]

# ------------------------------------------------------------------------------
# function.tcl
# ------------------------------------------------------------------------------

# sine_rc.sp is gain G, then R C with wRC = 1 at 2.45 GHz, so
# |Vout/Vin| = G / sqrt(1 + (f / 2.45 GHz)^2) and the transducer gain
# doubles that
set rc_values {GAIN 2.5 R 100 C 0.649747e-12}

proc hand_rc_db {f} {
    set corner [expr {1.0 / (2.0 * acos(-1.0) * 100.0 * 0.649747e-12)}]
    return [expr {20.0 * log10(2.0 * 2.5 / sqrt(1.0 + ($f / $corner) ** 2))}]
}

proc run_sine {name frequency amplitude file} {
    set folder [support::new_folder $name]
    support::ngspice_case sine_rc.sp $folder [dict merge $::rc_values [list \
            AMP $amplitude FREQ $frequency STOP 12n STEP 2p FILE $file]] [list $file]
    return $folder
}

test function-sine-rc {gain_db of a sine through a gain and an RC at two band centres} -body {
    set messages {}
    foreach {code centre} {1 2.45e9 3 2.35e9} {
        set folder [run_sine function_$code $centre 0.05 func.dat]
        set result [support::run_post function $folder [list CODE $code]]
        lappend messages [support::near "gain_db code $code" \
                [support::figure $result gain_db] [hand_rc_db $centre] 0.01]
    }
    support::report {*}$messages
} -result {}

# Two tones 100 MHz apart with different gains. The 100 ns after the
# settle time holds whole periods of both, so each code reads its own. The
# run is longer than the bench's 12 ns, so its end is given.
test function-code-selects-tone {code 1 reads the 2.45 GHz gain and code 3 the 2.35 GHz gain} -body {
    set folder [support::new_folder function_tones]
    set times [support::time_grid 104e-9 2e-12]
    set vin [support::tones $times {{0.1 2.45e9} {0.1 2.35e9}}]
    set vout [support::tones $times {{0.5 2.45e9 0.4} {0.2 2.35e9 -1.0}}]
    support::write_data [file join $folder func.dat] {time vin vout} [support::zip $times $vin $vout]
    support::report \
            [support::near "gain_db code 1" [support::figure \
                    [support::run_post function $folder {CODE 1} {-last 104e-9}] gain_db] \
                    [expr {20 * log10(10.0)}] 0.01] \
            [support::near "gain_db code 3" [support::figure \
                    [support::run_post function $folder {CODE 3} {-last 104e-9}] gain_db] \
                    [expr {20 * log10(4.0)}] 0.01]
} -result {}

# ------------------------------------------------------------------------------
# compression.tcl
# ------------------------------------------------------------------------------

# cubic.sp with one tone gives a fundamental of (a1 + 3/4 a3 A^2) A
proc hand_cubic_db {a1 a3 amplitude} {
    return [expr {20.0 * log10(2.0 * abs($a1 + 0.75 * $a3 * $amplitude ** 2))}]
}

proc run_cubic_tone {folder a1 a3 amplitude file} {
    support::ngspice_case cubic.sp $folder [list AMP1 $amplitude FREQ1 2.45e9 AMP2 0 \
            FREQ2 2.45e9 A1 $a1 A3 $a3 STOP 12n STEP 2p FILE $file] [list $file]
}

# a1 = 5 with a3 = -80 or 80 puts the gain change near 0.5 dB at -22 dBm
foreach {name a3 order} {compressive -80 {hi below lo} expansive 80 {hi above lo}} {
    test compression-$name "gain_change_db of a $name cubic, $order" -body {
        set folder [support::new_folder compression_$name]
        set amplitude_lo [support::emf -42]
        set amplitude_hi [support::emf -22]
        run_cubic_tone $folder 5 $a3 $amplitude_lo comp_lo.dat
        run_cubic_tone $folder 5 $a3 $amplitude_hi comp_hi.dat
        set result [support::run_post compression $folder]
        set lo [hand_cubic_db 5 $a3 $amplitude_lo]
        set hi [hand_cubic_db 5 $a3 $amplitude_hi]
        support::report \
                [expr {abs($hi - $lo) > 0.3 ? "" : "case changes the gain too little"}] \
                [support::near drive_lo_dbm [support::figure $result drive_lo_dbm] -42 0.002] \
                [support::near drive_hi_dbm [support::figure $result drive_hi_dbm] -22 0.002] \
                [support::near gain_lo_db [support::figure $result gain_lo_db] $lo 0.002] \
                [support::near gain_hi_db [support::figure $result gain_hi_db] $hi 0.002] \
                [support::near gain_change_db [support::figure $result gain_change_db] \
                        [expr {abs($hi - $lo)}] 0.002]
    } -result {}
}

# Gain 5 at the low drive and 4.5 at the high drive, at the given drives
proc compression_files {name drive_lo drive_hi} {
    set folder [support::new_folder $name]
    set times [support::time_grid 12e-9 2e-12]
    foreach file {comp_lo.dat comp_hi.dat} drive [list $drive_lo $drive_hi] gain {5.0 4.5} {
        set amplitude [support::emf $drive]
        set vin [support::tones $times [list [list $amplitude 2.45e9 0.3]]]
        set vout [support::tones $times [list [list [expr {$gain * $amplitude}] 2.45e9 2.0]]]
        support::write_data [file join $folder $file] {time vin vout} [support::zip $times $vin $vout]
    }
    return $folder
}

test compression-drives-measured {drives off nominal but inside 0.2 dB read as measured} -body {
    set result [support::run_post compression [compression_files compression_inside -42.15 -22.0]]
    support::report \
            [support::near drive_lo_dbm [support::figure $result drive_lo_dbm] -42.15 0.002] \
            [support::near drive_hi_dbm [support::figure $result drive_hi_dbm] -22.0 0.002] \
            [support::near gain_change_db [support::figure $result gain_change_db] \
                    [expr {20.0 * log10(5.0 / 4.5)}] 0.002]
} -result {}

test compression-equal-drives {two runs at -42 dBm fail} -body {
    support::failure [support::run_post compression [compression_files compression_equal -42 -42]]
} -result {1 1}

test compression-both-off {drives 20 dB apart but both 10 dB low or high fail} -body {
    list [support::failure [support::run_post compression [compression_files compression_low -52 -32]]] \
            [support::failure [support::run_post compression [compression_files compression_high -32 -12]]]
} -result {{1 1} {1 1}}

test compression-swapped {the high drive in the low run, or a high run 20 dB below the low one, fails} -body {
    list [support::failure [support::run_post compression [compression_files compression_swapped -22 -42]]] \
            [support::failure [support::run_post compression [compression_files compression_below -42 -62]]]
} -result {{1 1} {1 1}}

test compression-tolerance {a low drive 0.3 dB off, or a step of 20.3 or 19.7 dB, fails} -body {
    lmap {drive_lo drive_hi} {-42.3 -22.3 -42.0 -21.7 -42.0 -22.3} {
        support::failure [support::run_post compression \
                [compression_files compression_tolerance $drive_lo $drive_hi]]
    }
} -result {{1 1} {1 1} {1 1}}

test compression-printed-nothing {a failed drive check prints no figure} -body {
    set result [support::run_post compression [compression_files compression_silent -42 -42]]
    list [expr {[dict get $result status] != 0}] [dict size [dict get $result figures]]
} -result {1 0}

# ------------------------------------------------------------------------------
# iip3.tcl
# ------------------------------------------------------------------------------

# Two tones of amplitude A through a1 v + a3 v^3 give each fundamental
# (a1 + 9/4 a3 A^2) A and each third-order product 3/4 |a3| A^3
proc hand_cubic_iip3 {a1 a3 dbm} {
    set amplitude [support::emf $dbm]
    set fundamental [expr {abs($a1 + 2.25 * $a3 * $amplitude ** 2) * $amplitude}]
    set product [expr {0.75 * abs($a3) * $amplitude ** 3}]
    return [expr {$dbm + 10.0 * log10($fundamental / $product)}]
}

test iip3-cubic {iip3_dbm of a memoryless cubic at -35 and -30 dBm a tone} -body {
    set a1 5.0
    set a3 -20.0
    set folder [support::new_folder iip3_cubic]
    foreach file {iip3_low.dat iip3_high.dat} dbm {-35 -30} {
        set amplitude [support::emf $dbm]
        support::ngspice_case cubic.sp $folder [list AMP1 $amplitude FREQ1 2.43e9 \
                AMP2 $amplitude FREQ2 2.47e9 A1 $a1 A3 $a3 STOP 110n STEP 2p FILE $file] $file
    }
    set result [support::run_post iip3 $folder {} {-settle 4e-9}]
    set intercept [expr {10.0 * log10(4.0 / 3.0 * abs($a1 / $a3) / 800.0 / 1e-3)}]
    support::report \
            [support::near pin_low_dbm [support::figure $result pin_low_dbm] -35 0.002] \
            [support::near pin_high_dbm [support::figure $result pin_high_dbm] -30 0.002] \
            [support::near iip3_dbm [support::figure $result iip3_dbm] [hand_cubic_iip3 $a1 $a3 -35] 0.02] \
            [support::near iip3_high_level_dbm [support::figure $result iip3_high_level_dbm] \
                    [hand_cubic_iip3 $a1 $a3 -30] 0.02] \
            [support::near "iip3_dbm against the small-signal intercept" \
                    [support::figure $result iip3_dbm] $intercept 0.2] \
            [support::near im3_slope [support::figure $result im3_slope] 3.0 0.01]
} -result {}

# Two levels, step dB apart, through gains of 5 at 2.43 GHz and 4 at
# 2.47 GHz. At the low level the products are lower and upper dB below
# the fundamental next to each, and each then rises by its own slope. With
# balance, the upper tone at the input is that many dB weaker.
proc two_tone_files {name pin step lower upper {slope_lower 3.0} {slope_upper 3.0} {balance 0.0}} {
    set folder [support::new_folder $name]
    set times [support::time_grid 110e-9 2e-12]
    set base [support::emf $pin]
    foreach file {iip3_low.dat iip3_high.dat} rise [list 0.0 $step] {
        set amplitude [support::emf [expr {$pin + $rise}]]
        set weaker [expr {$amplitude * 10.0 ** (-$balance / 20.0)}]
        set vin [support::tones $times [list [list $amplitude 2.43e9] [list $weaker 2.47e9 0.5]]]
        set vout [support::tones $times [list \
                [list [expr {5.0 * $amplitude}] 2.43e9 1.0] [list [expr {4.0 * $amplitude}] 2.47e9 -1.0] \
                [list [expr {5.0 * $base * 10.0 ** (($lower + $slope_lower * $rise) / 20.0)}] 2.39e9 0.3] \
                [list [expr {4.0 * $base * 10.0 ** (($upper + $slope_upper * $rise) / 20.0)}] 2.51e9 2.0]]]
        support::write_data [file join $folder $file] {time vin vout} [support::zip $times $vin $vout]
    }
    return $folder
}

# At -35 dBm a tone, products 40 and 50 dB below put the worse side's
# intercept at -15 dBm and the other's at -10 dBm
foreach {name lower upper} {lower-worse -40 -50 upper-worse -50 -40} {
    test iip3-$name "the worse side sets iip3_dbm when the $name" -body {
        set result [support::run_post iip3 [two_tone_files iip3_$name -35 5 $lower $upper]]
        support::report \
                [support::near iip3_dbm [support::figure $result iip3_dbm] -15 0.01] \
                [support::near iip3_high_level_dbm [support::figure $result iip3_high_level_dbm] -15 0.01] \
                [support::near im3_lo_dbc [support::figure $result im3_lo_dbc] $lower 0.01] \
                [support::near im3_hi_dbc [support::figure $result im3_hi_dbc] $upper 0.01]
    } -result {}
}

test iip3-measured-input {levels of -33.7 and -27.7 dBm read as measured and move the intercept} -body {
    set result [support::run_post iip3 [two_tone_files iip3_measured -33.7 6 -40 -40]]
    support::report \
            [support::near pin_low_dbm [support::figure $result pin_low_dbm] -33.7 0.002] \
            [support::near pin_high_dbm [support::figure $result pin_high_dbm] -27.7 0.002] \
            [support::near iip3_dbm [support::figure $result iip3_dbm] -13.7 0.01] \
            [support::near im3_slope [support::figure $result im3_slope] 3.0 0.005]
} -result {}

# Slopes inside 3 +- 0.2 on both sides. The one further from 3 is printed.
# Both sides meet at -15 dBm at the low level, and at the high level each
# intercept moves by 5 (3 - slope) / 2 dB.
foreach {name slope_lower slope_upper worse high_level} {
    lower-further 3.15 2.95 3.15 -15.375
    upper-further 3.05 2.85 2.85 -15.125
} {
    test iip3-slope-$name "im3_slope is the side further from 3 when the $name" -body {
        set result [support::run_post iip3 [two_tone_files iip3_slope_$name -35 5 \
                -40 -40 $slope_lower $slope_upper]]
        support::report \
                [support::near im3_slope [support::figure $result im3_slope] $worse 0.005] \
                [support::near im3_slope_lo [support::figure $result im3_slope_lo] $slope_lower 0.005] \
                [support::near im3_slope_hi [support::figure $result im3_slope_hi] $slope_upper 0.005] \
                [support::near iip3_dbm [support::figure $result iip3_dbm] -15 0.005] \
                [support::near iip3_high_level_dbm [support::figure $result iip3_high_level_dbm] \
                        $high_level 0.005]
    } -result {}
}

test iip3-slope-wrong {a slope outside 3 +- 0.2 on either side, or of 2 on both, fails} -body {
    lmap {slope_lower slope_upper} {3.3 3.0 3.0 2.7 2.0 2.0 3.0 3.25} {
        support::failure [support::run_post iip3 [two_tone_files iip3_slope_wrong -35 5 \
                -40 -40 $slope_lower $slope_upper]]
    }
} -result {{1 1} {1 1} {1 1} {1 1}}

test iip3-equal-levels {two runs at one level, or levels 2 dB apart, fail} -body {
    list [support::failure [support::run_post iip3 [two_tone_files iip3_equal -35 0 -40 -40]]] \
            [support::failure [support::run_post iip3 [two_tone_files iip3_close -35 2 -40 -40]]]
} -result {{1 1} {1 1}}

test iip3-tone-mean {tones 0.15 dB apart read as their mean in dB} -body {
    set result [support::run_post iip3 [two_tone_files iip3_mean -35 5 -40 -40 3.0 3.0 0.15]]
    support::report \
            [support::near pin_low_dbm [support::figure $result pin_low_dbm] -35.075 0.002] \
            [support::near pin_high_dbm [support::figure $result pin_high_dbm] -30.075 0.002] \
            [support::near iip3_dbm [support::figure $result iip3_dbm] -15.075 0.005]
} -result {}

test iip3-unbalanced {tones 0.5 dB apart at the input fail} -body {
    support::failure [support::run_post iip3 [two_tone_files iip3_unbalanced -35 5 \
            -40 -40 3.0 3.0 0.5]]
} -result {1 1}

test iip3-pin-refused {the input level comes from vin, so a -pin option is refused} -body {
    support::failure [support::run_post iip3 [two_tone_files iip3_pin -35 5 -40 -40] {} {-pin -30}]
} -result {1 1}

test iip3-short-window {a settle time that leaves less than 100 ns of the 110 ns run fails} -body {
    set result [support::run_post iip3 [two_tone_files iip3_short -35 5 -40 -40] {} {-settle 15e-9}]
    list {*}[support::failure $result] [regexp {no whole window} [dict get $result stderr]]
} -result {1 1 1}

test iip3-short-run {a 90 ns run in either file fails on its end} -body {
    lmap short {iip3_low.dat iip3_high.dat} {
        set folder [two_tone_files iip3_short_run -35 5 -40 -40]
        set times [support::time_grid 90e-9 2e-12]
        set values [support::tones $times {{0.1 2.43e9} {0.1 2.47e9}}]
        support::write_data [file join $folder $short] {time vin vout} [support::zip $times $values $values]
        set result [support::run_post iip3 $folder]
        list {*}[support::failure $result] [regexp "$short ends at" [dict get $result stderr]]
    }
} -result {{1 1 1} {1 1 1}}

# ------------------------------------------------------------------------------
# power.tcl
# ------------------------------------------------------------------------------

# 20 mA for the first 15 ns, then 5 mA + 2e5 A/s (t - 40 ns) with a
# 2.45 GHz ripple. The last 20 ns of 60 ns average 5 mA + 2e5 * 10 ns.
# The pair takes 0.6 of it and the buffer 0.3, so the bias keeps 0.7 mA.
# The run is shorter than the bench's 200 ns, so its end is given.
set power_span {-last 60e-9}
proc power_file {name sign} {
    set folder [support::new_folder $name]
    set times [support::time_grid 60e-9 5e-12]
    set values {}
    foreach t $times {
        if {$t < 15e-9} {
            set current 20e-3
        } else {
            set current [expr {5e-3 + 2e5 * ($t - 40e-9) + 1e-3 * sin(2 * acos(-1) * 2.45e9 * $t)}]
        }
        lappend values [expr {$sign * $current}]
        lappend pair [expr {0.6 * $sign * $current}]
        lappend buffer [expr {0.3 * $sign * $current}]
    }
    support::write_data [file join $folder power.dat] {time isupply ipair ibuffer} \
            [support::zip $times $values $pair $buffer]
    return $folder
}

test power-known-mean {power_mw and idd_ma of a known current at two supplies} -body {
    set folder [power_file power 1]
    set messages {}
    foreach vdd {1.8 1.62} {
        set result [support::run_post power $folder [list VDD $vdd CORNER tt] $power_span]
        lappend messages \
                [support::near "power_mw at $vdd V" [support::figure $result power_mw] [expr {7.0 * $vdd}] 0.005] \
                [support::near "idd_ma at $vdd V" [support::figure $result idd_ma] 7.0 0.003] \
                [support::near "pair_ma at $vdd V" [support::figure $result pair_ma] 4.2 0.003] \
                [support::near "buffer_ma at $vdd V" [support::figure $result buffer_ma] 2.1 0.003] \
                [support::near "bias_ma at $vdd V" [support::figure $result bias_ma] 0.7 0.003]
    }
    support::report {*}$messages
} -result {}

test power-block-column-missing {a power.dat without the buffer's current fails} -body {
    set folder [support::new_folder power_nobuffer]
    set times [support::time_grid 60e-9 5e-12]
    support::write_data [file join $folder power.dat] {time isupply ipair} \
            [support::zip $times [lmap t $times {expr {5e-3}}] [lmap t $times {expr {3e-3}}]]
    support::failure [support::run_post power $folder {VDD 1.8} $power_span]
} -result {1 1}

test power-negative {a supply current of the wrong sign fails} -body {
    support::failure [support::run_post power [power_file power_negative -1] {VDD 1.8} $power_span]
} -result {1 1}

test power-vdd-missing {power.tcl fails without SIGNOFF_VDD} -body {
    support::failure [support::run_post power [power_file power_novdd 1] {} $power_span]
} -result {1 1}

test power-short-run {a run shorter than 20 ns fails} -body {
    set folder [support::new_folder power_short]
    set times [support::time_grid 15e-9 5e-12]
    set currents [lmap t $times {expr {5e-3}}]
    support::write_data [file join $folder power.dat] {time isupply ipair ibuffer} \
            [support::zip $times $currents $currents $currents]
    set result [support::run_post power $folder {VDD 1.8} {-last 15e-9}]
    list {*}[support::failure $result] [regexp {shorter than the averaging span} [dict get $result stderr]]
} -result {1 1 1}

# ------------------------------------------------------------------------------
# startup.tcl
# ------------------------------------------------------------------------------

# Ramp ends at 1 us. i_bias rises as 1 mA (1 - exp(-x/tau_i)) and the
# body offset decays as 0.3 V exp(-x/tau_b), x = t - 1 us, run from the
# first uic step (10 ps) to 5 us as the bench writes it.
# The current is within 1% after x = -tau_i ln(0.01 (1 - e) + e) with
# e = exp(-4 us/tau_i), and the body is within 5 mV after tau_b ln(60).
proc startup_file {name tau_current tau_body {columns {time i_bias vb_1 vs_1}}} {
    set folder [support::new_folder $name]
    set times [lreplace [support::time_grid 5e-6 1e-9] 0 0 1e-11]
    set rows {}
    foreach t $times {
        set x [expr {max(0.0, $t - 1e-6)}]
        set current [expr {1e-3 * (1.0 - exp(-$x / $tau_current))}]
        set source [expr {0.4 * min(1.0, $t / 1e-6)}]
        set body [expr {$source + 0.3 * exp(-$x / $tau_body)}]
        lappend rows [lrange [list $t $current $body $source] 0 [expr {[llength $columns] - 1}]]
    }
    support::write_data [file join $folder startup.dat] $columns $rows
    return $folder
}

proc current_settle {tau} {
    set tail [expr {exp(-4e-6 / $tau)}]
    return [expr {-$tau * log(0.01 * (1.0 - $tail) + $tail)}]
}

test startup-current-last {settle_us is the current's time when it settles last} -body {
    set folder [startup_file startup_current 0.2e-6 0.1e-6]
    set result [support::run_post startup $folder {} {-ramp 1e-6}]
    support::near settle_us [support::figure $result settle_us] [expr {1e6 * [current_settle 0.2e-6]}] 0.003
} -result {}

test startup-body-last {settle_us is the body's time when it settles last} -body {
    set folder [startup_file startup_body 0.2e-6 0.4e-6]
    set result [support::run_post startup $folder {} {-ramp 1e-6}]
    support::near settle_us [support::figure $result settle_us] [expr {1e6 * 0.4e-6 * log(60.0)}] 0.003
} -result {}

test startup-inside {signals inside their tolerance after the ramp give 0} -body {
    set folder [support::new_folder startup_inside]
    set times [lreplace [support::time_grid 5e-6 1e-9] 0 0 1e-11]
    set rows [lmap t $times {list $t 1e-3 0.401 0.4}]
    support::write_data [file join $folder startup.dat] {time i_bias vb_1 vs_1} $rows
    support::figure [support::run_post startup $folder {} {-ramp 1e-6}] settle_us
} -result 0

test startup-from-zero {a run written from 0, as without uic, fails on its first point} -body {
    set folder [support::new_folder startup_zero]
    set times [support::time_grid 5e-6 1e-9]
    support::write_data [file join $folder startup.dat] {time i_bias vb_1 vs_1} \
            [lmap t $times {list $t 1e-3 0.401 0.4}]
    set result [support::run_post startup $folder {} {-ramp 1e-6}]
    list {*}[support::failure $result] [regexp {starts at 0.0, expected 1e-11} [dict get $result stderr]]
} -result {1 1 1}

test startup-never-settles {a body still off its source at the last sample fails} -body {
    set folder [startup_file startup_never 0.2e-6 10e-6]
    support::failure [support::run_post startup $folder {} {-ramp 1e-6}]
} -result {1 1}

test startup-unpaired {a body without its source, or an unknown column, fails} -body {
    list [support::failure [support::run_post startup \
                    [startup_file startup_unpaired 0.2e-6 0.1e-6 {time i_bias vb_1 vs_2}] {} {-ramp 1e-6}]] \
            [support::failure [support::run_post startup \
                    [startup_file startup_unknown 0.2e-6 0.1e-6 {time i_bias vx_1 vs_1}] {} {-ramp 1e-6}]]
} -result {{1 1} {1 1}}

test startup-ramp-required {startup.tcl fails without the ramp end, or with one after the run} -body {
    set folder [startup_file startup_noramp 0.2e-6 0.1e-6]
    list [support::failure [support::run_post startup $folder]] \
            [support::failure [support::run_post startup $folder {} {-ramp 6e-6}]]
} -result {{1 1} {1 1}}

if {![info exists ::support::driver]} {
    tcltest::cleanupTests
    support::remove_scratch
}
