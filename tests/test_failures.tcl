# ------------------------------------------------------------------------------
# test_failures.tcl    Missing and garbled inputs fail every post script
# ------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] support.tcl]
namespace import ::tcltest::test

# ------------------------------------------------------------------------------
# Valid inputs per script
# ------------------------------------------------------------------------------

# Four-port rows with S31 = S42 = 3, S13 = S24 = 0.05, S11 = S22 = S33 =
# S44 = 0.2 and j0.1 across the input pair
proc fourport_rows {frequencies} {
    set values {
        1 1 {0.2 0} 1 2 {0 0.1} 2 1 {0 0.1} 2 2 {0.2 0}
        3 1 {3 0} 4 2 {3 0} 1 3 {0.05 0} 2 4 {0.05 0}
        3 3 {0.2 0} 4 4 {0.2 0}
    }
    set rows {}
    foreach f $frequencies {
        set row [list $f]
        foreach i {1 2 3 4} {
            foreach j {1 2 3 4} {
                set entry {0 0}
                foreach {a b value} $values {
                    if {$a == $i && $b == $j} {
                        set entry $value
                    }
                }
                lappend row {*}$entry
            }
        }
        lappend rows $row
    }
    return $rows
}

proc sine_file {path amplitude gain frequency stop} {
    set times [support::time_grid $stop 2e-12]
    set vin [support::tones $times [list [list $amplitude $frequency]]]
    set vout [support::tones $times [list [list [expr {$amplitude * $gain}] $frequency 0.5]]]
    support::write_data $path {time vin vout} [support::zip $times $vin $vout]
}

# Writes the valid inputs of one script into folder and returns the files
proc valid_inputs {script folder} {
    switch -- $script {
        sp {
            set frequencies {}
            for {set step 0} {$step <= 28} {incr step} {
                lappend frequencies [expr {1.8e9 + 50e6 * $step}]
            }
            support::write_data [file join $folder sp.dat] [support::sparameter_names] \
                    [fourport_rows $frequencies]
            return sp.dat
        }
        stability {
            support::write_data [file join $folder stab.dat] [support::sparameter_names] \
                    [fourport_rows {1e8 1e9 1e10}]
            return stab.dat
        }
        noise {
            foreach file {noise.dat noise_quiet_wells.dat} density {1.5e-9 1.4e-9} {
                set rows [lmap f {2.35e9 2.40e9 2.45e9 2.50e9 2.55e9} {list $f $density 4.5e-9}]
                support::write_data [file join $folder $file] \
                        {frequency inoise_spectrum onoise_spectrum} $rows
            }
            return {noise.dat noise_quiet_wells.dat}
        }
        compression {
            sine_file [file join $folder comp_lo.dat] [support::emf -42] 5.0 2.45e9 12e-9
            sine_file [file join $folder comp_hi.dat] [support::emf -22] 4.8 2.45e9 12e-9
            return {comp_lo.dat comp_hi.dat}
        }
        function {
            sine_file [file join $folder func.dat] 0.05 5.0 2.45e9 12e-9
            return func.dat
        }
        power {
            set times [support::time_grid 200e-9 50e-12]
            support::write_data [file join $folder power.dat] {time isupply ipair ibuffer} \
                    [support::zip $times [lmap t $times {expr {6e-3}}] [lmap t $times {expr {4e-3}}] \
                    [lmap t $times {expr {1.5e-3}}]]
            return power.dat
        }
        startup {
            set times [lreplace [support::time_grid 5e-6 2e-9] 0 0 1e-11]
            set rows [lmap t $times {list $t [expr {1e-3 * (1 - exp(-$t / 0.2e-6))}] 0.4 0.4}]
            support::write_data [file join $folder startup.dat] {time i_bias vb_1 vs_1} $rows
            return startup.dat
        }
        iip3 {
            set times [support::time_grid 110e-9 2e-12]
            foreach file {iip3_low.dat iip3_high.dat} scale {1.0 2.0} {
                set vin [support::tones $times [list [list [expr {0.01 * $scale}] 2.43e9] \
                        [list [expr {0.01 * $scale}] 2.47e9]]]
                set vout [support::tones $times [list [list [expr {0.05 * $scale}] 2.43e9] \
                        [list [expr {0.05 * $scale}] 2.47e9] [list [expr {1e-4 * $scale ** 3}] 2.39e9] \
                        [list [expr {1e-4 * $scale ** 3}] 2.51e9]]]
                support::write_data [file join $folder $file] {time vin vout} [support::zip $times $vin $vout]
            }
            return {iip3_low.dat iip3_high.dat}
        }
    }
    error "no inputs for $script"
}

set environment {CODE 1 VDD 1.8 TEMP 27 CORNER tt}
set arguments {
    sp {} stability {} noise {-wells 1} compression {} function {} power {}
    startup {-ramp 1e-6} iip3 {-settle 10e-9}
}

# ------------------------------------------------------------------------------
# Every script
# ------------------------------------------------------------------------------

dict for {script options} $arguments {
    test failures-$script-valid "$script.tcl passes on valid inputs, so the failures below are the inputs'" -body {
        set folder [support::new_folder ${script}_valid]
        valid_inputs $script $folder
        set result [support::run_post $script $folder $environment $options]
        list [dict get $result status] [dict get $result unparsed] \
                [expr {[dict size [dict get $result figures]] > 0}]
    } -result {0 {} 1}

    test failures-$script-missing "$script.tcl fails when an input file is missing" -body {
        set source [support::new_folder ${script}_source]
        set outcomes {}
        foreach file [valid_inputs $script $source] {
            set folder [support::new_folder ${script}_missing]
            valid_inputs $script $folder
            file delete [file join $folder $file]
            lappend outcomes [support::failure [support::run_post $script $folder $environment $options]]
        }
        lsort -unique $outcomes
    } -result {{1 1}}

    test failures-$script-word "$script.tcl fails when a data row holds a word" -body {
        set source [support::new_folder ${script}_source]
        set outcomes {}
        foreach file [valid_inputs $script $source] {
            set folder [support::new_folder ${script}_word]
            valid_inputs $script $folder
            support::garble [file join $source $file] [file join $folder $file] 2 1 garbage
            lappend outcomes [support::failure [support::run_post $script $folder $environment $options]]
        }
        lsort -unique $outcomes
    } -result {{1 1}}

    test failures-$script-short-row "$script.tcl fails when a data row lacks a field" -body {
        set source [support::new_folder ${script}_source]
        set outcomes {}
        foreach file [valid_inputs $script $source] {
            set folder [support::new_folder ${script}_short]
            valid_inputs $script $folder
            support::garble [file join $source $file] [file join $folder $file] 2 1 ""
            lappend outcomes [support::failure [support::run_post $script $folder $environment $options]]
        }
        lsort -unique $outcomes
    } -result {{1 1}}

    test failures-$script-empty "$script.tcl fails on an empty input file" -body {
        set source [support::new_folder ${script}_source]
        set outcomes {}
        foreach file [valid_inputs $script $source] {
            set folder [support::new_folder ${script}_empty]
            valid_inputs $script $folder
            close [open [file join $folder $file] w]
            lappend outcomes [support::failure [support::run_post $script $folder $environment $options]]
        }
        lsort -unique $outcomes
    } -result {{1 1}}

    test failures-$script-no-folder "$script.tcl fails when SIGNOFF_DIR is not a folder" -body {
        support::failure [support::run_post $script [file join [support::scratch] absent] \
                $environment $options]
    } -result {1 1}

    test failures-$script-wrong-columns "$script.tcl fails when a column it needs is renamed" -body {
        set source [support::new_folder ${script}_source]
        set outcomes {}
        foreach file [valid_inputs $script $source] {
            set folder [support::new_folder ${script}_renamed]
            valid_inputs $script $folder
            set channel [open [file join $source $file] r]
            set text [read $channel]
            close $channel
            set lines [split $text "\n"]
            set header [regexp -all -inline {\S+} [lindex $lines 0]]
            lset header end renamed
            lset lines 0 " [join $header { }]"
            set channel [open [file join $folder $file] w]
            puts -nonewline $channel [join $lines "\n"]
            close $channel
            lappend outcomes [support::failure [support::run_post $script $folder $environment $options]]
        }
        lsort -unique $outcomes
    } -result {{1 1}}
}

# ------------------------------------------------------------------------------
# Sweeps that miss the bench's ends
# ------------------------------------------------------------------------------

# Failure flags, and whether stderr names the sweep end that is off
proc span_refusal {result} {
    list {*}[support::failure $result] \
            [regexp {(starts|ends) at .*, expected} [dict get $result stderr]]
}

# Each input file in turn is cut and the others are left whole. An early
# cut keeps the first half of the rows and a short one drops the last row.
# A late cut drops the first half and a shifted one the first row.
dict for {script options} $arguments {
    foreach cut {early short late shifted} {
        test failures-$script-cut-$cut "$script.tcl fails on a sweep cut $cut in any of its files" -body {
            set source [support::new_folder ${script}_source]
            set outcomes {}
            foreach file [valid_inputs $script $source] {
                set folder [support::new_folder ${script}_$cut]
                valid_inputs $script $folder
                set count [llength [support::rows [file join $source $file]]]
                set half [expr {$count / 2}]
                switch -- $cut {
                    early   {set range [list 1 [expr {$count - $half}]]}
                    short   {set range [list 1 [expr {$count - 1}]]}
                    late    {set range [list [expr {$half + 1}] end]}
                    shifted {set range {2 end}}
                }
                support::cut_rows [file join $source $file] [file join $folder $file] {*}$range
                lappend outcomes [span_refusal [support::run_post $script $folder $environment $options]]
            }
            lsort -unique $outcomes
        } -result {{1 1 1}}
    }
}

if {![info exists ::support::driver]} {
    tcltest::cleanupTests
    support::remove_scratch
}
