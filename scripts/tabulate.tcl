# ------------------------------------------------------------------------------
# tabulate.tcl    Table of figures from signoff values files
# ------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] values.tcl]

rf::main tabulate {
    if {[llength $argv] < 2} {
        error "usage: tabulate.tcl ROW\[,ROW...\] values.csv ..."
    }
    set rows [split [lindex $argv 0] ","]
    set values {}
    foreach path [lrange $argv 1 end] {
        foreach record [read_values $path] {
            lassign $record row where value
            dict set values $row $where $value
        }
    }

    # one line a place (corner and code), one column a row
    set places {}
    foreach row $rows {
        if {[dict exists $values $row]} {
            foreach where [dict keys [dict get $values $row]] {
                if {$where ni $places} {
                    lappend places $where
                }
            }
        }
    }
    if {[llength $places] == 0} {
        error "none of the rows $rows has a value"
    }

    puts [format "%-26s" place][join [lmap row $rows {format "%20s" $row}] ""]
    foreach where $places {
        set line [format "%-26s" $where]
        foreach row $rows {
            if {[dict exists $values $row $where]} {
                append line [format "%20.3f" [dict get $values $row $where]]
            } else {
                append line [format "%20s" -]
            }
        }
        puts $line
    }
}
