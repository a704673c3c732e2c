# ------------------------------------------------------------------------------
# test_rf.tcl    Unit tests of the shared RF procedures
# ------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] support.tcl]
source [file join $::support::scripts rf.tcl]
package require math::fourier
namespace import ::tcltest::test

# Data file in a scratch folder
proc write_text {name text} {
    set folder [support::new_folder $name]
    set path [file join $folder data.dat]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

set good_text " frequency S_1_1 S_1_1 gain\n 1.0e9 0.5 -0.25 2.0\n 2.0e9 0.4 0.1 3.0\n"

# ------------------------------------------------------------------------------
# Input impedance
# ------------------------------------------------------------------------------

test zin-example {gm 21.8 mS, Cgs 400 fF, Ls 0.92 nH give 50.1 ohm} -body {
    support::near zin [rf::zin_real 21.8e-3 400e-15 0.92e-9] 50.1 0.1
} -result {}

test zin-scales {zin follows gm*Ls/Cgs, not its inverse or a doubled value} -body {
    support::near zin [rf::zin_real 10e-3 100e-15 1e-9] 100.0 1e-9
} -result {}

test zin-missing {a missing value is an error} -body {
    list [catch {rf::zin_real 21.8e-3 400e-15}] [catch {rf::zin_real 21.8e-3 400e-15 ""}] \
            [catch {rf::zin_real}]
} -result {1 1 1}

test zin-non-numeric {a non-numeric value is an error} -body {
    list [catch {rf::zin_real 21.8m 400e-15 0.92e-9}] [catch {rf::zin_real 21.8e-3 abc 0.92e-9}] \
            [catch {rf::zin_real 21.8e-3 400e-15 nan}] [catch {rf::zin_real 21.8e-3 0 0.92e-9}]
} -result {1 1 1 1}

# ------------------------------------------------------------------------------
# Reader
# ------------------------------------------------------------------------------

test read-good {real and complex columns come back by name} -body {
    set table [rf::read_data [write_text read_good $good_text]]
    list [dict get $table scale] [dict get $table names] [rf::column $table S_1_1 complex] \
            [rf::column $table gain]
} -result {frequency {frequency S_1_1 gain} {{0.5 -0.25} {0.4 0.1}} {2.0 3.0}}

test read-wrong-kind {asking a complex column for real values is an error} -body {
    set table [rf::read_data [write_text read_kind $good_text]]
    list [catch {rf::column $table S_1_1 real}] [catch {rf::column $table absent}]
} -result {1 1}

test read-missing {a missing file is an error} -body {
    list [catch {rf::read_data [file join [support::scratch] no_such.dat]} message] \
            [string match *missing* $message]
} -result {1 1}

test read-empty {an empty file and a header alone are errors} -body {
    list [catch {rf::read_data [write_text read_empty ""]}] \
            [catch {rf::read_data [write_text read_blank "\n  \n"]}] \
            [catch {rf::read_data [write_text read_header " frequency gain\n"]}]
} -result {1 1 1}

test read-field-count {a short or long row is an error} -body {
    list [catch {rf::read_data [write_text read_short " frequency gain\n 1e9 2\n 2e9\n"]}] \
            [catch {rf::read_data [write_text read_long " frequency gain\n 1e9 2 3\n"]}]
} -result {1 1}

test read-non-number {a word, nan, inf, a comma or a unit suffix is an error} -body {
    lmap field {abc nan inf -inf 1,5 2.5m 0x10} {
        catch {rf::read_data [write_text read_word " frequency gain\n 1e9 $field\n"]}
    }
} -result {1 1 1 1 1 1 1}

test read-no-header {a file without names is an error} -body {
    catch {rf::read_data [write_text read_noheader " 1e9 2\n 2e9 3\n"]}
} -result 1

test read-scale-order {a decreasing scale is an error} -body {
    catch {rf::read_data [write_text read_order " time v\n 2e-9 1\n 1e-9 2\n"]}
} -result 1

# ------------------------------------------------------------------------------
# Sweep ends
# ------------------------------------------------------------------------------

test span-exact {a sweep from its promised first to last value passes} -body {
    list [rf::check_span {1.8e9 2.5e9 3.2e9} 1.8e9 3.2e9 sp.dat] \
            [rf::check_span {0.0 6e-9 1.2e-8} 0 12e-9 func.dat]
} -result {3 3}

test span-rounding {ends as wrdata writes them, to nine or eleven digits, pass} -body {
    list [rf::check_span {1.00000000e+08 5e9 1.00000000e+10} 0.1e9 10e9 stab.dat] \
            [rf::check_span {1.0000000000e+08 5e9 9.9999999999e+09} 0.1e9 10e9 stab.dat] \
            [rf::check_span {0.00000000e+00 1e-7 2.00000000e-07} 0 200e-9 power.dat]
} -result {3 3 3}

test span-one-step-off {one step short at either end of each kind of sweep fails} -body {
    list [catch {rf::check_span {1.8e9 3.195e9} 1.8e9 3.2e9 sp.dat}] \
            [catch {rf::check_span {1.805e9 3.2e9} 1.8e9 3.2e9 sp.dat}] \
            [catch {rf::check_span {0.1e9 9.772e9} 0.1e9 10e9 stab.dat}] \
            [catch {rf::check_span {0.1023e9 10e9} 0.1e9 10e9 stab.dat}] \
            [catch {rf::check_span {0 11.998e-9} 0 12e-9 func.dat}] \
            [catch {rf::check_span {2e-12 12e-9} 0 12e-9 func.dat}]
} -result {1 1 1 1 1 1}

test span-wider {a sweep that runs past either promised end fails} -body {
    list [catch {rf::check_span {1.7e9 3.2e9} 1.8e9 3.2e9 sp.dat}] \
            [catch {rf::check_span {1.8e9 3.3e9} 1.8e9 3.2e9 sp.dat}]
} -result {1 1}

test span-messages {the message names the file, the end and both values} -body {
    list [catch {rf::check_span {2.35e9 2.45e9} 2.35e9 2.55e9 noise_quiet_wells.dat} message] $message \
            [catch {rf::check_span {4e-9 12e-9} 0 12e-9 comp_hi.dat} message] $message
} -result {1 {noise_quiet_wells.dat ends at 2450000000.0, expected 2550000000.0} 1 {comp_hi.dat starts at 4e-9, expected 0.0}}

test span-errors {one point, no points, a falling promise or a non-number is an error} -body {
    list [catch {rf::check_span {1e9} 1e9 2e9 one.dat}] [catch {rf::check_span {} 1e9 2e9 none.dat}] \
            [catch {rf::check_span {1e9 2e9} 2e9 1e9 falling.dat}] \
            [catch {rf::check_span {1e9 x} 1e9 2e9 word.dat}] [catch {rf::check_span {1e9 2e9} 1e9 "" empty.dat}]
} -result {1 1 1 1 1}

test span-tolerance {a stated tolerance replaces the default, which is 1e-6 of the larger end} -body {
    list [catch {rf::check_span {0 12.0001e-9} 0 12e-9 func.dat}] \
            [catch {rf::check_span {0 12.00001e-9} 0 12e-9 func.dat}] \
            [catch {rf::check_span {0 12.0001e-9} 0 12e-9 func.dat 1e-4}]
} -result {1 0 0}

# ------------------------------------------------------------------------------
# Arithmetic
# ------------------------------------------------------------------------------

test complex-arithmetic {product, quotient and magnitude} -body {
    support::digits [list [rf::cmul {1 2} {3 -1}] [rf::cdiv {5 5} {1 2}] [rf::cabs {3 -4}] \
            [catch {rf::cdiv {1 0} {0 0}}]]
} -result {{5 5} {3 -1} 5 1}

test complex-sum-difference {sum, difference, real scaling and conjugate, and an error for an empty subtrahend} -body {
    support::digits [list [rf::cadd {1 2} {3 -1}] [rf::csub {1 2} {3 -1}] [rf::cscale {1 -2} 0.5] \
            [rf::conj {1 2}] [catch {rf::csub {1 2} {}}]]
} -result {{4 1} {-2 3} {0.5 -1} {1 -2} 1}

test decibels {dB of amplitude and power ratios, and of zero} -body {
    list [rf::db20 10] [rf::db10 10] [catch {rf::db20 0}] [catch {rf::db10 -1}]
} -result {20.0 10.0 1 1}

test interpolation {linear inside, exact at ends, error outside} -body {
    set xs {1.0 2.0 4.0}
    set ys {10.0 20.0 0.0}
    list [rf::interp $xs $ys 1.5] [rf::interp $xs $ys 3.0] [rf::interp $xs $ys 4.0] \
            [catch {rf::interp $xs $ys 4.5}] [catch {rf::interp $xs $ys 0.5}]
} -result {15.0 10.0 0.0 1 1}

test interpolation-complex {real and imaginary parts are interpolated apart} -body {
    support::digits [rf::interp_complex {1e9 2e9} {{1.0 -2.0} {3.0 4.0}} 1.25e9]
} -result {1.5 -0.5}

test band-centres {one centre per code, written 1 or 1.0; other codes are errors} -body {
    list [lmap code {0 1 2 3} {rf::band_centre $code}] [lmap code {0.0 1.0 2.0 3.0} {rf::band_centre $code}] \
            [catch {rf::band_centre 4}] [catch {rf::band_centre -1.0}] [catch {rf::band_centre ""}] \
            [catch {rf::band_centre 1.5}] [catch {rf::band_centre one}]
} -result {{2.55e9 2.45e9 2.40e9 2.35e9} {2.55e9 2.45e9 2.40e9 2.35e9} 1 1 1 1 1}

# ------------------------------------------------------------------------------
# Mixed mode and K
# ------------------------------------------------------------------------------

# One unit entry, the rest zero
proc unit_four_port {i j {value {1.0 0.0}}} {
    set matrix [dict create]
    foreach a {1 2 3 4} {
        foreach b {1 2 3 4} {
            dict set matrix "$a $b" {0.0 0.0}
        }
    }
    dict set matrix "$i $j" $value
    return $matrix
}

test mixed-mode-signs {S31 and S42 add to Sdd21, S32 and S41 subtract; all add to Scc21} -body {
    support::digits [lmap entry {{3 1} {3 2} {4 1} {4 2}} {
        lassign $entry i j
        set matrix [unit_four_port $i $j]
        list [lindex [rf::mixed_mode $matrix dd] 1 0] [lindex [rf::mixed_mode $matrix cc] 1 0]
    }]
} -result {{{0.5 0} {0.5 0}} {{-0.5 0} {0.5 0}} {{-0.5 0} {0.5 0}} {{0.5 0} {0.5 0}}}

test mixed-mode-positions {S11 lands in m11, S13 in m12, S33 in m22} -body {
    support::digits [list [lindex [rf::mixed_mode [unit_four_port 1 1] dd] 0 0] \
            [lindex [rf::mixed_mode [unit_four_port 1 3] dd] 0 1] \
            [lindex [rf::mixed_mode [unit_four_port 3 3] dd] 1 1] \
            [lindex [rf::mixed_mode [unit_four_port 3 3] dd] 1 0]]
} -result {{0.5 0} {0.5 0} {0.5 0} {0 0}}

test mode-entry-conversion {Sdc21 takes S31 and S32 with +1/2 and S41 and S42 with -1/2} -body {
    support::digits [lmap entry {{3 1} {3 2} {4 1} {4 2} {1 3} {2 3} {3 3}} {
        lassign $entry i j
        rf::mode_entry [unit_four_port $i $j] d c 2 1
    }]
} -result {{0.5 0} {0.5 0} {-0.5 0} {-0.5 0} {0 0} {0 0} {0 0}}

test mode-entry-other-way {Scd21 takes S32 and S42 with -1/2, so it differs from Sdc21} -body {
    support::digits [lmap entry {{3 1} {3 2} {4 1} {4 2}} {
        lassign $entry i j
        rf::mode_entry [unit_four_port $i $j] c d 2 1
    }]
} -result {{0.5 0} {-0.5 0} {0.5 0} {-0.5 0}}

test mode-entry-agrees {dd and cc entries equal rf::mixed_mode on a full matrix} -body {
    set matrix [dict create]
    set value 0
    foreach i {1 2 3 4} {
        foreach j {1 2 3 4} {
            incr value
            dict set matrix "$i $j" [list [expr {0.1 * $value}] [expr {0.01 * $value * $value}]]
        }
    }
    set messages {}
    foreach mode {dd cc} {
        set letter [string index $mode 0]
        set two_port [rf::mixed_mode $matrix $mode]
        foreach a {1 2} {
            foreach b {1 2} {
                set entry [rf::mode_entry $matrix $letter $letter $a $b]
                set expected [lindex $two_port [expr {$a - 1}] [expr {$b - 1}]]
                if {[support::digits $entry] ne [support::digits $expected]} {
                    lappend messages "$mode $a$b: $entry against $expected"
                }
            }
        }
    }
    join $messages "\n"
} -result {}

test mode-entry-errors {an unknown mode or port is an error} -body {
    list [catch {rf::mode_entry [unit_four_port 3 1] x c 2 1}] [catch {rf::mode_entry [unit_four_port 3 1] d c 3 1}]
} -result {1 1}

test dd-db-rows {each row gives its frequency, |Sdd21| and |Sdd11| in dB} -body {
    set names frequency
    foreach i {1 2 3 4} {
        foreach j {1 2 3 4} {
            lappend names S_${i}_${j} S_${i}_${j}
        }
    }
    set rows {}
    foreach f {1e9 2e9} s31 {2.0 4.0} {
        set row [list $f]
        foreach i {1 2 3 4} {
            foreach j {1 2 3 4} {
                if {($i == 3 && $j == 1) || ($i == 4 && $j == 2)} {
                    lappend row $s31 0.0
                } elseif {$i == $j && $i <= 2} {
                    lappend row 0.1 0.0
                } else {
                    lappend row 0.0 0.0
                }
            }
        }
        lappend rows $row
    }
    set path [file join [support::new_folder dd_db] sp.dat]
    support::write_data $path $names $rows
    support::digits [rf::dd_db [rf::read_data $path]]
} -result {{1000000000.0 6.0206 -20} {2000000000.0 12.0412 -20}}

test k-series-resistor {a series 50 ohm between 50 ohm ports has K = 1} -body {
    support::near K [rf::stability_k {{{0.3333333333 0} {0.6666666667 0}} {{0.6666666667 0} {0.3333333333 0}}}] 1.0 1e-8
} -result {}

test k-matched-attenuator {a matched pad with |S21| = 0.5 has K = (1 + 0.5^4) / (2 0.5^2) = 2.125} -body {
    support::near K [rf::stability_k {{{0 0} {0 0.5}} {{0.5 0} {0 0}}}] 2.125 1e-12
} -result {}

test k-active {|S21| = 4 with |S12| = 0.1 and S11 = S22 = 0.5 gives K = (1 - 0.25 - 0.25 + |0.25 - 0.4|^2) / 0.8} -body {
    support::near K [rf::stability_k {{{0.5 0} {0.1 0}} {{4 0} {0.5 0}}}] [expr {(0.5 + 0.15**2) / 0.8}] 1e-12
} -result {}

test k-unilateral {K of a two-port with S12 = 0 is an error} -body {
    catch {rf::stability_k {{{0.5 0} {0 0}} {{4 0} {0.5 0}}}}
} -result 1

# ------------------------------------------------------------------------------
# mu
# ------------------------------------------------------------------------------

test mu-series-resistor {a series 50 ohm between 50 ohm ports has mu = 1} -body {
    support::near mu [rf::stability_mu {{{0.3333333333 0} {0.6666666667 0}} {{0.6666666667 0} {0.3333333333 0}}}] 1.0 1e-8
} -result {}

test mu-matched-attenuator {a matched pad with |S21| = |S12| = 0.5 has mu = 1 / 0.25 = 4} -body {
    support::near mu [rf::stability_mu {{{0 0} {0 0.5}} {{0.5 0} {0 0}}}] 4.0 1e-12
} -result {}

test mu-active {|S21| = 4, |S12| = 0.1 and S11 = S22 = 0.5 give mu = 0.75 / (|0.5 + 0.15 0.5| + 0.4)} -body {
    support::near mu [rf::stability_mu {{{0.5 0} {0.1 0}} {{4 0} {0.5 0}}}] [expr {0.75 / 0.975}] 1e-12
} -result {}

# With S11 = j0.5, Delta = -0.2 + j0.25 and Delta conj(S11) = 0.125 + j0.1
# give mu = 0.75 / (|0.375 - j0.1| + 0.2). Without the conjugate mu would
# read 0.9004.
test mu-conjugate {S11 = j0.5, S22 = 0.5, S12 = 0.1 and S21 = 2 give mu = 1.2753} -body {
    support::near mu [rf::stability_mu {{{0 0.5} {0.1 0}} {{2 0} {0.5 0}}}] \
            [expr {0.75 / (hypot(0.375, 0.1) + 0.2)}] 1e-12
} -result {}

# S11 = 0.2, S22 = 0.4 and S12 = S21 = 2 give Delta = -3.92, K = 16.1664 / 8
# and mu = 0.96 / (0.4 + 3.92 0.2 + 4). With the ports swapped mu would read
# 0.1456.
test mu-k-above-one {K = 2.02 with |Delta| = 3.92 gives mu = 0.1852, below 1} -body {
    set two_port {{{0.2 0} {2 0}} {{2 0} {0.4 0}}}
    support::report \
            [support::near K [rf::stability_k $two_port] [expr {16.1664 / 8.0}] 1e-12] \
            [support::near mu [rf::stability_mu $two_port] [expr {0.96 / 5.184}] 1e-12] \
            [support::near "mu against its definition" [rf::stability_mu $two_port] \
                    [support::m2::mu_factor [lmap row $two_port {lmap x $row {support::c::new {*}$x}}]] 1e-12]
} -result {}

test mu-undefined {mu of a two-port with S22 = Delta conj(S11) and S12 S21 = 0 is an error} -body {
    list [catch {rf::stability_mu {{{0 0} {0 0}} {{0 0} {0 0}}}}] \
            [catch {rf::stability_mu {{{0.5 0} {0 0}} {{0 0} {0 0}}}}]
} -result {1 1}

test mu-prime-series-resistor {a series 50 ohm between 50 ohm ports has mu' = 1} -body {
    support::near "mu'" [rf::stability_mu_prime {{{0.3333333333 0} {0.6666666667 0}} {{0.6666666667 0} {0.3333333333 0}}}] 1.0 1e-8
} -result {}

# S11 = j0.6, S12 = 0.1, S21 = 2, S22 = -j0.3, Delta = -0.02:
# mu' = 0.91 / (0.606 + 0.2) and mu = 0.64 / (0.312 + 0.2)
test mu-prime-lopsided {S11 = j0.6, S22 = -j0.3, S12 = 0.1, S21 = 2 give mu' = 1.129032 and mu = 1.25} -body {
    set two_port {{{0 0.6} {0.1 0}} {{2 0} {0 -0.3}}}
    support::report \
            [support::near "mu'" [rf::stability_mu_prime $two_port] [expr {0.91 / 0.806}] 1e-12] \
            [support::near mu [rf::stability_mu $two_port] 1.25 1e-12]
} -result {}

test mu-prime-mirror {mu' of a two-port is mu of the same two-port with its ports swapped} -body {
    set two_port {{{0.3 -0.4} {0.15 0.05}} {{1.8 0.9} {-0.2 0.5}}}
    set swapped {{{-0.2 0.5} {1.8 0.9}} {{0.15 0.05} {0.3 -0.4}}}
    support::near "mu'" [rf::stability_mu_prime $two_port] [rf::stability_mu $swapped] 1e-12
} -result {}

test mu-prime-undefined {mu' of a two-port with S11 = Delta conj(S22) and S12 S21 = 0 is an error} -body {
    catch {rf::stability_mu_prime {{{0 0} {0 0}} {{0 0} {0.5 0}}}}
} -result 1

test mu-garbled {a missing or non-numeric entry is an error} -body {
    list [catch {rf::stability_mu {{{0.5 0} {0.1 0}} {{4 0}}}}] \
            [catch {rf::stability_mu {{{0.5 x} {0.1 0}} {{4 0} {0.5 0}}}}]
} -result {1 1}

# ------------------------------------------------------------------------------
# Worst-of pick
# ------------------------------------------------------------------------------

test worst-of-orders {min and max pick the right value in both orders} -body {
    list [rf::worst_of min {1.5 2.5}] [rf::worst_of min {2.5 1.5}] \
            [rf::worst_of max {1.5 2.5}] [rf::worst_of max {2.5 1.5}] \
            [rf::worst_of min {-1 3 -7 2}] [rf::worst_index max {-1 3 -7 2}]
} -result {1.5 1.5 2.5 2.5 -7.0 1}

test worst-of-errors {an empty list, a non-number or an unknown pick is an error} -body {
    list [catch {rf::worst_of min {}}] [catch {rf::worst_of max {1 x}}] [catch {rf::worst_of mean {1 2}}]
} -result {1 1 1}

# ------------------------------------------------------------------------------
# DFT and averages
# ------------------------------------------------------------------------------

test dft-amplitude-phase {a 0.3 V cosine at 2.45 GHz with phase 0.7 rad on a non-uniform grid} -body {
    set times [support::time_grid 12e-9 2e-12]
    set values [support::tones $times {{0.3 2.45e9 0.7}}]
    lassign [rf::dft $times $values 2.45e9 4e-9] re im
    support::report \
            [support::near amplitude [expr {hypot($re, $im)}] 0.3 1e-4] \
            [support::near phase [expr {atan2($im, $re)}] 0.7 1e-3]
} -result {}

test dft-other-tone {a tone 100 MHz away adds nothing over whole periods of both} -body {
    set times [support::time_grid 104e-9 2e-12]
    set values [support::tones $times {{0.2 2.45e9} {1.0 2.35e9}}]
    support::near amplitude [rf::cabs [rf::dft $times $values 2.45e9 4e-9 100e-9]] 0.2 2e-4
} -result {}

test dft-settle {samples before the settle time are left out} -body {
    set times [support::time_grid 12e-9 2e-12]
    set early [support::tones $times {{1.0 2.45e9}}]
    set late [support::tones $times {{2.0 2.45e9}}]
    set values [lmap t $times a $early b $late {expr {$t < 3.5e-9 ? $a : $b}}]
    support::near amplitude [rf::cabs [rf::dft $times $values 2.45e9 4e-9]] 2.0 2e-4
} -result {}

test dft-whole-periods {an offset leaks nothing, so the window holds whole periods} -body {
    set times [support::time_grid 12.13e-9 2e-12]
    set values [support::tones $times {{0.1 2.45e9}} 1.0]
    support::near amplitude [rf::cabs [rf::dft $times $values 2.45e9 4e-9]] 0.1 1e-4
} -result {}

test dft-uniform-bin {on a uniform grid with f on bin 8 of 256, the result is 2/N times the math::fourier bin} -body {
    set frequency 2.45e9
    set count 256
    set step [expr {8.0 / ($frequency * $count)}]
    set times {}
    for {set k 0} {$k <= $count} {incr k} {
        lappend times [expr {$k * $step}]
    }
    set values [support::tones $times [list [list 0.3 $frequency 0.7] [list 0.05 [expr {3.0 * $frequency}]]] 0.1]
    lassign [rf::dft $times $values $frequency 0.0] re im
    lassign [lindex [math::fourier::dft [lrange $values 0 end-1]] 8] bin_re bin_im
    support::report \
            [support::near real [expr {$count * $re / 2.0}] $bin_re 1e-9] \
            [support::near imaginary [expr {$count * $im / 2.0}] $bin_im 1e-9] \
            [support::near amplitude [expr {hypot($re, $im)}] 0.3 1e-9]
} -result {}

test dft-too-short {no whole period after the settle time is an error} -body {
    set times [support::time_grid 4.2e-9 2e-12]
    catch {rf::dft $times [support::tones $times {{1 2.45e9}}] 2.45e9 4e-9}
} -result 1

test tail-mean {mean of a ramp over the last 20 ns is its value 10 ns before the end} -body {
    set times [support::time_grid 50e-9 0.1e-9]
    set values [lmap t $times {expr {1e-3 + 1e5 * $t}}]
    support::near mean [rf::tail_mean $times $values 20e-9] [expr {1e-3 + 1e5 * 40e-9}] 1e-12
} -result {}

test available-power {a 0.894 V peak EMF in 100 ohm is 0 dBm, and 10 times it 20 dBm; zero is an error} -body {
    support::report \
            [support::near "sqrt(0.8) V" [rf::available_dbm [expr {sqrt(0.8)}] 100] 0.0 1e-12] \
            [support::near "10 sqrt(0.8) V" [rf::available_dbm [expr {-10.0 * sqrt(0.8)}] 100] 20.0 1e-12] \
            [support::near "sqrt(0.4) V in 50 ohm" [rf::available_dbm [expr {sqrt(0.4)}] 50] 0.0 1e-12] \
            [expr {[catch {rf::available_dbm 0 100}] && [catch {rf::available_dbm 1 0}] ? "" : "zero accepted"}]
} -result {}

test gain-factor {transducer gain is 20 log10(2 |Vout| / |Vin|)} -body {
    list [rf::transducer_gain_db {1 0} {0 0.5}] [catch {rf::transducer_gain_db {0 0} {1 0}}]
} -result {0.0 1}

# ------------------------------------------------------------------------------
# Options
# ------------------------------------------------------------------------------

test options {defaults, overrides, required, unknown and non-numeric options} -body {
    list [rf::options {} {settle 4e-9}] [rf::options {-settle 5e-9} {settle 4e-9}] \
            [catch {rf::options {} {ramp ""}}] [catch {rf::options {-other 1} {settle 4e-9}}] \
            [catch {rf::options {-settle} {settle 4e-9}}] [catch {rf::options {-settle 4n} {settle 4e-9}}]
} -result {{settle 4e-9} {settle 5e-9} 1 1 1 1}

if {![info exists ::support::driver]} {
    tcltest::cleanupTests
    support::remove_scratch
}
