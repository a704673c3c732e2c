# ------------------------------------------------------------------------------
# results_table.tcl    README results table from a signoff run
# ------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] values.tcl]

set corners {tt ss_cold ss_hot ff_cold ss_hot_rc_low}

# [[spec]] rows of a TOML file
proc spec_rows {path} {
    set channel [open $path r]
    set lines [split [read $channel] "\n"]
    close $channel
    set rows {}
    set row {}
    set in_spec 0
    foreach line $lines {
        set line [string trim $line]
        if {[string match {\[*} $line]} {
            if {[dict exists $row name]} {
                lappend rows $row
            }
            set row {}
            set in_spec [expr {$line eq {[[spec]]}}]
            if {$in_spec} {
                dict set row stretch false
            }
            continue
        }
        if {$in_spec && [regexp {^(name|figure|min|max|unit|stretch|about)\s*=\s*(.*)$} $line -> key value]} {
            dict set row $key [string trim $value {"}]
        }
    }
    if {[dict exists $row name]} {
        lappend rows $row
    }
    return $rows
}

# row -> list of {corner value netlist}
proc values_by_row {path} {
    set values {}
    foreach record [read_values $path] {
        lassign $record row where value netlist
        dict lappend values $row [list [lindex [split $where " "] 0] $value $netlist]
    }
    return $values
}

# Source words of the table: signoff records a whole-circuit row as
# schematic while any of its cells has no layout, and the buffer and bias
# never get one, so the core's own layout key decides what the word means.
proc source_words {config} {
    set channel [open $config r]
    set text [read $channel]
    close $channel
    set drawn 0
    foreach block [split [string map {{[[cell]]} \x01} $text] \x01] {
        if {[regexp {\nname\s*=\s*"kazbandi_core"} $block] && [regexp {\nlayout\s*=} $block]} {
            set drawn 1
        }
    }
    if {$drawn} {
        return {schematic "C-extracted core, schematic buffer and bias" layout "C-extracted core"}
    }
    return {schematic "schematic" layout "C-extracted core"}
}

proc worst {row entries corner} {
    set picked {}
    foreach entry $entries {
        lassign $entry where value
        if {$where eq $corner} {
            lappend picked $value
        }
    }
    if {[llength $picked] == 0} {
        return ""
    }
    # A row with both bounds shows the value farthest from their middle
    if {[dict exists $row min] && [dict exists $row max]} {
        set middle [expr {0.5 * ([dict get $row min] + [dict get $row max])}]
        set farthest [lindex $picked 0]
        foreach value $picked {
            if {abs($value - $middle) > abs($farthest - $middle)} {
                set farthest $value
            }
        }
        return $farthest
    }
    if {[dict exists $row min]} {
        return [rf::worst_of min $picked]
    }
    return [rf::worst_of max $picked]
}

rf::main results_table.tcl {
    # values.csv of the whole circuit and of the core, and the sentence that
    # names the run
    lassign $argv values_path core_path run readme
    if {$readme eq ""} {
        error "usage: results_table.tcl VALUES CORE_VALUES RUN README"
    }
    set values [values_by_row $values_path]
    set core [values_by_row $core_path]

    # The core's rows carry its own extraction's word
    set core_rows {}
    foreach row [concat [spec_rows signoff/kazbandi_core.limits.toml] [spec_rows signoff/kazbandi_core.toml]] {
        set name [dict get $row name]
        if {[dict exists $core $name]} {
            dict set values core_$name [lmap entry [dict get $core $name] {lreplace $entry 2 2 core}]
        }
        dict set row name core_$name
        lappend core_rows $row
    }
    set rows [concat [spec_rows signoff/kazbandi.limits.toml] [spec_rows signoff/kazbandi.toml] $core_rows]
    set words [dict merge [source_words signoff/kazbandi.toml] {core "RC-extracted core"}]

    set table [list "$run" "" \
        "| Row | Limit | [join $::corners { | }] | Source |" \
        "|[string repeat {---|} [expr {[llength $::corners] + 3}]]"]
    foreach row $rows {
        set name [dict get $row name]
        set unit [expr {[dict exists $row unit] ? " [dict get $row unit]" : ""}]
        if {[dict exists $row min] && [dict exists $row max]} {
            set limit "[dict get $row min] to [dict get $row max]$unit"
        } elseif {[dict exists $row min]} {
            set limit "≥ [dict get $row min]$unit"
        } else {
            set limit "≤ [dict get $row max]$unit"
        }
        if {[dict get $row stretch] eq "true"} {
            append limit " (stretch)"
        }
        set cells {}
        set sources {}
        foreach corner $::corners {
            set entries [expr {[dict exists $values $name] ? [dict get $values $name] : {}}]
            set value [worst $row $entries $corner]
            if {$value eq ""} {
                lappend cells "-"
            } else {
                lappend cells [format "%.2f" $value]
                foreach entry $entries {
                    set word [lindex $entry 2]
                    if {[dict exists $words $word]} {
                        set word [dict get $words $word]
                    }
                    if {$word ni $sources} {
                        lappend sources $word
                    }
                }
            }
        }
        set source [expr {[llength $sources] ? [join $sources ", "] : "not measured"}]
        if {[llength $sources] && [dict exists $row figure] && [string match model.* [dict get $row figure]]} {
            set source "model against the $source"
        }
        lappend table "| $name | $limit | [join $cells { | }] | $source |"
    }

    set channel [open $readme r]
    set text [read $channel]
    close $channel
    # table between the results markers
    set begin "<!-- results: generated by scripts/results_table.tcl -->"
    set end "<!-- end of results -->"
    set first [string first $begin $text]
    set last [string first $end $text]
    if {$first < 0 || $last < $first} {
        error "$readme has no results markers"
    }
    set text [string cat [string range $text 0 [expr {$first + [string length $begin] - 1}]] \
            "\n" [join $table "\n"] "\n" [string range $text $last end]]
    set channel [open $readme w]
    puts -nonewline $channel $text
    close $channel
}
