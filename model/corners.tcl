# ------------------------------------------------------------------------------
# corners.tcl    Per-corner parameter files of the Kazbandi model
# ------------------------------------------------------------------------------

source [file join [file dirname [file dirname [file normalize [info script]]]] scripts rf.tcl]

namespace eval corners {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable fitted {
        TEMP_K F_IN Q_IN R_IN C_IN GM
        F0_0 F0_1 F0_2 F0_3 Q_L_0 Q_L_1 Q_L_2 Q_L_3 RP_0 RP_1 RP_2 RP_3
        AV R_LOSS GAMMA_DEV GAMMA_REST VN2_BUF
    }
    variable wake_bench wake_bias
}

# ------------------------------------------------------------------------------
# Files
# ------------------------------------------------------------------------------

proc corners::slurp {path} {
    if {![file isfile $path]} {
        error "$path is missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc corners::spit {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# ------------------------------------------------------------------------------
# Fitted parameters, "NAME VALUE" a line
# ------------------------------------------------------------------------------

proc corners::write_parameters {path values} {
    variable fitted
    set lines {}
    foreach name $fitted {
        if {![dict exists $values $name]} {
            error "no value of $name to write"
        }
        lappend lines [format "%-10s %.9g" $name [rf::number [dict get $values $name] $name]]
    }
    spit $path "[join $lines \n]\n"
}

# Values as written, so that a corner file repeats the fit's own digits
proc corners::read_parameters {path} {
    variable fitted
    set values [dict create]
    set number 0
    foreach line [split [slurp $path] "\n"] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp {^\s*([A-Z0-9_]+)\s+(\S+)\s*$} $line -> name value]} {
            error "$path line $number is not \"NAME VALUE\""
        }
        if {$name ni $fitted} {
            error "$path line $number names an unknown parameter $name"
        }
        if {[dict exists $values $name]} {
            error "$path gives $name twice"
        }
        rf::number $value "$name in $path"
        dict set values $name $value
    }
    foreach name $fitted {
        if {![dict exists $values $name]} {
            error "$path has no $name"
        }
    }
    return $values
}

# ------------------------------------------------------------------------------
# Runs of make model-sweep
# ------------------------------------------------------------------------------

# The model bench's folder of one corner, code 0
proc corners::model_folder {runs corner} {
    set base [file join $runs $corner spec model]
    foreach name [list ${corner}_code_0.0 ${corner}_code_0] {
        if {[file isdirectory [file join $base $name]]} {
            return [file join $base $name]
        }
    }
    error "no model run of $corner code 0 under $base"
}

# S21 and NF of the model at each band centre, codes 0 to 3, as the sweep
# printed them
proc corners::read_centres {path} {
    set lines [split [string trim [slurp $path]] "\n"]
    if {[lindex $lines 0] ne "code freq_hz s21_db nf_db"} {
        error "$path does not start with its header"
    }
    set found [dict create]
    foreach line [lrange $lines 1 end] {
        if {[llength $line] != 4} {
            error "$path holds a row of [llength $line] fields"
        }
        lassign $line code f s21 nf
        foreach value $line {
            rf::number $value "a value of $path"
        }
        if {$code in {0 1 2 3} && abs($f - [rf::band_centre $code]) < 1.0} {
            dict set found $code [list $s21 $nf]
        }
    }
    set centres {}
    foreach code {0 1 2 3} {
        if {![dict exists $found $code]} {
            error "$path has no point of code $code at its band centre"
        }
        lappend centres {*}[dict get $found $code]
    }
    return $centres
}

# Worst S21 difference that the model bench printed
proc corners::read_error {path} {
    if {![regexp -line {^s21_error_db\s*=\s*(\S+)\s*$} [slurp $path] -> value]} {
        error "$path holds no s21_error_db"
    }
    return [rf::number $value "s21_error_db in $path"]
}

# Wake-up time in microseconds, the largest that the wake bench printed in
# the runs under folder, from its deck (run.log) or its post script
# (post.log); log is signoff's own output of those runs
proc corners::read_wake {folder log} {
    variable wake_bench
    set runs [lsort [glob -nocomplain -type d -directory [file join $folder spec $wake_bench] *]]
    if {[llength $runs] == 0} {
        set reason "no run of the $wake_bench bench under $folder"
        if {[file isfile $log]} {
            set said [lindex [split [string trim [slurp $log]] "\n"] end]
            if {$said ne ""} {
                append reason " ($said)"
            }
        } else {
            append reason " and no $log"
        }
        error $reason
    }
    set worst ""
    foreach run $runs {
        set values {}
        foreach name {run.log post.log} {
            if {[file isfile [file join $run $name]]} {
                foreach {- value} [regexp -all -line -inline {^\s*t_wake_us\s*=\s*(\S+)\s*$} \
                                       [slurp [file join $run $name]]] {
                    lappend values $value
                }
            }
        }
        if {[llength $values] == 0} {
            error "$run prints no t_wake_us in run.log or post.log"
        }
        if {[llength $values] > 1} {
            error "$run prints t_wake_us [llength $values] times"
        }
        set value [rf::positive [lindex $values 0] "t_wake_us in $run"]
        if {$worst eq "" || $value > $worst} {
            set worst $value
        }
    }
    return $worst
}

# ------------------------------------------------------------------------------
# Corner file
# ------------------------------------------------------------------------------

# Text of one corner's include file. wake_s is empty where no wake-up time
# is known, which the file gives as NaN, and notes are comment lines under
# the banner.
proc corners::svh {name corner values centres wake_s notes} {
    variable fitted
    set rule "// [string repeat - 77]"
    set lines [list $rule "// $name    Kazbandi model parameters at $corner" $rule]
    foreach note $notes {
        lappend lines [string trimright "// $note"]
    }
    lappend lines "" "`define KAZBANDI_CORNER \"$corner\"" ""

    set entries {}
    foreach key $fitted {
        lappend entries [format "    .%-10s (%s)" $key [dict get $values $key]]
    }
    if {$wake_s eq ""} {
        lappend entries [format "    .%-10s (0.0 / 0.0)" T_WAKE]
    } elseif {[rf::number $wake_s T_WAKE] < 0.0} {
        error "$corner: T_WAKE $wake_s is negative"
    } else {
        lappend entries [format "    .%-10s (%.6g)" T_WAKE $wake_s]
    }
    lappend lines "`define KAZBANDI_PARAMETERS \\"
    foreach entry [lrange $entries 0 end-1] {
        lappend lines "[format %-40s $entry,] \\"
    }
    lappend lines [lindex $entries end]

    if {[llength $centres] > 0} {
        if {[llength $centres] != 8} {
            error "$corner: [llength $centres] centre values, expected 8"
        }
        lappend lines "" "// model S21 and NF (dB) at the band centres of codes 0 to 3" \
            "`define KAZBANDI_CENTRES \\"
        set rows {}
        foreach {s21 nf} $centres {
            lappend rows [format "    %s, %s" $s21 $nf]
        }
        foreach row [lrange $rows 0 end-1] {
            lappend lines "[format %-40s $row,] \\"
        }
        lappend lines [lindex $rows end]
    }
    return "[join $lines \n]\n"
}

# ------------------------------------------------------------------------------
# Wake bench configuration
# ------------------------------------------------------------------------------

# The block benches with the corners of the crossings configuration, whose
# sign-off corners the block benches already hold
proc corners::wake_config {crossings blocks} {
    set lines [list \
        "# generated by model/corners.tcl from $crossings, do not edit" \
        "include = \"$blocks\""]
    set inside 0
    set count 0
    foreach line [split [slurp $crossings] "\n"] {
        set line [string trim $line]
        if {$line eq {[[corner]]}} {
            set inside 1
            incr count
            lappend lines "" $line
        } elseif {[string index $line 0] eq "\["} {
            set inside 0
        } elseif {$inside && [regexp {^[a-z_]+\s*=} $line]} {
            lappend lines $line
        }
    }
    if {$count == 0} {
        error "$crossings holds no corner"
    }
    return "[join $lines \n]\n"
}

# ------------------------------------------------------------------------------
# Provenance
# ------------------------------------------------------------------------------

proc corners::commit {root} {
    if {[catch {exec git -C $root rev-parse --short HEAD} head]} {
        error "no commit to name: $head"
    }
    if {[catch {exec git -C $root status --porcelain --untracked-files=no} changes]} {
        error "no status to name: $changes"
    }
    if {$changes ne ""} {
        return "commit $head with uncommitted changes"
    }
    return "commit $head"
}

# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

# corners.tcl config CROSSINGS BLOCKS OUT
# corners.tcl write [-source TEXT] RUNS FOLDER CORNER...
proc corners::main {arguments} {
    variable root
    set arguments [lassign $arguments command]
    switch -- $command {
        config {
            if {[llength $arguments] != 3} {
                error "usage: corners.tcl config CROSSINGS BLOCKS OUT"
            }
            lassign $arguments crossings blocks out
            spit $out [wake_config $crossings $blocks]
        }
        write {
            set source ""
            if {[lindex $arguments 0] eq "-source"} {
                set arguments [lassign $arguments - source]
            }
            set corners [lassign $arguments runs folder]
            if {$runs eq "" || $folder eq "" || [llength $corners] == 0} {
                error "usage: corners.tcl write \[-source TEXT\] RUNS FOLDER CORNER..."
            }
            if {$source eq ""} {
                set source "make model-sweep on [commit $root]"
            }
            write_files $runs $folder $corners $source
        }
        default {
            error "usage: corners.tcl config|write ..."
        }
    }
}

# Gain and NF of every corner are read before any file is written. A
# missing wake-up time leaves T_WAKE unknown in its file and fails the run
# once every file is written.
proc corners::write_files {runs folder corners source} {
    set readings [dict create]
    foreach corner $corners {
        set run [model_folder $runs $corner]
        dict set readings $corner values [read_parameters [file join $run model_parameters.txt]]
        dict set readings $corner centres [read_centres [file join $run model_sweep.txt]]
        dict set readings $corner error [read_error [file join $run command.log]]
    }

    set missing {}
    file mkdir $folder
    foreach corner $corners {
        set notes [list \
            "generated by model/corners.tcl, do not edit" \
            "from $source" \
            "" \
            [format "model |S21| within %.2f dB of the transistors from 2.3 to 2.6 GHz at code 0" \
                 [dict get $readings $corner error]]]
        if {[catch {read_wake [file join $runs wake $corner] [file join $runs wake $corner.log]} wake]} {
            lappend missing "$corner: $wake"
            lappend notes "no wake-up time from the wake_bias bench, so T_WAKE is NaN"
            set wake_s ""
        } else {
            lappend notes [format "wake-up time %.3f us from the wake_bias bench of the bias block" $wake]
            set wake_s [expr {$wake * 1e-6}]
        }
        spit [file join $folder $corner.svh] \
            [svh $corner.svh $corner [dict get $readings $corner values] [dict get $readings $corner centres] $wake_s $notes]
        puts "corners.tcl: wrote [file join $folder $corner.svh]"
    }
    if {[llength $missing] > 0} {
        error "no wake-up time at [llength $missing] of [llength $corners] corners:\n  [join $missing "\n  "]"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {corners::main $argv} message]} {
        puts stderr "corners.tcl: $message"
        exit 1
    }
    exit 0
}
