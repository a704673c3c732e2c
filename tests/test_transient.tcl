# ------------------------------------------------------------------------------
# test_transient.tcl    Transient gain, compression, IIP3, power and start-up
# ------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] support.tcl]
namespace import ::tcltest::test

set pi [expr {acos(-1.0)}]

# ------------------------------------------------------------------------------
# function.tcl
# ------------------------------------------------------------------------------

# sine_rc.sp: gain G, then R C with wRC = 1 at 2.45 GHz, so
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

# Two tones 100 MHz apart with different gains; 100 ns after the
# settle time holds whole periods of both, so each code reads its own
test function-code-selects-tone {code 1 reads the 2.45 GHz gain and code 3 the 2.35 GHz gain} -body {
    set folder [support::new_folder function_tones]
    set times [support::time_grid 104e-9 2e-12]
    set vin [support::tones $times {{0.1 2.45e9} {0.1 2.35e9}}]
    set vout [support::tones $times {{0.5 2.45e9 0.4} {0.2 2.35e9 -1.0}}]
    support::write_data [file join $folder func.dat] {time vin vout} [support::zip $times $vin $vout]
    support::report \
            [support::near "gain_db code 1" [support::figure [support::run_post function $folder {CODE 1}] gain_db] \
                    [expr {20 * log10(10.0)}] 0.01] \
            [support::near "gain_db code 3" [support::figure [support::run_post function $folder {CODE 3}] gain_db] \
                    [expr {20 * log10(4.0)}] 0.01]
} -result {}

# ------------------------------------------------------------------------------
# compression.tcl
# ------------------------------------------------------------------------------

# cubic.sp with one tone: the fundamental is (a1 + 3/4 a3 A^2) A
proc hand_cubic_db {a1 a3 amplitude} {
    return [expr {20.0 * log10(2.0 * abs($a1 + 0.75 * $a3 * $amplitude ** 2))}]
}

proc run_cubic_tone {folder a1 a3 amplitude file} {
    support::ngspice_case cubic.sp $folder [list AMP1 $amplitude FREQ1 2.45e9 AMP2 0 \
            FREQ2 2.45e9 A1 $a1 A3 $a3 STOP 12n STEP 2p FILE $file] [list $file]
}

foreach {name a3 order} {compressive -20 {hi below lo} expansive 20 {hi above lo}} {
    test compression-$name "gain_change_db of a $name cubic, $order" -body {
        set folder [support::new_folder compression_$name]
        run_cubic_tone $folder 5 $a3 0.01 comp_lo.dat
        run_cubic_tone $folder 5 $a3 0.1 comp_hi.dat
        set result [support::run_post compression $folder]
        set lo [hand_cubic_db 5 $a3 0.01]
        set hi [hand_cubic_db 5 $a3 0.1]
        support::report \
                [support::near gain_lo_db [support::figure $result gain_lo_db] $lo 0.002] \
                [support::near gain_hi_db [support::figure $result gain_hi_db] $hi 0.002] \
                [support::near gain_change_db [support::figure $result gain_change_db] \
                        [expr {abs($hi - $lo)}] 0.002]
    } -result {}
}

# ------------------------------------------------------------------------------
# iip3.tcl
# ------------------------------------------------------------------------------

# Two tones of amplitude A through a1 v + a3 v^3: each fundamental is
# (a1 + 9/4 a3 A^2) A and each third-order product 3/4 |a3| A^3. The
# per-tone power of an EMF of amplitude A in 100 ohm is A^2 / 800 ohm.
test iip3-cubic {iip3_dbm of a memoryless cubic with a known intercept} -body {
    set a1 5.0
    set a3 -20.0
    set amplitude 0.05
    set folder [support::new_folder iip3_cubic]
    support::ngspice_case cubic.sp $folder [list AMP1 $amplitude FREQ1 2.43e9 \
            AMP2 $amplitude FREQ2 2.47e9 A1 $a1 A3 $a3 STOP 110n STEP 2p FILE iip3.dat] iip3.dat
    set pin [expr {10.0 * log10($amplitude ** 2 / 800.0 / 1e-3)}]
    set result [support::run_post iip3 $folder {} [list -pin $pin -settle 4e-9]]
    set fundamental [expr {abs($a1 + 2.25 * $a3 * $amplitude ** 2) * $amplitude}]
    set product [expr {0.75 * abs($a3) * $amplitude ** 3}]
    set exact [expr {$pin + 10.0 * log10($fundamental / $product)}]
    set intercept [expr {10.0 * log10(4.0 / 3.0 * abs($a1 / $a3) / 800.0 / 1e-3)}]
    support::report \
            [support::near iip3_dbm [support::figure $result iip3_dbm] $exact 0.02] \
            [support::near "iip3_dbm against the small-signal intercept" \
                    [support::figure $result iip3_dbm] $intercept 0.2]
} -result {}

# Fundamentals of 0.5 V; products 40 and 50 dB below on either side
proc two_tone_file {name lower upper} {
    set folder [support::new_folder $name]
    set times [support::time_grid 150e-9 2e-12]
    set vin [support::tones $times {{0.1 2.43e9} {0.1 2.47e9}}]
    set vout [support::tones $times [list {0.5 2.43e9} {0.5 2.47e9 1.0} \
            [list $lower 2.39e9 0.3] [list $upper 2.51e9 2.0]]]
    support::write_data [file join $folder iip3.dat] {time vin vout} [support::zip $times $vin $vout]
    return $folder
}

foreach {name lower upper worse} {lower-worse 5e-3 1.58114e-3 40 upper-worse 1.58114e-3 5e-3 40} {
    test iip3-$name "the worse side sets iip3_dbm when the $name" -body {
        set folder [two_tone_file iip3_$name $lower $upper]
        set result [support::run_post iip3 $folder {} {-pin -30}]
        support::report \
                [support::near iip3_dbm [support::figure $result iip3_dbm] [expr {-30 + $worse / 2.0}] 0.02] \
                [support::near im3_lo_dbc [support::figure $result im3_lo_dbc] \
                        [expr {20 * log10($lower / 0.5)}] 0.05] \
                [support::near im3_hi_dbc [support::figure $result im3_hi_dbc] \
                        [expr {20 * log10($upper / 0.5)}] 0.05]
    } -result {}
}

test iip3-pin-required {iip3.tcl fails without the input power} -body {
    set folder [two_tone_file iip3_nopin 5e-3 5e-3]
    support::failure [support::run_post iip3 $folder]
} -result {1 1}

test iip3-short-window {less than 100 ns after the settle time fails} -body {
    set folder [support::new_folder iip3_short]
    set times [support::time_grid 90e-9 2e-12]
    set values [support::tones $times {{0.1 2.43e9} {0.1 2.47e9}}]
    support::write_data [file join $folder iip3.dat] {time vin vout} [support::zip $times $values $values]
    support::failure [support::run_post iip3 $folder {} {-pin -30}]
} -result {1 1}

# ------------------------------------------------------------------------------
# power.tcl
# ------------------------------------------------------------------------------

# 20 mA for the first 15 ns, then 5 mA + 2e5 A/s (t - 40 ns) with a
# 2.45 GHz ripple; the last 20 ns of 60 ns average 5 mA + 2e5 * 10 ns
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
    }
    support::write_data [file join $folder power.dat] {time isupply} [support::zip $times $values]
    return $folder
}

test power-known-mean {power_mw and idd_ma of a known current at two supplies} -body {
    set folder [power_file power 1]
    set messages {}
    foreach vdd {1.8 1.62} {
        set result [support::run_post power $folder [list VDD $vdd CORNER tt]]
        lappend messages \
                [support::near "power_mw at $vdd V" [support::figure $result power_mw] [expr {7.0 * $vdd}] 0.005] \
                [support::near "idd_ma at $vdd V" [support::figure $result idd_ma] 7.0 0.003]
    }
    support::report {*}$messages
} -result {}

test power-negative {a supply current of the wrong sign fails} -body {
    support::failure [support::run_post power [power_file power_negative -1] {VDD 1.8}]
} -result {1 1}

test power-vdd-missing {power.tcl fails without SIGNOFF_VDD} -body {
    support::failure [support::run_post power [power_file power_novdd 1] {}]
} -result {1 1}

test power-short-run {a run shorter than 20 ns fails} -body {
    set folder [support::new_folder power_short]
    set times [support::time_grid 15e-9 5e-12]
    support::write_data [file join $folder power.dat] {time isupply} \
            [support::zip $times [lmap t $times {expr {5e-3}}]]
    support::failure [support::run_post power $folder {VDD 1.8}]
} -result {1 1}

# ------------------------------------------------------------------------------
# startup.tcl
# ------------------------------------------------------------------------------

# Ramp ends at 1 us. i_bias rises as 1 mA (1 - exp(-x/tau_i)) and the
# body offset decays as 0.3 V exp(-x/tau_b), x = t - 1 us, run to 5 us.
# The current is within 1% after x = -tau_i ln(0.01 (1 - e) + e) with
# e = exp(-4 us/tau_i); the body is within 5 mV after tau_b ln(60).
proc startup_file {name tau_current tau_body {columns {time i_bias vb_1 vs_1}}} {
    set folder [support::new_folder $name]
    set times [support::time_grid 5e-6 1e-9]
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
    set times [support::time_grid 3e-6 1e-9]
    set rows [lmap t $times {list $t 1e-3 0.401 0.4}]
    support::write_data [file join $folder startup.dat] {time i_bias vb_1 vs_1} $rows
    support::figure [support::run_post startup $folder {} {-ramp 1e-6}] settle_us
} -result 0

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
