# ------------------------------------------------------------------------------
# test_noise.tcl    noise.tcl against a known ladder and a lone resistor
# ------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] support.tcl]
source [file join $::support::scripts rf.tcl]
namespace import ::tcltest::test

set boltzmann 1.380649e-23
set ladder {C1 1e-12 L1 3e-9 R2 80}

# ------------------------------------------------------------------------------
# Hand model of noise_ladder.sp
# ------------------------------------------------------------------------------

# Each side is a 50 ohm noiseless source, shunt C1, series L1 and shunt R2
# at 290 K across the output. With e the differential EMF,
#   H  = v(bp,bn)/e = Za/(Rs + Za) * R2/(R2 + jwL1),  Za = 1/(jwC1 + 1/(R2 + jwL1))
#   Zb = R2 || (jwL1 + Rs || 1/(jwC1))
# The two R2 are uncorrelated, so the output noise is 2 (4kT/R2) |Zb|^2
# and F = 1 + 2 (4kT/R2) |Zb|^2 / |H|^2 / (4kT 100 ohm).
proc hand_nf_db {f values} {
    dict with values {}
    set rs [support::c::new 50]
    set w [expr {2.0 * acos(-1.0) * $f}]
    set zc [support::c::new 0 [expr {-1.0 / ($w * $C1)}]]
    set zl [support::c::new 0 [expr {$w * $L1}]]
    set r2 [support::c::new $R2]
    set branch [support::c::add $r2 $zl]
    set za [support::c::parallel $zc $branch]
    set h [support::c::mul [support::c::div $za [support::c::add $rs $za]] \
            [support::c::div $r2 $branch]]
    set zb [support::c::parallel $r2 [support::c::add $zl [support::c::parallel $rs $zc]]]
    set ratio [expr {2.0 * [support::c::mod $zb]**2 / $R2 / [support::c::mod $h]**2 / 100.0}]
    return [expr {10.0 * log10(1.0 + $ratio)}]
}

# The ladder deck sweeps 1.8 to 3.2 GHz, wider than the bench
set ladder_span {-first 1.8e9 -last 3.2e9}

proc run_ladder {name temperature} {
    set folder [support::new_folder $name]
    support::ngspice_case noise_ladder.sp $folder [dict merge $::ladder [list \
            TEMP $temperature DTEMP [expr {16.85 - $temperature}]]] noise.dat
    return $folder
}

# Synthetic noise.dat with a flat input-referred density
proc flat_noise {name density} {
    set folder [support::new_folder $name]
    set rows {}
    foreach f {2.35e9 2.45e9 2.55e9} {
        lappend rows [list $f $density [expr {3.0 * $density}]]
    }
    support::write_data [file join $folder noise.dat] \
            {frequency inoise_spectrum onoise_spectrum} $rows
    return $folder
}

# ------------------------------------------------------------------------------
# Known answer
# ------------------------------------------------------------------------------

test noise-ladder-every-code {nf_db matches the ladder's hand figure at each centre} -body {
    set folder [run_ladder ladder_tt 27]
    set messages {}
    foreach {code centre} {0 2.55e9 1 2.45e9 2 2.40e9 3 2.35e9} {
        set result [support::run_post noise $folder [list CODE $code TEMP 27] $ladder_span]
        lappend messages [support::near "nf_db code $code" \
                [support::figure $result nf_db] [hand_nf_db $centre $ladder] 0.005]
    }
    support::report {*}$messages
} -result {}

test noise-ladder-varies {the ladder's NF differs between centres, so a wrong centre shows} -body {
    expr {abs([hand_nf_db 2.55e9 $ladder] - [hand_nf_db 2.35e9 $ladder]) > 0.1}
} -result 1

test noise-ladder-corners {the ladder at -20 and 85 C with numeric dtemp gives the same NF} -body {
    set messages {}
    foreach temperature {-20 85} {
        set folder [run_ladder ladder_$temperature $temperature]
        set result [support::run_post noise $folder [list CODE 1 TEMP $temperature] $ladder_span]
        lappend messages [support::near "nf_db at $temperature C" \
                [support::figure $result nf_db] [hand_nf_db 2.45e9 $ladder] 0.005]
    }
    support::report {*}$messages
} -result {}

# ------------------------------------------------------------------------------
# Reference temperature
# ------------------------------------------------------------------------------

test noise-reference-value {the reference for 50 ohm is 4 k 290 K 50 ohm = 8.0e-19 V^2/Hz} -body {
    support::near reference [rf::noise_reference 50] 8.0078e-19 0.0005e-19
} -result {}

test noise-reference-ignores-temp {F = 2 for inoise^2 = 4 k 290 K 100 ohm at every SIGNOFF_TEMP} -body {
    set folder [flat_noise flat [expr {sqrt(4.0 * $boltzmann * 290.0 * 100.0)}]]
    set messages {}
    foreach temperature {-20 27 85} {
        set result [support::run_post noise $folder [list CODE 1 TEMP $temperature]]
        lappend messages [support::near "nf_db at $temperature C" \
                [support::figure $result nf_db] [expr {10.0 * log10(2.0)}] 1e-4]
    }
    support::report {*}$messages
} -result {}

test noise-source-resistance {-rs sets the reference resistance, default 100 ohm} -body {
    set folder [flat_noise rs [expr {sqrt(4.0 * $boltzmann * 290.0 * 50.0)}]]
    set default [support::run_post noise $folder {CODE 2}]
    set fifty [support::run_post noise $folder {CODE 2} {-rs 50}]
    support::report \
            [support::near "nf_db default" [support::figure $default nf_db] [expr {10.0 * log10(1.5)}] 1e-4] \
            [support::near "nf_db -rs 50" [support::figure $fifty nf_db] [expr {10.0 * log10(2.0)}] 1e-4]
} -result {}

test noise-lone-resistor {a lone 50 ohm resistor with dtemp = 16.85 - T reads 8.0e-19 V^2/Hz} -body {
    set messages {}
    foreach temperature {-20 27 85} {
        set folder [support::new_folder lone_$temperature]
        support::ngspice_case lone_resistor.sp $folder \
                [list TEMP $temperature DTEMP [expr {16.85 - $temperature}]] lone.dat
        foreach row [support::rows [file join $folder lone.dat]] {
            set density [expr {[lindex $row 1] ** 2}]
            lappend messages [support::near "onoise^2 at $temperature C, [lindex $row 0] Hz" \
                    $density 8.0078e-19 0.004e-19]
        }
    }
    support::report {*}$messages
} -result {}

test noise-lone-resistor-no-dtemp {without dtemp the resistor follows the corner, 85 C reads 9.9e-19} -body {
    set folder [support::new_folder lone_plain]
    support::ngspice_case lone_resistor.sp $folder {TEMP 85 DTEMP 0} lone.dat
    set density [expr {[lindex [support::rows [file join $folder lone.dat]] 0 1] ** 2}]
    support::near "onoise^2 at 85 C" $density [expr {4.0 * $boltzmann * 358.15 * 50.0}] 0.004e-19
} -result {}

# ------------------------------------------------------------------------------
# Share of the well estimate
# ------------------------------------------------------------------------------

# noise.dat at F = 3 and noise_quiet_wells.dat at F = 2, so the wells' share
# is 10 log10(3/2) = 1.761 dB, and a swapped sign shows
proc well_pair {name} {
    set reference [expr {4.0 * $::boltzmann * 290.0 * 100.0}]
    set folder [flat_noise $name [expr {sqrt(2.0 * $reference)}]]
    set rows {}
    foreach f {2.35e9 2.45e9 2.55e9} {
        lappend rows [list $f [expr {sqrt($reference)}] 1e-9]
    }
    support::write_data [file join $folder noise_quiet_wells.dat] \
            {frequency inoise_spectrum onoise_spectrum} $rows
    return $folder
}

test noise-well-share {-wells 1 gives the NF less the NF with quiet wells} -body {
    set result [support::run_post noise [well_pair wells] {CODE 0} {-wells 1}]
    support::report \
            [support::near nf_db [support::figure $result nf_db] [expr {10.0 * log10(3.0)}] 1e-4] \
            [support::near well_noise_db [support::figure $result well_noise_db] \
                    [expr {10.0 * log10(1.5)}] 1e-4]
} -result {}

test noise-well-share-off {without -wells there is no well_noise_db figure} -body {
    set result [support::run_post noise [well_pair wells_off] {CODE 0}]
    dict exists [dict get $result figures] well_noise_db
} -result 0

test noise-well-share-missing {-wells 1 with no noise_quiet_wells.dat fails} -body {
    set folder [flat_noise wells_missing 1e-9]
    support::failure [support::run_post noise $folder {CODE 0} {-wells 1}]
} -result {1 1}

test noise-well-share-garbled {-wells 1 with a garbled or cut second file fails and prints no nf_db} -body {
    set outcomes {}
    foreach {name damage} {
        word  {support::garble $quiet $quiet 2 1 garbage}
        short {support::garble $quiet $quiet 2 1 ""}
        cut   {support::cut_rows $whole $quiet 1 2}
        late  {support::cut_rows $whole $quiet 2 end}
    } {
        set folder [well_pair wells_$name]
        set quiet [file join $folder noise_quiet_wells.dat]
        set whole [file join $folder whole.dat]
        file copy $quiet $whole
        eval $damage
        set result [support::run_post noise $folder {CODE 0} {-wells 1}]
        lappend outcomes [list $name {*}[support::failure $result] [dict size [dict get $result figures]]]
    }
    set outcomes
} -result {{word 1 1 0} {short 1 1 0} {cut 1 1 0} {late 1 1 0}}

test noise-ladder-bench-span {the ladder's 1.8 to 3.2 GHz sweep fails against the bench's 2.35 to 2.55 GHz} -body {
    set folder [run_ladder ladder_span 27]
    set result [support::run_post noise $folder {CODE 1 TEMP 27}]
    list {*}[support::failure $result] [regexp {starts at .*, expected 2350000000} [dict get $result stderr]]
} -result {1 1 1}

test noise-first-file-cut {a noise.dat that ends at 2.45 GHz fails, though the centre of code 1 lies inside} -body {
    set folder [well_pair first_cut]
    set path [file join $folder noise.dat]
    file rename $path [file join $folder whole.dat]
    support::cut_rows [file join $folder whole.dat] $path 1 2
    support::failure [support::run_post noise $folder {CODE 1} {-wells 1}]
} -result {1 1}

if {![info exists ::support::driver]} {
    tcltest::cleanupTests
    support::remove_scratch
}
