# ------------------------------------------------------------------------------
# values.tcl    Reader of the values.csv that signoff leaves
# ------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] rf.tcl]

# Records {row where value netlist} with a value, in file order
proc read_values {path} {
    if {![file exists $path]} {
        error "values file $path is missing"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] "\n"]
    close $channel
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "$path does not start with the values header"
    }
    set records {}
    foreach line [lrange $lines 1 end] {
        set fields [split $line ","]
        if {[llength $fields] != 5} {
            error "$path: garbled line \"$line\""
        }
        lassign $fields row where value unit netlist
        if {$value ne ""} {
            lappend records [list $row $where [rf::number $value "$row at $where"] $netlist]
        }
    }
    return $records
}
