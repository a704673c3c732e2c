# ------------------------------------------------------------------------------
# test_sparameters.tcl    sp.tcl and stability.tcl against RLC four-ports
# ------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] support.tcl]
namespace import ::tcltest::test

# ------------------------------------------------------------------------------
# Hand model of fourport.sp
# ------------------------------------------------------------------------------

# The four-port is symmetric, so each mode reduces to a half-circuit
# two-port at 50 ohm, and Sdd (100 ohm differential) and Scc (25 ohm common
# mode) are the S of that half-circuit. Per element:
#   series RLC inp-outp     Yt [[1 -1] [-1 1]] in both modes
#   cross RC inp-outn       Yc [[1 1] [1 1]] in dd, Yc [[1 -1] [-1 1]] in cc
#   RX inp-inn              shunt 2/RX at the input in dd only
#   RCM to the E sources    shunt 1/RCM at the input in cc only
#   CO at each output       shunt jwCO at the output in both modes
proc half_circuit_y {mode f values} {
    dict with values {}
    set w [expr {2.0 * acos(-1.0) * $f}]
    set zero [support::c::new 0]
    set yt [support::c::div [support::c::new 1] \
            [support::c::new $RT [expr {$w * $LT - 1.0 / ($w * $CT)}]]]
    set minus_yt [support::c::mul $yt [support::c::new -1]]
    set yc [support::c::new [expr {1.0 / $RC}]]
    set minus_yc [support::c::new [expr {-1.0 / $RC}]]

    set y [list [list $yt $minus_yt] [list $minus_yt $yt]]
    if {$mode eq "dd"} {
        set y [support::m2::add $y [list [list $yc $yc] [list $yc $yc]]]
        set shunt_in [support::c::new [expr {2.0 / $RX}]]
    } else {
        set y [support::m2::add $y [list [list $yc $minus_yc] [list $minus_yc $yc]]]
        set shunt_in [support::c::new [expr {1.0 / $RCM}]]
    }
    set shunt_out [support::c::new 0 [expr {$w * $CO}]]
    return [support::m2::add $y [list [list $shunt_in $zero] [list $zero $shunt_out]]]
}

proc half_circuit_s {mode f values} {
    return [support::m2::s_from_y [half_circuit_y $mode $f $values] 50.0]
}

proc hand_db {value} {
    return [expr {20.0 * log10([support::c::mod $value])}]
}

# Peak above every band centre, differential load only
set case_high {RT 20 LT 5e-9 CT 0.695e-12 RC 500 RX 200 RCM 1e9 CO 0.3e-12}

# Peak below every band centre, common-mode load only
set case_low  {RT 20 LT 5e-9 CT 1.3e-12 RC 500 RX 1e9 RCM 200 CO 0.3e-12}

proc run_fourport {name values sweep file} {
    set folder [support::new_folder $name]
    support::ngspice_case fourport.sp $folder \
            [dict merge $values [list SWEEP $sweep FILE $file]] [list $file]
    return $folder
}

# Hand |Sdd21|, |Sdd11| at the centre, and the peak over the file's grid
proc hand_sp {folder values centre} {
    set peak -Inf
    set peak_frequency 0
    foreach row [support::rows [file join $folder sp.dat]] {
        set f [lindex $row 0]
        set gain [hand_db [lindex [half_circuit_s dd $f $values] 1 0]]
        if {$gain > $peak} {
            set peak $gain
            set peak_frequency $f
        }
    }
    set s [half_circuit_s dd $centre $values]
    set gain [hand_db [lindex $s 1 0]]
    return [dict create s21 $gain s11 [hand_db [lindex $s 0 0]] \
            below [expr {$peak - $gain}] peak_frequency $peak_frequency]
}

# Hand least K, mu and mu' of each mode over the file's grid
proc hand_k {folder values} {
    set least [dict create dd Inf cc Inf mu_dd Inf mu_cc Inf mu_prime_dd Inf mu_prime_cc Inf]
    foreach row [support::rows [file join $folder stab.dat]] {
        set f [lindex $row 0]
        foreach mode {dd cc} {
            set s [half_circuit_s $mode $f $values]
            dict set least $mode [expr {min([dict get $least $mode], [support::m2::k_factor $s])}]
            dict set least mu_$mode [expr {min([dict get $least mu_$mode], [support::m2::mu_factor $s])}]
            dict set least mu_prime_$mode \
                    [expr {min([dict get $least mu_prime_$mode], [support::m2::mu_prime_factor $s])}]
        }
    }
    return $least
}

# ------------------------------------------------------------------------------
# sp.tcl
# ------------------------------------------------------------------------------

test sp-peak-above-centre {Sdd21, Sdd11 and below-peak with the peak above the centre} -body {
    set folder [run_fourport sp_high $case_high {lin 281 1.8e9 3.2e9} sp.dat]
    set hand [hand_sp $folder $case_high 2.35e9]
    set result [support::run_post sp $folder {CODE 3}]
    support::report \
            [expr {[dict get $hand peak_frequency] > 2.35e9 ? "" : "case does not peak above the centre"}] \
            [support::near s21_db [support::figure $result s21_db] [dict get $hand s21] 0.005] \
            [support::near s11_db [support::figure $result s11_db] [dict get $hand s11] 0.005] \
            [support::near s21_below_peak_db [support::figure $result s21_below_peak_db] \
                    [dict get $hand below] 0.005]
} -result {}

test sp-peak-below-centre {Sdd21, Sdd11 and below-peak with the peak below the centre} -body {
    set folder [run_fourport sp_low $case_low {lin 281 1.8e9 3.2e9} sp.dat]
    set hand [hand_sp $folder $case_low 2.55e9]
    set result [support::run_post sp $folder {CODE 0}]
    support::report \
            [expr {[dict get $hand peak_frequency] < 2.55e9 ? "" : "case does not peak below the centre"}] \
            [support::near s21_db [support::figure $result s21_db] [dict get $hand s21] 0.005] \
            [support::near s11_db [support::figure $result s11_db] [dict get $hand s11] 0.005] \
            [support::near s21_below_peak_db [support::figure $result s21_below_peak_db] \
                    [dict get $hand below] 0.005]
} -result {}

test sp-every-code {each code, written as signoff passes it (1.0), reads its own band centre} -body {
    set folder [run_fourport sp_codes $case_high {lin 281 1.8e9 3.2e9} sp.dat]
    set messages {}
    foreach {code centre} {0.0 2.55e9 1.0 2.45e9 2.0 2.40e9 3.0 2.35e9} {
        set hand [hand_sp $folder $case_high $centre]
        set result [support::run_post sp $folder [list CODE $code]]
        lappend messages [support::near "s21_db code $code" \
                [support::figure $result s21_db] [dict get $hand s21] 0.005]
    }
    support::report {*}$messages
} -result {}

test sp-code-missing {sp.tcl fails without SIGNOFF_CODE or with an unknown code} -body {
    set folder [run_fourport sp_nocode $case_high {lin 281 1.8e9 3.2e9} sp.dat]
    list [support::failure [support::run_post sp $folder {}]] \
            [support::failure [support::run_post sp $folder {CODE 4}]]
} -result {{1 1} {1 1}}

# ------------------------------------------------------------------------------
# stability.tcl
# ------------------------------------------------------------------------------

# mu and mu' of each mode and the least of both against the hand values
proc mu_agreement {result hand} {
    set messages {}
    foreach factor {mu mu_prime} {
        set dd [dict get $hand ${factor}_dd]
        set cc [dict get $hand ${factor}_cc]
        lappend messages \
                [support::near ${factor}_dd_min [support::figure $result ${factor}_dd_min] $dd 1e-4] \
                [support::near ${factor}_cc_min [support::figure $result ${factor}_cc_min] $cc 1e-4] \
                [support::near ${factor}_min [support::figure $result ${factor}_min] [expr {min($dd, $cc)}] 1e-4]
    }
    return $messages
}

test stability-dd-above-cc {k_min is the common-mode K when that is the lower} -body {
    set folder [run_fourport stab_high $case_high {dec 20 1e8 1e10} stab.dat]
    set hand [hand_k $folder $case_high]
    set result [support::run_post stability $folder {CODE 0}]
    support::report \
            [expr {[dict get $hand cc] < [dict get $hand dd] - 0.05 ? "" : "case does not have K_cc < K_dd"}] \
            [support::near k_dd_min [support::figure $result k_dd_min] [dict get $hand dd] 1e-4] \
            [support::near k_cc_min [support::figure $result k_cc_min] [dict get $hand cc] 1e-4] \
            [support::near k_min [support::figure $result k_min] [dict get $hand cc] 1e-4] \
            {*}[mu_agreement $result $hand]
} -result {}

test stability-cc-above-dd {k_min is the differential K when that is the lower} -body {
    set folder [run_fourport stab_low $case_low {dec 20 1e8 1e10} stab.dat]
    set hand [hand_k $folder $case_low]
    set result [support::run_post stability $folder {CODE 0}]
    support::report \
            [expr {[dict get $hand dd] < [dict get $hand cc] - 0.05 ? "" : "case does not have K_dd < K_cc"}] \
            [support::near k_dd_min [support::figure $result k_dd_min] [dict get $hand dd] 1e-4] \
            [support::near k_cc_min [support::figure $result k_cc_min] [dict get $hand cc] 1e-4] \
            [support::near k_min [support::figure $result k_min] [dict get $hand dd] 1e-4] \
            {*}[mu_agreement $result $hand]
} -result {}

# ------------------------------------------------------------------------------
# stability.tcl on chosen mode two-ports
# ------------------------------------------------------------------------------

# Four-port rows from one differential and one common-mode two-port per
# frequency, without mode conversion, from S(pa,pb) = S(na,nb) = (dd + cc) / 2
# and S(pa,nb) = S(na,pb) = (cc - dd) / 2
proc mode_rows {entries} {
    set rows {}
    foreach {f dd cc} $entries {
        set row [list $f]
        foreach i {1 2 3 4} {
            foreach j {1 2 3 4} {
                set a [expr {($i + 1) / 2 - 1}]
                set b [expr {($j + 1) / 2 - 1}]
                lassign [lindex $dd $a $b] dd_re dd_im
                lassign [lindex $cc $a $b] cc_re cc_im
                if {($i % 2) == ($j % 2)} {
                    lappend row [expr {($dd_re + $cc_re) / 2.0}] [expr {($dd_im + $cc_im) / 2.0}]
                } else {
                    lappend row [expr {($cc_re - $dd_re) / 2.0}] [expr {($cc_im - $dd_im) / 2.0}]
                }
            }
        }
        lappend rows $row
    }
    return $rows
}

proc run_modes {name entries} {
    set folder [support::new_folder $name]
    support::write_data [file join $folder stab.dat] [support::sparameter_names] [mode_rows $entries]
    return [support::run_post stability $folder {CODE 0}]
}

# Two-ports and their hand mu, matched pad 4, active 0.75 / 0.975, series
# 50 ohm 1, and K = 2.02 with |Delta| = 3.92 at mu = 0.96 / 5.184
set pad      {{{0 0} {0.5 0}} {{0.5 0} {0 0}}}
set active   {{{0.5 0} {0.1 0}} {{4 0} {0.5 0}}}
set series   {{{0.3333333333 0} {0.6666666667 0}} {{0.6666666667 0} {0.3333333333 0}}}
set unstable {{{0.2 0} {2 0}} {{2 0} {0.4 0}}}

source [file join $::support::scripts rf.tcl]

test stability-mode-rows {the mode rows give back their two-ports through rf::mixed_mode} -body {
    set folder [support::new_folder mode_rows]
    support::write_data [file join $folder stab.dat] [support::sparameter_names] \
            [mode_rows [list 1e9 $active $pad]]
    set matrix [rf::four_port [rf::read_data [file join $folder stab.dat]] 0]
    support::digits [list [rf::mixed_mode $matrix dd] [rf::mixed_mode $matrix cc]]
} -result {{{{0.5 0} {0.1 0}} {{4 0} {0.5 0}}} {{{0 0} {0.5 0}} {{0.5 0} {0 0}}}}

foreach {name entries dd cc} [list \
        dd-lower-first [list 1e8 $active $pad 1e10 $series $pad] [expr {0.75 / 0.975}] 4.0 \
        dd-lower-last  [list 1e8 $series $pad 1e10 $active $pad] [expr {0.75 / 0.975}] 4.0 \
        cc-lower-first [list 1e8 $pad $active 1e10 $pad $series] 4.0 [expr {0.75 / 0.975}] \
        cc-lower-last  [list 1e8 $pad $series 1e10 $pad $active] 4.0 [expr {0.75 / 0.975}]] {
    test stability-mu-$name "mu_min is the least mu over frequency and mode, $name" -body {
        set result [run_modes mu_$name $entries]
        support::report \
                [support::near mu_dd_min [support::figure $result mu_dd_min] $dd 1e-5] \
                [support::near mu_cc_min [support::figure $result mu_cc_min] $cc 1e-5] \
                [support::near mu_min [support::figure $result mu_min] [expr {min($dd, $cc)}] 1e-5]
    } -result {}
}

test stability-mu-catches-delta {a mode with K = 2.02 but |Delta| = 3.92 reads k_min above 1 and mu_min below 1} -body {
    set result [run_modes mu_delta [list 1e8 $pad $unstable 1e10 $pad $pad]]
    support::report \
            [support::near k_min [support::figure $result k_min] [expr {16.1664 / 8.0}] 1e-5] \
            [support::near mu_cc_min [support::figure $result mu_cc_min] [expr {0.96 / 5.184}] 1e-5] \
            [support::near mu_min [support::figure $result mu_min] [expr {0.96 / 5.184}] 1e-5]
} -result {}

# ------------------------------------------------------------------------------
# mu' on chosen mode two-ports
# ------------------------------------------------------------------------------

# S11 = j0.6, S12 = 0.1, S21 = 2, S22 = -j0.3, so Delta = 0.18 - 0.2 = -0.02.
#   mu' = (1 - |S22|^2) / (|S11 - Delta conj(S22)| + |S12 S21|)
#       = 0.91 / (|j0.6 + j0.006| + 0.2) = 0.91 / 0.806 = 1.1290323
#   mu  = (1 - |S11|^2) / (|S22 - Delta conj(S11)| + |S12 S21|)
#       = 0.64 / (|-j0.3 - j0.012| + 0.2) = 0.64 / 0.512 = 1.25
# Without the conjugate mu' would read 0.91 / 0.794 = 1.1460957.
set lopsided {{{0 0.6} {0.1 0}} {{2 0} {0 -0.3}}}
set lopsided_mu_prime 1.1290323
set lopsided_mu       1.25

foreach {name entries dd cc} [list \
        dd-lower-first [list 1e8 $lopsided $pad 1e10 $pad $pad] $lopsided_mu_prime 4.0 \
        dd-lower-last  [list 1e8 $pad $pad 1e10 $lopsided $pad] $lopsided_mu_prime 4.0 \
        cc-lower-first [list 1e8 $pad $lopsided 1e10 $pad $pad] 4.0 $lopsided_mu_prime \
        cc-lower-last  [list 1e8 $pad $pad 1e10 $pad $lopsided] 4.0 $lopsided_mu_prime] {
    test stability-mu-prime-$name "mu_prime_min is the least mu' over frequency and mode, $name" -body {
        set result [run_modes mu_prime_$name $entries]
        set mu_dd [expr {$dd == 4.0 ? 4.0 : $::lopsided_mu}]
        set mu_cc [expr {$cc == 4.0 ? 4.0 : $::lopsided_mu}]
        support::report \
                [support::near mu_prime_dd_min [support::figure $result mu_prime_dd_min] $dd 1e-5] \
                [support::near mu_prime_cc_min [support::figure $result mu_prime_cc_min] $cc 1e-5] \
                [support::near mu_prime_min [support::figure $result mu_prime_min] [expr {min($dd, $cc)}] 1e-5] \
                [support::near mu_dd_min [support::figure $result mu_dd_min] $mu_dd 1e-5] \
                [support::near mu_cc_min [support::figure $result mu_cc_min] $mu_cc 1e-5]
    } -result {}
}

# ------------------------------------------------------------------------------
# Common-to-differential conversion
# ------------------------------------------------------------------------------

# Single-ended rows with S31 = 2, S32 = 0.1 + 0.1 f/GHz, S41 = j0.4,
# S42 = 2.2, S13 = S24 = 0.05 and 0.2 on the diagonal. Then
#   Sdc21 = (S31 + S32 - S41 - S42) / 2 = (S32 - 0.2 - j0.4) / 2
#   Sdd21 = (S31 - S32 - S41 + S42) / 2 = (4.2 - S32 - j0.4) / 2
# At 2.55 GHz, S32 = 0.355, |Sdc21| = |0.0775 - j0.2| = 0.214491 (-13.3718
# dB) and |Sdd21| = |1.9225 - j0.2| = 1.932875 (-19.0959 dB relative). The
# conversion the other way, (S31 - S32 + S41 - S42) / 2, reads -9.3179 dB
# there, and twice Sdc21 -7.3512 dB. S32 is linear in f, so the centre of
# code 2 (2.40 GHz), between two rows, interpolates exactly.
proc conversion_rows {} {
    set rows {}
    foreach f {1e8 2.35e9 2.45e9 2.55e9 1e10} {
        set entries [dict create \
                "3 1" {2.0 0.0} "3 2" [list [expr {0.1 + 0.1 * $f / 1e9}] 0.0] "4 1" {0.0 0.4} \
                "4 2" {2.2 0.0} "1 3" {0.05 0.0} "2 4" {0.05 0.0} \
                "1 1" {0.2 0.0} "2 2" {0.2 0.0} "3 3" {0.2 0.0} "4 4" {0.2 0.0}]
        set row [list $f]
        foreach i {1 2 3 4} {
            foreach j {1 2 3 4} {
                if {[dict exists $entries "$i $j"]} {
                    lappend row {*}[dict get $entries "$i $j"]
                } else {
                    lappend row 0.0 0.0
                }
            }
        }
        lappend rows $row
    }
    return $rows
}

test stability-conversion-every-code {cm_to_dm_db and cm_to_dm_rel_db of a known Sdc21 at each centre} -body {
    set folder [support::new_folder conversion]
    support::write_data [file join $folder stab.dat] [support::sparameter_names] [conversion_rows]
    set messages {}
    foreach {code absolute relative} {
        0 -13.3718 -19.0959
        1 -13.4432 -19.1896
        2 -13.4775 -19.2351
        3 -13.5109 -19.2796
    } {
        set result [support::run_post stability $folder [list CODE $code]]
        lappend messages \
                [support::near "cm_to_dm_db code $code" [support::figure $result cm_to_dm_db] $absolute 1e-3] \
                [support::near "cm_to_dm_rel_db code $code" [support::figure $result cm_to_dm_rel_db] $relative 1e-3]
    }
    support::report {*}$messages
} -result {}

test stability-conversion-symmetric {the symmetric RLC four-port converts nothing, floored at -300 dB} -body {
    set folder [run_fourport stab_symmetric $case_high {dec 20 1e8 1e10} stab.dat]
    set result [support::run_post stability $folder {CODE 1}]
    set relative [support::figure $result cm_to_dm_rel_db]
    set absolute [support::figure $result cm_to_dm_db]
    list [expr {$relative < -150.0}] [expr {$absolute >= -300.0 && $absolute < -150.0}]
} -result {1 1}

test stability-code-missing {stability.tcl fails without SIGNOFF_CODE or with an unknown code} -body {
    set folder [support::new_folder conversion_nocode]
    support::write_data [file join $folder stab.dat] [support::sparameter_names] [conversion_rows]
    list [support::failure [support::run_post stability $folder {}]] \
            [support::failure [support::run_post stability $folder {CODE 4}]]
} -result {{1 1} {1 1}}

# ------------------------------------------------------------------------------
# Sweeps from ngspice that miss the bench's ends
# ------------------------------------------------------------------------------

# The bench sweeps are lin 281 1.8e9 3.2e9 (sp) and dec 100 0.1e9 10e9
# (stability). A run cut at 1.55 GHz still has every band centre, or none
# for sp, so only the span check stops it.
foreach {name script sweep file} {
    sp-cut          sp        {lin 141 1.8e9 2.6e9}  sp.dat
    sp-late         sp        {lin 141 2.3e9 3.2e9}  sp.dat
    stability-cut   stability {dec 20 1e8 1.55e9}    stab.dat
    stability-late  stability {dec 20 1e9 1e10}      stab.dat
} {
    test $name-sweep "$script.tcl fails on an ngspice sweep $sweep" -body {
        set folder [run_fourport $name $case_high $sweep $file]
        set result [support::run_post $script $folder {CODE 1}]
        list {*}[support::failure $result] [regexp {(starts|ends) at} [dict get $result stderr]]
    } -result {1 1 1}
}

test stability-bench-sweep {the bench's own dec 100 0.1e9 10e9 passes the span check} -body {
    set folder [run_fourport stab_bench $case_high {dec 100 0.1e9 10e9} stab.dat]
    set hand [hand_k $folder $case_high]
    set result [support::run_post stability $folder {CODE 0}]
    support::report {*}[mu_agreement $result $hand]
} -result {}

if {![info exists ::support::driver]} {
    tcltest::cleanupTests
    support::remove_scratch
}
