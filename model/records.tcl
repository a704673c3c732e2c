# ------------------------------------------------------------------------------
# records.tcl    Model gain and NF records over every corner
# ------------------------------------------------------------------------------

source [file join [file dirname [file dirname [file normalize [info script]]]] scripts rf.tcl]
source [file join [file dirname [file normalize [info script]]] corners.tcl]

# Sweep rows (code, frequency, S21, NF) of one corner's model run
proc sweep_rows {runs corner} {
    set path [file join [corners::model_folder $runs $corner] model_sweep.txt]
    if {![file isfile $path]} {
        error "model sweep $path is missing"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] "\n"]
    close $channel
    if {[lindex $lines 0] ne "code freq_hz s21_db nf_db"} {
        error "$path does not start with its header"
    }
    set rows [lmap line [lrange $lines 1 end] {
        if {[llength $line] != 4} {
            error "$path holds a row of [llength $line] fields"
        }
        foreach value $line {
            rf::number $value "a value of $path"
        }
        set line
    }]
    if {[llength $rows] != 404} {
        error "$path holds [llength $rows] rows, expected 4 codes of 101 points"
    }
    return $rows
}

rf::main records.tcl {
    set runs [lindex $argv 0]
    set corners [lrange $argv 1 end]
    if {$runs eq "" || [llength $corners] == 0} {
        error "usage: records.tcl RUNS CORNER..."
    }

    # every point
    set channel [open [file join $runs records.csv] w]
    puts $channel "corner,code,freq_ghz,s21_db,nf_db"
    set summary {}
    foreach corner $corners {
        foreach row [sweep_rows $runs $corner] {
            lassign $row code f s21 nf
            puts $channel [format "%s,%d,%.3f,%.3f,%.3f" $corner $code [expr {$f / 1e9}] $s21 $nf]
            set centre [rf::band_centre $code]
            if {abs($f - $centre) < 1.0} {
                dict set summary $corner $code [list $s21 $nf]
            }
            if {$f >= 2.3e9 - 1.0 && $f <= 2.6e9 + 1.0} {
                if {![dict exists $summary $corner peak$code] || $s21 > [dict get $summary $corner peak$code]} {
                    dict set summary $corner peak$code $s21
                }
            }
        }
    }
    close $channel

    # centre figures a code
    puts [format "%-16s %5s %10s %10s %10s" corner code s21_db peak_db nf_db]
    foreach corner $corners {
        foreach code {0 1 2 3} {
            lassign [dict get $summary $corner $code] s21 nf
            puts [format "%-16s %5d %10.2f %10.2f %10.2f" $corner $code $s21 \
                      [dict get $summary $corner peak$code] $nf]
        }
    }
}
