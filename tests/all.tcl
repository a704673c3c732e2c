# ------------------------------------------------------------------------------
# all.tcl    Runs every measurement self-test and tallies listed misses
# ------------------------------------------------------------------------------

package require tcltest 2.5

set tests_folder [file dirname [file normalize [info script]]]

# ------------------------------------------------------------------------------
# Listed misses
# ------------------------------------------------------------------------------

# One "name reason" a line, blank lines and # lines ignored
proc read_misses {path} {
    set misses [dict create]
    if {![file exists $path]} {
        error "the list of misses $path is missing"
    }
    set channel [open $path r]
    set number 0
    foreach line [split [read $channel] "\n"] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {![regexp {^(\S+)\s+(\S.*)$} $line -> name reason]} {
            close $channel
            error "$path line $number names a test without a reason"
        }
        dict set misses $name $reason
    }
    close $channel
    return $misses
}

# ------------------------------------------------------------------------------
# Test files
# ------------------------------------------------------------------------------

set outcomes [dict create]

proc record {name outcome} {
    global outcomes
    if {[dict exists $outcomes $name]} {
        set name "$name (repeated)"
    }
    dict set outcomes $name $outcome
}

# Each file runs in its own interpreter. Its test command is wrapped so
# that every test's outcome comes back by name.
proc run_file {path} {
    set child [interp create]
    interp alias $child ::record {} record
    try {
        $child eval {
            namespace eval support {variable driver 1}
            package require tcltest 2.5
            rename ::tcltest::test ::tcltest::RecordedTest
            proc ::tcltest::test {name args} {
                variable numTests
                set failed $numTests(Failed)
                set skipped $numTests(Skipped)
                uplevel 1 [list ::tcltest::RecordedTest $name {*}$args]
                if {$numTests(Failed) > $failed} {
                    ::record $name failed
                } elseif {$numTests(Skipped) > $skipped} {
                    ::record $name skipped
                } else {
                    ::record $name passed
                }
            }
        }
        if {[catch {$child eval [list source $path]} message]} {
            record "[file tail $path] (load)" failed
            puts "==== [file tail $path] stopped while loading: $message"
        }
        catch {$child eval {support::remove_scratch}}
    } finally {
        interp delete $child
    }
}

set status [catch {
    set misses [read_misses [file join $tests_folder misses]]
    foreach path [lsort [glob -nocomplain -directory $tests_folder test_*.tcl]] {
        run_file $path
    }
    if {[dict size $outcomes] == 0} {
        error "no test ran"
    }
} message]
if {$status} {
    puts "all.tcl: $message"
    record "all.tcl (setup)" failed
    set misses [dict create]
}

# ------------------------------------------------------------------------------
# Tally
# ------------------------------------------------------------------------------

set passed 0
set failed 0
set unlisted 0
dict for {name outcome} $outcomes {
    if {$outcome eq "passed"} {
        incr passed
        if {[dict exists $misses $name]} {
            puts "listed miss passes now: $name (remove it from tests/misses)"
        }
        continue
    }
    incr failed
    if {[dict exists $misses $name]} {
        puts "listed miss: $name $outcome ([dict get $misses $name])"
    } else {
        puts "unlisted $outcome: $name"
        incr unlisted
    }
}
dict for {name reason} $misses {
    if {![dict exists $outcomes $name]} {
        puts "listed miss names no test: $name"
    }
}
puts "$passed passed, $failed failed"
exit [expr {$unlisted > 0}]
