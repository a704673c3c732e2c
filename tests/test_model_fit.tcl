# ------------------------------------------------------------------------------
# test_model_fit.tcl    Model fits and equations on known circuits
# ------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] support.tcl]
source [file join $::support::scripts rf.tcl]
source [file join $::support::root model fit.tcl]
source [file join $::support::root model corners.tcl]
namespace import ::tcltest::test

set pi [expr {acos(-1.0)}]

# Relative error check, empty when within share of want
proc within {what got want share} {
    support::near $what [expr {$got / $want}] 1.0 $share
}

# ------------------------------------------------------------------------------
# Synthetic circuits
# ------------------------------------------------------------------------------

# Parallel RLC tank under 1 A: v(dp) = Z/2, v(dn) = -Z/2
proc tank_file {name f0 q rp} {
    global pi
    set w0 [expr {2.0 * $pi * $f0}]
    set c [expr {$q / ($w0 * $rp)}]
    set l [expr {$rp / ($q * $w0)}]
    set rows {}
    for {set i 0} {$i <= 30} {incr i} {
        set f [expr {2.3e9 + $i * 10e6}]
        set w [expr {2.0 * $pi * $f}]
        set z [support::c::div [support::c::new 1.0] \
                   [support::c::new [expr {1.0 / $rp}] [expr {$w * $c - 1.0 / ($w * $l)}]]]
        lassign $z zr zi
        lappend rows [list $f [expr {$zr / 2}] [expr {$zi / 2}] [expr {-$zr / 2}] [expr {-$zi / 2}]]
    }
    set path [file join [support::new_folder $name] tank_code_0]
    support::write_data $path {frequency v(dp) v(dp) v(dn) v(dn)} $rows
}

# Series RLC loop, impedances {re im} at 2.3 to 2.6 GHz
proc series_loop {r l c} {
    global pi
    set frequencies {}
    set impedances {}
    for {set i 0} {$i <= 30} {incr i} {
        set f [expr {2.3e9 + $i * 10e6}]
        set w [expr {2.0 * $pi * $f}]
        lappend frequencies $f
        lappend impedances [list $r [expr {$w * $l - 1.0 / ($w * $c)}]]
    }
    return [list $frequencies $impedances]
}

# ------------------------------------------------------------------------------
# Tank
# ------------------------------------------------------------------------------

test tank-known {f0 2.55 GHz, Q 3.5 and Rp 310 ohm come back within 1%} -body {
    set tank [fit::tank_file [tank_file tank_known 2.55e9 3.5 310.0]]
    support::report [within f0 [dict get $tank f0] 2.55e9 0.01] \
        [within q [dict get $tank q] 3.5 0.01] [within rp [dict get $tank rp] 310.0 0.01]
} -result {}

test tank-other {a second tank, f0 2.39 GHz, Q 8, Rp 900 ohm, is not the first} -body {
    set tank [fit::tank_file [tank_file tank_other 2.39e9 8.0 900.0]]
    support::report [within f0 [dict get $tank f0] 2.39e9 0.01] \
        [within q [dict get $tank q] 8.0 0.01] [within rp [dict get $tank rp] 900.0 0.01]
} -result {}

test tank-missing {a missing tank file is an error} -body {
    list [catch {fit::tank_file [file join [support::scratch] no_such_tank]} message] \
        [string match "*missing*" $message]
} -result {1 1}

test tank-garbled {a non-number, a short row or a missing vector is an error} -body {
    set good [tank_file tank_good 2.45e9 4.0 300.0]
    set folder [support::new_folder tank_garbled]
    support::garble $good [file join $folder word] 5 2 nan_value
    support::garble $good [file join $folder short] 7 3 ""
    set rows [support::rows $good]
    support::write_data [file join $folder vector] {frequency v(dp) v(dp) v(x) v(x)} $rows
    list [catch {fit::tank_file [file join $folder word]}] \
        [catch {fit::tank_file [file join $folder short]}] \
        [catch {fit::tank_file [file join $folder vector]}]
} -result {1 1 1}

test tank-not-a-tank {a falling or too short sweep, or a capacitor alone, is an error} -body {
    set capacitor {}
    foreach f {2.3e9 2.4e9 2.5e9} {
        lappend capacitor [list 0.0 [expr {-1.0 / (2.0 * $::pi * $f * 1e-12)}]]
    }
    list [catch {fit::tank {2.5e9 2.4e9 2.3e9} {{100 0} {100 0} {100 0}}}] \
        [catch {fit::tank {2.4e9 2.5e9} {{100 0} {100 0}}}] \
        [catch {fit::tank {2.3e9 2.4e9 2.5e9} $capacitor}]
} -result {1 1 1}

# ------------------------------------------------------------------------------
# Input loop and transconductance
# ------------------------------------------------------------------------------

test series-known {R 82 ohm, L 13 nH, C 340 fF come back within 1%} -body {
    lassign [series_loop 82.0 13e-9 340e-15] frequencies impedances
    set loop [fit::series $frequencies $impedances]
    support::report [within r [dict get $loop r] 82.0 0.01] \
        [within l [dict get $loop l] 13e-9 0.01] [within c [dict get $loop c] 340e-15 0.01]
} -result {}

test match-known {f_in and the Q loaded by 100 ohm follow from R, L and C} -body {
    lassign [series_loop 82.0 13e-9 340e-15] frequencies impedances
    set match [fit::input_match [fit::series $frequencies $impedances] 100.0]
    set w0 [expr {1.0 / sqrt(13e-9 * 340e-15)}]
    support::report [within f_in [dict get $match f_in] [expr {$w0 / (2.0 * $::pi)}] 0.01] \
        [within q_in [dict get $match q_in] [expr {$w0 * 13e-9 / 182.0}] 0.01]
} -result {}

test transconductance-known {gm 14 mS from |Id/Iin| = gm / (w C)} -body {
    set frequencies {2.3e9 2.45e9 2.6e9}
    set loop {1e-3 2e-3 1.5e-3}
    set drain {}
    foreach f $frequencies current $loop {
        lappend drain [expr {14e-3 * $current / (2.0 * $::pi * $f * 340e-15)}]
    }
    within gm [fit::transconductance $frequencies $loop $drain 340e-15] 14e-3 0.01
} -result {}

test gamma-known {a drain noise of 4 k T 0.5 gm, referred to the input, gives gamma 0.5} -body {
    set match {f_in 2.4e9 q_in 1.2 r_in 82.0 c_in 340e-15}
    set frequencies {2.3e9 2.45e9 2.6e9}
    set densities {}
    foreach f $frequencies {
        set gain [fit::gm_effective $match 14e-3 100.0 $f]
        lappend densities [expr {4.0 * 1.380649e-23 * 300.0 * 0.5 * 14e-3 / ($gain * $gain)}]
    }
    within gamma [fit::noise_gamma $frequencies $densities $match 14e-3 100.0 300.0] 0.5 0.01
} -result {}

test noise-negative {a negative noise density is an error} -body {
    list [catch {fit::noise_resistance {1e-18 -1e-18} 300.0}] \
        [catch {fit::noise_gamma {2.3e9 2.4e9 2.5e9} {1e-18 -1e-18 1e-18} \
                    {f_in 2.4e9 q_in 1.2 r_in 82.0 c_in 340e-15} 14e-3 100.0 300.0}]
} -result {1 1}

# ------------------------------------------------------------------------------
# Model equations
# ------------------------------------------------------------------------------

# Runs the Icarus model with the given parameters through a corner file,
# awake at once; returns its sweep rows
proc model_rows {name values} {
    set folder [support::new_folder $name]
    set corner [file join $folder kazbandi_corner.svh]
    set channel [open $corner w]
    puts -nonewline $channel [corners::svh kazbandi_corner.svh $name $values {} 0.0 {}]
    close $channel
    set model [file join $::support::root model]
    exec iverilog -g2012 -o [file join $folder model.vvp] $corner \
        [file join $model kazbandi_model.sv] [file join $model kazbandi_model_tb.sv] 2>@1
    exec vvp -n [file join $folder model.vvp] +out=[file join $folder sweep.txt]
    set rows {}
    set channel [open [file join $folder sweep.txt] r]
    foreach line [lrange [split [string trim [read $channel]] "\n"] 1 end] {
        lappend rows $line
    }
    close $channel
    return $rows
}

set model_values {
    TEMP_K 290.0 F_IN 2.45e9 Q_IN 1.5 R_IN 80.0 C_IN 300e-15 GM 15e-3 AV 0.6
    R_LOSS 20.0 GAMMA_DEV 0.5 GAMMA_REST 0.2 VN2_BUF 3e-18
    F0_0 2.6e9 F0_1 2.5e9 F0_2 2.45e9 F0_3 2.4e9
    Q_L_0 3.5 Q_L_1 3.6 Q_L_2 3.7 Q_L_3 3.8
    RP_0 300.0 RP_1 300.0 RP_2 300.0 RP_3 300.0
}

test model-hand {at f_in = f0 (code 2), S21 and NF match a hand calculation} -body {
    set row [lsearch -inline [model_rows model_hand $model_values] "2 2450000000.0 *"]
    lassign $row code f s21 nf
    set w [expr {2.0 * $::pi * 2.45e9}]
    set gm_eff [expr {15e-3 / ($w * 300e-15 * 180.0)}]
    set s21_hand [expr {20.0 * log10(2.0 * $gm_eff * 300.0 * 0.6)}]
    set k 1.380649e-23
    set noise [expr {0.2 + 0.7 * 15e-3 / ($gm_eff * $gm_eff * 100.0)
                     + 1.0 / (300.0 * $gm_eff * $gm_eff * 100.0)
                     + 3e-18 / (($gm_eff * 300.0) ** 2 * 4.0 * $k * 290.0 * 100.0)}]
    support::report [support::near s21 $s21 $s21_hand 1e-4] \
        [support::near nf $nf [expr {10.0 * log10(1.0 + $noise)}] 1e-4]
} -result {}

test model-codes {at each tank's f0 the code of that tank gives the most gain} -body {
    set rows [model_rows model_codes $model_values]
    set winners {}
    foreach f {2600000000.0 2500000000.0 2450000000.0 2400000000.0} {
        set best -1e9
        set winner ""
        foreach row [lsearch -all -inline $rows "* $f *"] {
            lassign $row code - s21
            if {$s21 > $best} {
                set best $s21
                set winner $code
            }
        }
        lappend winners $winner
    }
    set winners
} -result {0 1 2 3}
