# ------------------------------------------------------------------------------
# test_large_signal.tcl    Input compression point and supply current
# ------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] support.tcl]
namespace import ::tcltest::test

# Levels of benches/p1db.sp, dBm
set p1db_levels {-42 -30 -24 -20 -17 -15 -14 -13 -12 -11 -10 -9 -8 -7 -6 -5}

proc run_p1db {folder {environment {VDD 1.8}}} {
    return [support::run_post p1db $folder $environment]
}

# ------------------------------------------------------------------------------
# Memoryless cubic
# ------------------------------------------------------------------------------

# One tone of EMF A through a1 v + a3 v^3 gives a fundamental of
# (a1 + 3/4 a3 A^2) A, so the gain is 1 dB down where
# 3/4 |a3| A^2 = a1 (1 - 10^(-1/20)), with A^2 = 800 ohm * P.
proc cubic_change_db {a1 a3 dbm} {
    set square [expr {[support::emf $dbm] ** 2}]
    return [expr {20.0 * log10(abs($a1 + 0.75 * $a3 * $square) / $a1)}]
}

proc cubic_p1db_dbm {a1 a3} {
    return [expr {10.0 * log10((1.0 - 10.0 ** (-0.05)) * $a1 / (0.75 * abs($a3)) / 800.0 / 1e-3)}]
}

# The script interpolates in dB between the bracketing levels, each gain
# taken from the -42 dBm one
proc cubic_interpolated_dbm {a1 a3 below above} {
    set reference [cubic_change_db $a1 $a3 -42]
    set low [expr {[cubic_change_db $a1 $a3 $below] - $reference}]
    set high [expr {[cubic_change_db $a1 $a3 $above] - $reference}]
    return [expr {$below + (-1.0 - $low) / ($high - $low) * ($above - $below)}]
}

# Third harmonic over the fundamental, |a3| A^2 / 4 over |a1 + 3/4 a3 A^2|
proc cubic_third_dbc {a1 a3 dbm} {
    set square [expr {[support::emf $dbm] ** 2}]
    return [expr {20.0 * log10(abs($a3) * $square / 4.0 / abs($a1 + 0.75 * $a3 * $square))}]
}

# Fields of one level's row of the sweep table
proc sweep_row {folder level} {
    set channel [open [file join $folder p1db.csv] r]
    set lines [split [string trim [read $channel]] "\n"]
    close $channel
    foreach line $lines {
        set fields [split $line ","]
        if {[lindex $fields 0] eq $level} {
            return $fields
        }
    }
    error "no row for $level dBm"
}

proc run_cubic_sweep {name a1 a3 current square_law} {
    set folder [support::new_folder $name]
    support::ngspice_case p1db_cubic.sp $folder [list A1 $a1 A3 $a3 I0 $current K $square_law \
            LEVELS [join $::p1db_levels " "]] [lmap level $::p1db_levels {string cat p1db_ $level .dat}]
    return $folder
}

# a1 = 5 and a3 = -8 put the 1 dB point at -9.458 dBm, between the -10 and
# -9 dBm levels. The supply is 7.4 mA + 0.01 A/V^2 vin^2, whose mean over
# whole periods is 7.4 mA + 0.005 A^2.
test p1db-cubic {p1db_dbm and supply current of a memoryless cubic} -body {
    set folder [run_cubic_sweep p1db_cubic 5.0 -8.0 7.4e-3 0.01]
    set result [run_p1db $folder]
    set top [expr {1e3 * (7.4e-3 + 0.005 * [support::emf -5] ** 2)}]
    support::report \
            [support::near "p1db_dbm against the levels' interpolation" [support::figure $result p1db_dbm] \
                    [cubic_interpolated_dbm 5.0 -8.0 -10 -9] 0.005] \
            [support::near "p1db_dbm against the closed form" [support::figure $result p1db_dbm] \
                    [cubic_p1db_dbm 5.0 -8.0] 0.05] \
            [support::near drive_small_dbm [support::figure $result drive_small_dbm] -42 0.002] \
            [support::near gain_small_db [support::figure $result gain_small_db] \
                    [expr {20.0 * log10(10.0) + [cubic_change_db 5.0 -8.0 -42]}] 0.002] \
            [support::near expansion_db [support::figure $result expansion_db] 0.0 1e-6] \
            [support::near idd_small_ma [support::figure $result idd_small_ma] \
                    [expr {1e3 * (7.4e-3 + 0.005 * [support::emf -42] ** 2)}] 0.001] \
            [support::near drive_top_dbm [support::figure $result drive_top_dbm] -5 0.002] \
            [support::near idd_top_ma [support::figure $result idd_top_ma] $top 0.002] \
            [support::near "h3_dbc at -5 dBm" [lindex [sweep_row $folder -5] 4] [cubic_third_dbc 5.0 -8.0 -5] 0.06] \
            [support::near "h3_dbc at -20 dBm" [lindex [sweep_row $folder -20] 4] [cubic_third_dbc 5.0 -8.0 -20] 0.06]
} -result {}

# A stronger cubic moves the point 3 dB down, to -12.468 dBm
test p1db-cubic-doubled {doubling a3 moves p1db_dbm down by 3 dB} -body {
    set folder [run_cubic_sweep p1db_cubic_doubled 5.0 -16.0 7.4e-3 0.01]
    support::near p1db_dbm [support::figure [run_p1db $folder] p1db_dbm] \
            [cubic_interpolated_dbm 5.0 -16.0 -13 -12] 0.005
} -result {}

# The sweep table is still written, with the gain 1.5 dB up at -5 dBm
test p1db-never-compresses {an expanding cubic fails and leaves its sweep table} -body {
    set folder [run_cubic_sweep p1db_never 5.0 8.0 7.4e-3 0.01]
    set result [run_p1db $folder]
    list {*}[support::failure $result] [regexp {never falls} [dict get $result stderr]] \
            [support::near "change_db at -5 dBm" [lindex [sweep_row $folder -5] 3] \
                    [expr {[cubic_change_db 5.0 8.0 -5] - [cubic_change_db 5.0 8.0 -42]}] 0.005]
} -result {1 1 1 {}}

# ------------------------------------------------------------------------------
# Synthetic sweeps
# ------------------------------------------------------------------------------

# Gain 20 dB plus the given change at each listed level (0 where none is
# listed), a third harmonic 40 dB below the output tone, and a supply
# current of 7 mA plus 0.1 mA a level with a ripple at twice the tone.
# skew moves one level's drive by that many dB.
proc sweep_files {name changes args} {
    set options [dict merge {stop 12e-9 skew {} sign 1.0} $args]
    set folder [support::new_folder $name]
    set times [support::time_grid [dict get $options stop] 4e-12]
    set index 0
    foreach level $::p1db_levels {
        set change 0.0
        if {[dict exists $changes $level]} {
            set change [dict get $changes $level]
        }
        set drive $level
        if {[dict exists $options skew $level]} {
            set drive [expr {$level + [dict get $options skew $level]}]
        }
        set amplitude [support::emf $drive]
        set vin [support::tones $times [list [list $amplitude 2.45e9 0.3]]]
        set output [expr {5.0 * $amplitude * 10.0 ** ($change / 20.0)}]
        set vout [support::tones $times [list [list $output 2.45e9 2.1] [list [expr {1e-2 * $output}] 7.35e9 0.4]]]
        set current [expr {[dict get $options sign] * (7e-3 + 1e-4 * $index)}]
        set supply [support::tones $times [list [list 1e-3 4.9e9 0.7]] $current]
        support::write_data [file join $folder p1db_${level}.dat] {time vin vout isupply} \
                [support::zip $times $vin $vout $supply]
        incr index
    }
    return $folder
}

# A rise of up to 0.5 dB, then -0.4 dB at -12 and -1.4 dB at -11 dBm,
# puts the point 0.6 of the way from -12 to -11 dBm, where the current
# is 7.8 mA + 0.06 mA
test p1db-expansion-first {expansion then compression, interpolated between -12 and -11 dBm} -body {
    set result [run_p1db [sweep_files p1db_expansion \
            {-15 0.3 -14 0.5 -13 0.2 -12 -0.4 -11 -1.4 -10 -2.0 -9 -2.5 -8 -3 -7 -3.5 -6 -4 -5 -4.5}]]
    support::report \
            [support::near p1db_dbm [support::figure $result p1db_dbm] -11.4 0.002] \
            [support::near expansion_db [support::figure $result expansion_db] 0.5 0.002] \
            [support::near gain_small_db [support::figure $result gain_small_db] 20.0 0.002] \
            [support::near idd_small_ma [support::figure $result idd_small_ma] 7.0 0.001] \
            [support::near idd_p1db_ma [support::figure $result idd_p1db_ma] 7.86 0.001] \
            [support::near idd_top_ma [support::figure $result idd_top_ma] 8.5 0.001]
} -result {}

# A gain 1.5 dB up must not read as the crossing
test p1db-rise-not-drop {a 1.5 dB rise is passed over and the fall at -6 dBm is taken} -body {
    set result [run_p1db [sweep_files p1db_rise {-12 1.5 -11 1.5 -10 1.0 -7 0.2 -6 -1.0 -5 -2.0}]]
    support::report \
            [support::near p1db_dbm [support::figure $result p1db_dbm] -6.0 0.002] \
            [support::near expansion_db [support::figure $result expansion_db] 1.5 0.002]
} -result {}

# Dropping 1 dB already at -30 dBm brackets the point with the reference
test p1db-first-step {a drop of 2 dB at -30 dBm puts the point halfway from -42 dBm} -body {
    set changes {}
    foreach level [lrange $::p1db_levels 1 end] {
        lappend changes $level -2.0
    }
    support::near p1db_dbm [support::figure [run_p1db [sweep_files p1db_first $changes]] p1db_dbm] \
            -36.0 0.002
} -result {}

test p1db-table {the sweep table names its generator and holds every level} -body {
    set folder [sweep_files p1db_table {-10 -0.5 -9 -1.5 -8 -2 -7 -2 -6 -2 -5 -2}]
    support::figure [run_p1db $folder] p1db_dbm
    set channel [open [file join $folder p1db.csv] r]
    set lines [split [string trim [read $channel]] "\n"]
    close $channel
    list [regexp {generated by scripts/p1db.tcl} [lindex $lines 0]] [lindex $lines 1] [llength $lines] \
            [lindex $lines 2] [lindex $lines 12]
} -result {1 level_dbm,drive_dbm,gain_db,change_db,h3_dbc,idd_ma,power_mw 18 -42,-42.000,20.000,0.000,-40.0,7.0000,12.600 -10,-10.000,19.500,-0.500,-40.0,8.0000,14.400}

# ------------------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------------------

set compressing {-10 -0.5 -9 -1.5 -8 -2 -7 -2 -6 -2 -5 -2}

test p1db-never-drops {a sweep whose gain never falls 1 dB fails} -body {
    set result [run_p1db [sweep_files p1db_flat {-8 -0.6 -7 -0.8 -6 -0.9 -5 -0.99}]]
    list {*}[support::failure $result] [regexp {never falls} [dict get $result stderr]]
} -result {1 1 1}

test p1db-missing-level {a sweep without its -13 dBm file fails} -body {
    set folder [sweep_files p1db_missing $compressing]
    file delete [file join $folder p1db_-13.dat]
    set result [run_p1db $folder]
    list {*}[support::failure $result] [regexp {p1db_-13.dat is missing} [dict get $result stderr]]
} -result {1 1 1}

test p1db-garbled {a non-number in the -20 dBm file fails} -body {
    set folder [sweep_files p1db_garbled $compressing]
    set path [file join $folder p1db_-20.dat]
    support::garble $path $path 50 2 1.2.3
    support::failure [run_p1db $folder]
} -result {1 1}

test p1db-drive-off {a drive 0.3 dB off its level, at the reference or higher up, fails} -body {
    lmap level {-42 -9} {
        set result [run_p1db [sweep_files p1db_drive $compressing skew [list $level 0.3]]]
        list {*}[support::failure $result] [regexp "p1db_$level.dat: drive is" [dict get $result stderr]]
    }
} -result {{1 1 1} {1 1 1}}

test p1db-drive-inside {a drive 0.15 dB off its level reads as measured} -body {
    set result [run_p1db [sweep_files p1db_inside $compressing skew {-42 -0.15}]]
    support::near drive_small_dbm [support::figure $result drive_small_dbm] -42.15 0.002
} -result {}

test p1db-cut-run {runs that stop at 10 ns fail on their end} -body {
    set result [run_p1db [sweep_files p1db_cut $compressing stop 10e-9]]
    list {*}[support::failure $result] [regexp {ends at} [dict get $result stderr]]
} -result {1 1 1}

test p1db-vdd-missing {p1db.tcl fails without SIGNOFF_VDD} -body {
    support::failure [run_p1db [sweep_files p1db_novdd $compressing] {}]
} -result {1 1}

test p1db-negative-supply {a supply current of the wrong sign fails} -body {
    support::failure [run_p1db [sweep_files p1db_negative $compressing sign -1.0]]
} -result {1 1}

# ------------------------------------------------------------------------------
# large_signal.tcl
# ------------------------------------------------------------------------------

# A run folder as signoff sim leaves it, with the post logs of both benches
# at tt and ss_hot and the sweep table at tt
proc records_folder {name {iip3_tt ""}} {
    if {$iip3_tt eq ""} {
        set iip3_tt "iip3_dbm = -9.26192\nim3_slope = 2.92001"
    }
    set folder [support::new_folder $name]
    set logs [dict create \
            iip3/tt $iip3_tt \
            iip3/ss_hot "iip3_dbm = -8.5\nim3_slope = 3.1" \
            p1db/tt "gain_small_db = 14.7\nexpansion_db = 0.05\np1db_dbm = -9.4\nidd_small_ma = 7.4\nidd_p1db_ma = 8.1" \
            p1db/ss_hot "gain_small_db = 13.7\nexpansion_db = 0.2\np1db_dbm = -10.25\nidd_small_ma = 7.1\nidd_p1db_ma = 7.9"]
    dict for {place text} $logs {
        file mkdir [file join $folder spec $place]
        set channel [open [file join $folder spec $place post.log] w]
        puts $channel $text
        close $channel
    }
    set channel [open [file join $folder spec p1db tt p1db.csv] w]
    puts $channel "# generated by scripts/p1db.tcl from the runs of benches/p1db.sp"
    puts $channel "level_dbm,drive_dbm,gain_db,change_db,h3_dbc,idd_ma,power_mw"
    puts $channel "-42,-42.001,14.700,0.000,-68.0,7.4000,13.320"
    puts $channel "-5,-5.002,11.200,-3.500,-16.3,9.1000,16.380"
    close $channel
    return $folder
}

# Flags of a table run that must fail: non-zero exit, and a reason on
# stderr. The table may print the corners that it has first.
proc table_failure {result} {
    return [list [expr {[dict get $result status] != 0}] [expr {[string trim [dict get $result stderr]] ne ""}]]
}

proc records_lines {result} {
    return [lmap line [split [dict get $result stdout] "\n"] {regexp -all -inline {\S+} $line}]
}

test large-signal-table {each corner's figures in column order, and the tt sweep} -body {
    set folder [records_folder records]
    set result [support::run_post large_signal $folder {} [list $folder tt ss_hot]]
    set lines [records_lines $result]
    list [dict get $result status] [lindex $lines 3] [lindex $lines 4] [lindex $lines 9] [lindex $lines 10]
} -result {0 {tt -9.262 2.920 -9.400 14.700 0.050 7.400 8.100} {ss_hot -8.500 3.100 -10.250 13.700 0.200 7.100 7.900} {-42 -42.001 14.700 0.000 -68.0 7.400 13.320} {-5 -5.002 11.200 -3.500 -16.3 9.100 16.380}}

test large-signal-missing-figure {a corner without its IIP3 figure fails} -body {
    set folder [records_folder records_missing {im3_slope = 2.92001}]
    set result [support::run_post large_signal $folder {} [list $folder tt ss_hot]]
    list {*}[table_failure $result] [regexp {iip3 at tt printed no iip3_dbm} [dict get $result stderr]]
} -result {1 1 1}

# ss_hot's p1db post log holds the script's error, as signoff leaves it
test large-signal-no-p1db {a corner without P1dB keeps its row and sweep, and the table fails} -body {
    set folder [records_folder records_no_p1db]
    set channel [open [file join $folder spec p1db ss_hot post.log] w]
    puts $channel "p1db.tcl: the gain never falls 1.0 dB below its small-signal value up to -5.001 dBm"
    close $channel
    file copy [file join $folder spec p1db tt p1db.csv] [file join $folder spec p1db ss_hot p1db.csv]
    set result [support::run_post large_signal $folder {} [list $folder tt ss_hot]]
    set lines [records_lines $result]
    list {*}[table_failure $result] [lindex $lines 4] [lindex $lines 12] \
            [regexp {p1db at ss_hot: .*never falls} [dict get $result stderr]]
} -result {1 1 {ss_hot -8.500 3.100 - - - - -} {The same at ss_hot, whose run gave no P1dB} 1}

test large-signal-missing-corner {a corner that was not run fails} -body {
    set folder [records_folder records_corner]
    table_failure [support::run_post large_signal $folder {} [list $folder tt ss_hot ff_cold]]
} -result {1 1}

test large-signal-unparsed {a post log line that is no figure fails} -body {
    set folder [records_folder records_unparsed "iip3_dbm = -9.26192\nim3_slope = 2.92001\nerror: slope"]
    table_failure [support::run_post large_signal $folder {} [list $folder tt ss_hot]]
} -result {1 1}

test large-signal-garbled-sweep {a sweep row with a field missing fails} -body {
    set folder [records_folder records_garbled]
    set path [file join $folder spec p1db tt p1db.csv]
    set channel [open $path a]
    puts $channel "-4,-4.001,10.9,-3.8,-15.0,9.3"
    close $channel
    table_failure [support::run_post large_signal $folder {} [list $folder tt ss_hot]]
} -result {1 1}

if {![info exists ::support::driver]} {
    tcltest::cleanupTests
}
