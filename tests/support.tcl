# ------------------------------------------------------------------------------
# support.tcl    Shared procedures for the measurement self-tests
# ------------------------------------------------------------------------------

package require tcltest 2.5
package require math::complexnumbers

namespace eval support {
    variable tests   [file dirname [file normalize [info script]]]
    variable root    [file dirname $tests]
    variable scripts [file join $root scripts]
    variable cases   [file join $tests cases]
    variable scratch ""
    variable counter 0
    variable pi      [expr {acos(-1.0)}]
}

# ------------------------------------------------------------------------------
# Scratch folders
# ------------------------------------------------------------------------------

# One scratch folder per process, outside the repository
proc support::scratch {} {
    variable scratch
    if {$scratch eq ""} {
        set base /tmp
        if {[info exists ::env(TMPDIR)] && [file isdirectory $::env(TMPDIR)]} {
            set base $::env(TMPDIR)
        }
        set scratch [file join $base kazbandi-tests-[pid]-[clock clicks]]
        file mkdir $scratch
    }
    return $scratch
}

proc support::new_folder {name} {
    variable counter
    incr counter
    set folder [file join [scratch] [format %03d $counter]-$name]
    file mkdir $folder
    return $folder
}

proc support::remove_scratch {} {
    variable scratch
    if {$scratch ne "" && [file isdirectory $scratch]} {
        file delete -force $scratch
    }
    set scratch ""
}

# ------------------------------------------------------------------------------
# ngspice cases
# ------------------------------------------------------------------------------

# Copies a case deck into folder with @NAME@ tokens replaced, runs
# ngspice there and checks that each expected file was written
proc support::ngspice_case {case folder tokens outputs} {
    variable cases
    set channel [open [file join $cases $case] r]
    set text [read $channel]
    close $channel
    set mapping {}
    dict for {name value} $tokens {
        lappend mapping @${name}@ $value
    }
    set text [string map $mapping $text]
    if {[regexp {@[A-Z0-9_]+@} $text token]} {
        error "case $case leaves token $token unset"
    }
    set deck [file join $folder [file rootname [file tail $case]].sp]
    set channel [open $deck w]
    puts -nonewline $channel $text
    close $channel

    set here [pwd]
    cd $folder
    try {
        set status [catch {exec ngspice -b $deck > ngspice.log 2>@1} message]
    } finally {
        cd $here
    }
    if {$status} {
        error "ngspice failed on $case: $message"
    }
    set channel [open [file join $folder ngspice.log] r]
    set log [read $channel]
    close $channel
    foreach line [split $log "\n"] {
        if {[regexp -nocase {^\s*error} $line]} {
            error "ngspice reported on $case: $line"
        }
    }
    foreach output $outputs {
        if {![file exists [file join $folder $output]]} {
            error "ngspice wrote no $output for $case"
        }
    }
    return $log
}

# ------------------------------------------------------------------------------
# Post scripts
# ------------------------------------------------------------------------------

# Runs scripts/NAME.tcl with SIGNOFF_DIR = folder and the given
# SIGNOFF_* variables, and returns status, stdout, stderr, figures and
# unparsed (stdout lines that are not "name = number") as a dict
proc support::run_post {name folder {environment {}} {arguments {}}} {
    variable scripts
    set saved [dict create]
    foreach key [array names ::env SIGNOFF_*] {
        dict set saved $key $::env($key)
        unset ::env($key)
    }
    set ::env(SIGNOFF_DIR) $folder
    dict for {key value} $environment {
        set ::env(SIGNOFF_$key) $value
    }
    set errors [file join [scratch] stderr-[pid].txt]
    try {
        set status [catch {exec [info nameofexecutable] [file join $scripts $name.tcl] \
                {*}$arguments 2> $errors} output options]
    } finally {
        foreach key [array names ::env SIGNOFF_*] {
            unset ::env($key)
        }
        dict for {key value} $saved {
            set ::env($key) $value
        }
    }
    set code 0
    if {$status} {
        # exec appends this line to the stdout of a child that exits non-zero
        regsub {\n?child process exited abnormally$} $output "" output
        set code -1
        set error_code [dict get $options -errorcode]
        if {[lindex $error_code 0] eq "CHILDSTATUS"} {
            set code [lindex $error_code 2]
        }
    }
    set channel [open $errors r]
    set error_text [read $channel]
    close $channel
    file delete $errors

    set figures [dict create]
    set unparsed {}
    foreach line [split $output "\n"] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $line -> key value] \
                && [string is double -strict $value]} {
            dict set figures $key $value
        } else {
            lappend unparsed $line
        }
    }
    return [dict create status $code stdout $output stderr $error_text \
            figures $figures unparsed $unparsed]
}

# Figure from a run that must have passed cleanly
proc support::figure {result name} {
    if {[dict get $result status] != 0} {
        error "post script failed: [string trim [dict get $result stderr]]"
    }
    if {[llength [dict get $result unparsed]]} {
        error "unparsed output: [dict get $result unparsed]"
    }
    if {![dict exists $result figures $name]} {
        error "no figure $name in: [dict get $result stdout]"
    }
    return [dict get $result figures $name]
}

# Flags of a run that must fail. The first is 1 when it exited non-zero
# and printed nothing, the second when it said why on stderr.
proc support::failure {result} {
    return [list [expr {[dict get $result status] != 0 && [string trim [dict get $result stdout]] eq ""}] \
            [expr {[string trim [dict get $result stderr]] ne ""}]]
}

# ------------------------------------------------------------------------------
# Data files
# ------------------------------------------------------------------------------

# Writes a wrdata-style file, header names and then rows of numbers
proc support::write_data {path names rows} {
    set channel [open $path w]
    puts $channel " [join [lmap name $names {format %-15s $name}] { }]"
    foreach row $rows {
        puts $channel " [join [lmap value $row {format %.9e $value}] { }]"
    }
    close $channel
    return $path
}

# Header of a four-port S file
proc support::sparameter_names {} {
    set names frequency
    foreach i {1 2 3 4} {
        foreach j {1 2 3 4} {
            lappend names S_${i}_${j} S_${i}_${j}
        }
    }
    return $names
}

# Replaces one field of one data row (row 1 is the first after the header)
proc support::garble {source target row field value} {
    set channel [open $source r]
    set lines [split [string trimright [read $channel] "\n"] "\n"]
    close $channel
    set fields [regexp -all -inline {\S+} [lindex $lines $row]]
    if {$value eq ""} {
        set fields [lreplace $fields $field $field]
    } else {
        lset fields $field $value
    }
    lset lines $row " [join $fields { }]"
    set channel [open $target w]
    puts $channel [join $lines "\n"]
    close $channel
}

# Keeps data rows first to last (1 is the first after the header, end
# allowed) under the header
proc support::cut_rows {source target first last} {
    set channel [open $source r]
    set lines [split [string trimright [read $channel] "\n"] "\n"]
    close $channel
    set rows [lrange $lines 1 end]
    if {$last ne "end"} {
        set last [expr {$last - 1}]
    }
    set kept [lrange $rows [expr {$first - 1}] $last]
    set channel [open $target w]
    puts $channel [join [list [lindex $lines 0] {*}$kept] "\n"]
    close $channel
    return [llength $kept]
}

# ------------------------------------------------------------------------------
# Hand calculations
# ------------------------------------------------------------------------------

# Complex numbers from tcllib, independent of scripts/rf.tcl
namespace eval support::c {
    foreach {alias target} {add + sub - mul * div / mod mod exp exp conj conj} {
        interp alias {} ::support::c::$alias {} ::math::complexnumbers::$target
    }
}

proc support::c::new {re {im 0.0}} {
    return [::math::complexnumbers::complex $re $im]
}

proc support::c::parallel {a b} {
    return [div [mul $a $b] [add $a $b]]
}

# 2x2 complex matrices as {{a b} {c d}}
namespace eval support::m2 {}

proc support::m2::mul {p q} {
    set result {}
    foreach i {0 1} {
        set row {}
        foreach j {0 1} {
            lappend row [::support::c::add [::support::c::mul [lindex $p $i 0] [lindex $q 0 $j]] \
                    [::support::c::mul [lindex $p $i 1] [lindex $q 1 $j]]]
        }
        lappend result $row
    }
    return $result
}

proc support::m2::add {p q} {
    return [lmap row_p $p row_q $q {lmap x $row_p y $row_q {::support::c::add $x $y}}]
}

proc support::m2::scale {p factor} {
    return [lmap row $p {lmap x $row {::support::c::mul $x $factor}}]
}

proc support::m2::inverse {p} {
    lassign [lindex $p 0] a b
    lassign [lindex $p 1] c d
    set determinant [::support::c::sub [::support::c::mul $a $d] [::support::c::mul $b $c]]
    set minus [::support::c::new -1.0]
    set b [::support::c::mul $minus $b]
    set c [::support::c::mul $minus $c]
    return [list [list [::support::c::div $d $determinant] [::support::c::div $b $determinant]] \
            [list [::support::c::div $c $determinant] [::support::c::div $a $determinant]]]
}

# S = (I - z0 Y)(I + z0 Y)^-1 of a two-port admittance matrix
proc support::m2::s_from_y {y z0} {
    set identity [list [list [::support::c::new 1] [::support::c::new 0]] \
            [list [::support::c::new 0] [::support::c::new 1]]]
    set z0y [scale $y [::support::c::new $z0]]
    set minus [add $identity [scale $z0y [::support::c::new -1]]]
    set plus [add $identity $z0y]
    return [mul $minus [inverse $plus]]
}

# Stability factor K written out from its definition
proc support::m2::k_factor {s} {
    lassign [lindex $s 0] s11 s12
    lassign [lindex $s 1] s21 s22
    set delta [::support::c::sub [::support::c::mul $s11 $s22] [::support::c::mul $s12 $s21]]
    set m11 [::support::c::mod $s11]
    set m22 [::support::c::mod $s22]
    set md [::support::c::mod $delta]
    set loop [::support::c::mod [::support::c::mul $s12 $s21]]
    return [expr {(1 - $m11**2 - $m22**2 + $md**2) / (2 * $loop)}]
}

# Edwards-Sinsky mu written out from its definition
proc support::m2::mu_factor {s} {
    lassign [lindex $s 0] s11 s12
    lassign [lindex $s 1] s21 s22
    set delta [::support::c::sub [::support::c::mul $s11 $s22] [::support::c::mul $s12 $s21]]
    set m11 [::support::c::mod $s11]
    set near [::support::c::mod [::support::c::sub $s22 [::support::c::mul $delta [::support::c::conj $s11]]]]
    set loop [::support::c::mod [::support::c::mul $s21 $s12]]
    return [expr {(1 - $m11**2) / ($near + $loop)}]
}

# Edwards-Sinsky mu' (source side) written out from its definition
proc support::m2::mu_prime_factor {s} {
    lassign [lindex $s 0] s11 s12
    lassign [lindex $s 1] s21 s22
    set delta [::support::c::sub [::support::c::mul $s11 $s22] [::support::c::mul $s12 $s21]]
    set m22 [::support::c::mod $s22]
    set near [::support::c::mod [::support::c::sub $s11 [::support::c::mul $delta [::support::c::conj $s22]]]]
    set loop [::support::c::mod [::support::c::mul $s21 $s12]]
    return [expr {(1 - $m22**2) / ($near + $loop)}]
}

# ------------------------------------------------------------------------------
# Comparisons
# ------------------------------------------------------------------------------

# Empty when |got - want| <= tolerance, else a line saying what differs
proc support::near {what got want tolerance} {
    if {![string is double -strict $got]} {
        return "$what: got \"$got\", want $want"
    }
    if {abs($got - $want) <= $tolerance} {
        return ""
    }
    return "$what: got $got, want $want (tolerance $tolerance)"
}

# Joins the non-empty messages of a list of checks
proc support::report {args} {
    return [join [lsearch -all -inline -not -exact $args ""] "\n"]
}

# Data rows of a wrdata file as lists of numbers, without checks
proc support::rows {path} {
    set channel [open $path r]
    set lines [lrange [split [string trim [read $channel]] "\n"] 1 end]
    close $channel
    return [lmap line $lines {regexp -all -inline {\S+} $line}]
}

# ------------------------------------------------------------------------------
# Synthetic waveforms
# ------------------------------------------------------------------------------

# Non-uniform time grid from 0 to stop, steps between 0.5 and 1.5 times
# step, from a fixed seed
proc support::time_grid {stop step {seed 7}} {
    expr {srand($seed)}
    set times {0.0}
    set t 0.0
    while {$t < $stop} {
        set t [expr {min($stop, $t + $step * (0.5 + rand()))}]
        lappend times $t
    }
    return $times
}

# Sum of cosines {amplitude frequency phase} plus an offset, at each time
proc support::tones {times components {offset 0.0}} {
    variable pi
    set values {}
    foreach t $times {
        set sum $offset
        foreach component $components {
            lassign $component amplitude frequency phase
            if {$phase eq ""} {
                set phase 0.0
            }
            set sum [expr {$sum + $amplitude * cos(2.0 * $pi * $frequency * $t + $phase)}]
        }
        lappend values $sum
    }
    return $values
}

# Peak EMF of a source with the given available power (dBm) in 100 ohm
proc support::emf {dbm} {
    return [expr {sqrt(800.0 * 1e-3 * 10.0 ** ($dbm / 10.0))}]
}

# Rows from parallel columns
proc support::zip {args} {
    set rows {}
    set count [llength [lindex $args 0]]
    for {set index 0} {$index < $count} {incr index} {
        lappend rows [lmap column $args {lindex $column $index}]
    }
    return $rows
}

# Nested lists of numbers printed to six digits, for exact matching
proc support::digits {value} {
    if {[string is double -strict $value]} {
        set text [format %.6g $value]
        return [expr {$text eq "-0" ? "0" : $text}]
    }
    return [lmap element $value {digits $element}]
}
