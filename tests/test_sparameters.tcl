# ------------------------------------------------------------------------------
# test_sparameters.tcl    sp.tcl and stability.tcl against RLC four-ports
# ------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] support.tcl]
namespace import ::tcltest::test

# ------------------------------------------------------------------------------
# Hand model of fourport.sp
# ------------------------------------------------------------------------------

# The four-port is symmetric, so each mode reduces to a half-circuit
# two-port at 50 ohm: Sdd (100 ohm differential) and Scc (25 ohm common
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

# Hand least K of each mode over the file's grid
proc hand_k {folder values} {
    set k_dd Inf
    set k_cc Inf
    foreach row [support::rows [file join $folder stab.dat]] {
        set f [lindex $row 0]
        set k_dd [expr {min($k_dd, [support::m2::k_factor [half_circuit_s dd $f $values]])}]
        set k_cc [expr {min($k_cc, [support::m2::k_factor [half_circuit_s cc $f $values]])}]
    }
    return [dict create dd $k_dd cc $k_cc]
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

test stability-dd-above-cc {k_min is the common-mode K when that is the lower} -body {
    set folder [run_fourport stab_high $case_high {dec 20 1e8 1e10} stab.dat]
    set hand [hand_k $folder $case_high]
    set result [support::run_post stability $folder {CODE 0}]
    support::report \
            [expr {[dict get $hand cc] < [dict get $hand dd] - 0.05 ? "" : "case does not have K_cc < K_dd"}] \
            [support::near k_dd_min [support::figure $result k_dd_min] [dict get $hand dd] 1e-4] \
            [support::near k_cc_min [support::figure $result k_cc_min] [dict get $hand cc] 1e-4] \
            [support::near k_min [support::figure $result k_min] [dict get $hand cc] 1e-4]
} -result {}

test stability-cc-above-dd {k_min is the differential K when that is the lower} -body {
    set folder [run_fourport stab_low $case_low {dec 20 1e8 1e10} stab.dat]
    set hand [hand_k $folder $case_low]
    set result [support::run_post stability $folder {CODE 0}]
    support::report \
            [expr {[dict get $hand dd] < [dict get $hand cc] - 0.05 ? "" : "case does not have K_dd < K_cc"}] \
            [support::near k_dd_min [support::figure $result k_dd_min] [dict get $hand dd] 1e-4] \
            [support::near k_cc_min [support::figure $result k_cc_min] [dict get $hand cc] 1e-4] \
            [support::near k_min [support::figure $result k_min] [dict get $hand dd] 1e-4]
} -result {}

if {![info exists ::support::driver]} {
    tcltest::cleanupTests
    support::remove_scratch
}
