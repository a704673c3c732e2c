# ------------------------------------------------------------------------------
# test_blocker.tcl    Device-voltage margin under a blocker
# ------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] support.tcl]
namespace import ::tcltest::test

set pi [expr {acos(-1.0)}]

# ------------------------------------------------------------------------------
# Synthetic runs
# ------------------------------------------------------------------------------

# Columns of blocker.sp, every node at 0.5 V on a 1 V supply with both
# code pins low. The least margin at rest is then 1.48 V, set by the
# 0.5 V between the code pins and the nodes.
set blocker_columns {
    vdd dp dn sp sn vg vcas vbf iref code0 code1 pw1 pw2 pw3 pw4 outp outn
    xp xn gp gn x0 y0 x1 y1 g0 g1 bias0 bias1 w0 w1 sink_p sink_n pg pc pk pb rx ry
}

# Node swings are {offset amplitude} at 0.5 GHz from the settle time on,
# with an optional {offset amplitude before} where "before" is the level
# held until the settle time.
proc blocker_run {name swings args} {
    set options [dict merge {stop 16e-9 settle 8e-9 drive -10 level -10} $args]
    set folder [support::new_folder blocker_$name]
    set times [support::time_grid [dict get $options stop] 8e-12]
    set settle [dict get $options settle]
    set columns [list [support::tones $times [list [list [support::emf [dict get $options drive]] 2.45e9]]] \
            [lrepeat [llength $times] [dict get $options level]]]
    foreach node $::blocker_columns {
        set offset [expr {$node eq "vdd" ? 1.0 : $node in {code0 code1} ? 0.0 : 0.5}]
        set amplitude 0.0
        set before ""
        if {[dict exists $swings $node]} {
            lassign [dict get $swings $node] offset amplitude before
        }
        if {$before eq ""} {
            set before $offset
        }
        set values {}
        foreach t $times {
            if {$t < $settle} {
                lappend values $before
            } else {
                lappend values [expr {$offset + $amplitude * cos(2.0 * $::pi * 0.5e9 * ($t - $settle))}]
            }
        }
        lappend columns $values
    }
    support::write_data [file join $folder blocker.dat] [list time vin pin {*}$::blocker_columns] \
            [support::zip $times {*}$columns]
    return $folder
}

proc blocker_figures {folder} {
    set result [support::run_post blocker $folder]
    return [lmap name {margin_v margin_device margin_kind} {support::figure $result $name}]
}

# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

# vcas at 0.5 +- 1.2 V puts 1.2 V across M3's gate and source, so 0.78 V
# is left. The 1.9 V held before the settle time must not count.
test blocker-known-answer {margin of a cascode gate swing, settle time honoured} -body {
    set folder [blocker_run known {vcas {0.5 1.2 1.9}}]
    lassign [blocker_figures $folder] margin device kind
    support::report \
            [support::near margin_v $margin 0.78 1e-3] \
            [support::near margin_device $device 3 0] \
            [support::near margin_kind $kind 1 0]
} -result {}

test blocker-at-rest {a quiet circuit keeps the 1.48 V of its code pins} -body {
    set folder [blocker_run rest {}]
    support::near margin_v [lindex [blocker_figures $folder] 0] 1.48 1e-6
} -result {}

# pw3 at 0.5 +- 0.6 V forward-biases M3's body to source by 0.6 V
test blocker-forward-junction {a junction forward-biased by 0.6 V gives -0.3 V} -body {
    set folder [blocker_run forward {pw3 {0.5 0.6}}]
    lassign [blocker_figures $folder] margin device kind
    support::report \
            [support::near margin_v $margin -0.3 1e-3] \
            [support::near margin_device $device 3 0] \
            [support::near margin_kind $kind 4 0]
} -result {}

# pw1 held 0.9 V below M1's source reverse-biases its junction
test blocker-reverse-junction {a reverse-biased junction counts nothing} -body {
    set folder [blocker_run reverse {pw1 {-0.4 0.0}}]
    support::near margin_v [lindex [blocker_figures $folder] 0] 1.48 1e-6
} -result {}

# ry above the 1 V supply by 0.45 V forward-biases MPR's drain junction
test blocker-pfet-junction {a pfet drain above its n-well by 0.45 V gives -0.15 V} -body {
    set folder [blocker_run pfet {ry {1.45 0.0}}]
    lassign [blocker_figures $folder] margin device kind
    support::report \
            [support::near margin_v $margin -0.15 1e-6] \
            [support::near margin_kind $kind 4 0]
} -result {}

# Code 0 low and code 1 high, so only x0 and y0 count
test blocker-off-nodes {off switch extremes from the low bit only} -body {
    set folder [blocker_run off {code1 {1.0 0.0} x0 {0.5 0.4} y0 {0.6 0.3} x1 {-0.2 0.0} y1 {1.2 0.0}}]
    set result [support::run_post blocker $folder]
    support::report \
            [support::near off_node_min_v [support::figure $result off_node_min_v] 0.1 1e-3] \
            [support::near off_node_max_v [support::figure $result off_node_max_v] 0.9 1e-3]
} -result {}

# ------------------------------------------------------------------------------
# Worst of two
# ------------------------------------------------------------------------------

# M3 through vcas and MPK through pk, each the worse in turn. pk stays
# within 0.3 V above the supply, so MPK's drain junction does not count.
test blocker-worst-pk {MPK worse than M3} -body {
    set folder [blocker_run worst_pk {vcas {0.5 1.2} pk {0.2 1.0}}]
    lassign [blocker_figures $folder] margin device
    support::report [support::near margin_v $margin 0.18 1e-3] [support::near margin_device $device 22 0]
} -result {}

test blocker-worst-m3 {M3 worse than MPK} -body {
    set folder [blocker_run worst_m3 {vcas {0.5 1.4} pk {0.2 0.5}}]
    lassign [blocker_figures $folder] margin device
    support::report [support::near margin_v $margin 0.58 1e-3] [support::near margin_device $device 3 0]
} -result {}

# ------------------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------------------

test blocker-cut-run {a run that stops at 12 ns fails} -body {
    support::failure [support::run_post blocker [blocker_run cut {} stop 12e-9]]
} -result {1 1}

test blocker-missing-file {no blocker.dat fails} -body {
    support::failure [support::run_post blocker [support::new_folder blocker_missing]]
} -result {1 1}

test blocker-garbled {a non-number in a row fails} -body {
    set folder [blocker_run garbled {}]
    set path [file join $folder blocker.dat]
    support::garble $path $path 40 5 1.2.3
    support::failure [support::run_post blocker $folder]
} -result {1 1}

test blocker-short-row {a row with a field missing fails} -body {
    set folder [blocker_run short {}]
    set path [file join $folder blocker.dat]
    support::garble $path $path 40 5 ""
    support::failure [support::run_post blocker $folder]
} -result {1 1}

test blocker-missing-column {a file without bias0 fails} -body {
    set folder [blocker_run column {}]
    set path [file join $folder blocker.dat]
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set channel [open $path w]
    puts -nonewline $channel [string map {bias0 bias9} $text]
    close $channel
    support::failure [support::run_post blocker $folder]
} -result {1 1}

test blocker-wrong-drive {a -20 dBm drive in a -10 dBm run fails} -body {
    support::failure [support::run_post blocker [blocker_run drive {} drive -20]]
} -result {1 1}

test blocker-no-figure-on-failure {a failed run prints no figure} -body {
    dict get [support::run_post blocker [blocker_run cut_quiet {} stop 12e-9]] stdout
} -result {}

if {![info exists ::support::driver]} {
    tcltest::cleanupTests
}
