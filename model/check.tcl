# ------------------------------------------------------------------------------
# check.tcl    Kazbandi model fitted and held to the transistors
# ------------------------------------------------------------------------------

set model_folder [file dirname [file normalize [info script]]]
set root         [file dirname $model_folder]
source [file join $root scripts rf.tcl]
source [file join $model_folder fit.tcl]
source [file join $model_folder corners.tcl]

namespace eval check {
    variable rs      100.0
    variable compare {2.3e9 2.6e9}
    variable folder  ""
    variable header  ""
    variable netlist ""
    variable bodies  {}
}

# ------------------------------------------------------------------------------
# Files
# ------------------------------------------------------------------------------

proc check::slurp {path} {
    if {![file isfile $path]} {
        error "$path is missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc check::spit {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Lines of each subcircuit, lower case, by name
proc check::parse_netlist {text} {
    set bodies [dict create]
    set name ""
    foreach line [split [string tolower $text] "\n"] {
        if {[regexp {^\s*\.subckt\s+(\S+)} $line -> opened]} {
            set name $opened
            dict set bodies $name {}
        } elseif {[regexp {^\s*\.ends} $line]} {
            set name ""
        } elseif {$name ne ""} {
            dict lappend bodies $name $line
        }
    }
    return $bodies
}

# A deck's text with its includes inlined. A file that defines a cell of
# the netlist is dropped with its own includes, because the netlist carries
# that cell (extracted, where it is drawn).
proc check::expand {path} {
    variable bodies
    set text [slurp $path]
    foreach name [dict keys [parse_netlist $text]] {
        if {[dict exists $bodies $name]} {
            return ""
        }
    }
    set lines {}
    foreach line [split $text "\n"] {
        if {[regexp -nocase {^\s*\.include\s+"?([^"\s]+)"?} $line -> target]} {
            lappend lines [string trimright [expand [file join [file dirname $path] $target]] "\n"]
        } else {
            lappend lines $line
        }
    }
    return [join $lines "\n"]
}

# Title line, then the corner header and netlist of the run, then the
# deck. The deck's own default code gives way to the header's.
proc check::compose {deck name} {
    variable header
    variable netlist
    variable folder
    set body [split [expand $deck] "\n"]
    set lines [list [lindex $body 0] ".include \"$header\"" ".include \"$netlist\""]
    foreach line [lrange $body 1 end] {
        if {![regexp -nocase {^\s*\.param\s+code\s*=} $line]} {
            lappend lines $line
        }
    }
    spit [file join $folder $name.sp] "[join $lines \n]\n"
}

# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

proc check::ngspice {name} {
    variable folder
    set log [file join $folder $name.log]
    if {[catch {exec sh -c {cd "$1" && exec ngspice -b "$2.sp" > "$2.log" 2>&1} sh $folder $name} message]} {
        error "ngspice failed on $name.sp ($message), see $log"
    }
    foreach line [split [slurp $log] "\n"] {
        if {[regexp -nocase {^\s*(error|fatal)\b|error:|aborted|timestep too small|no such command|unable to open|undefined parameter|is not a valid} $line]} {
            error "ngspice reported \"[string trim $line]\" in $log"
        }
    }
}

proc check::table {name} {
    variable folder
    rf::read_data [file join $folder $name]
}

# A whole noise plot written by wrdata, which repeats its frequency
# column. Returns names and a dict of real columns.
proc check::noise_plot {name} {
    variable folder
    set path [file join $folder $name]
    set lines [split [string trim [slurp $path]] "\n"]
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[lrange $names 0 1] ne {frequency frequency}} {
        error "$path does not begin with its frequency column twice"
    }
    set names [lreplace $names 1 1]
    set columns [dict create]
    foreach column $names {
        dict set columns $column {}
    }
    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        set fields [lreplace [regexp -all -inline {\S+} $line] 1 1]
        if {[llength $fields] != [llength $names]} {
            error "$path row $row has [llength $fields] fields, expected [llength $names]"
        }
        foreach column $names field $fields {
            if {![string is double -strict $field]} {
                error "$path row $row holds a non-number \"$field\""
            }
            dict lappend columns $column $field
        }
    }
    if {$row < 4} {
        error "$path holds fewer than three frequencies"
    }
    return [list $names $columns]
}

# ------------------------------------------------------------------------------
# Guards
# ------------------------------------------------------------------------------

# The header must load this corner's models and temperature, and every
# block must be transistors
proc check::guard {} {
    variable header
    variable netlist
    variable bodies
    set text [slurp $header]
    set process [rf::env SIGNOFF_PROCESS]
    if {![regexp "corners/$process\\.spice" $text]} {
        error "the header does not load the $process models"
    }
    if {![regexp -line {^\.temp\s+(\S+)} $text -> temp] || abs($temp - [rf::env SIGNOFF_TEMP]) > 1e-9} {
        error "the header's temperature is not SIGNOFF_TEMP"
    }
    set bodies [parse_netlist [slurp $netlist]]
    foreach cell {kazbandi_core kazbandi_buffer kazbandi_bias} {
        if {![dict exists $bodies $cell]} {
            error "the netlist has no cell $cell"
        }
        if {[transistors $cell] == 0} {
            error "cell $cell holds no transistor"
        }
    }
}

# Transistors below a cell, through its subcircuits
proc check::transistors {cell} {
    variable bodies
    set count 0
    foreach line [dict get $bodies $cell] {
        set fields [regexp -all -inline {\S+} $line]
        if {[string index [lindex $fields 0] 0] ne "x"} {
            continue
        }
        foreach field [lrange $fields 1 end] {
            if {[regexp {^sky130_fd_pr__[np]fet_} $field]} {
                incr count
            } elseif {[dict exists $bodies $field]} {
                incr count [transistors $field]
            }
        }
    }
    return $count
}

# Noise group of every transistor and resistor below cell, by instance
# path: device (input devices), loss (gate resistors), tank (array
# switches and resistors, de-Q resistor) or rest (cascodes, body resistors)
proc check::core_groups {cell prefix} {
    variable bodies
    set gate {(^|_)g[pn]$}
    set groups [dict create]
    foreach line [dict get $bodies $cell] {
        set fields [regexp -all -inline {\S+} $line]
        if {[string index [lindex $fields 0] 0] ne "x"} {
            continue
        }
        set nodes {}
        foreach field [lrange $fields 1 end] {
            if {[string first = $field] >= 0} {
                break
            }
            lappend nodes $field
        }
        set model [lindex $nodes end]
        set nodes [lrange $nodes 0 end-1]
        set path $prefix.[lindex $fields 0]
        if {[dict exists $bodies $model]} {
            set groups [dict merge $groups [core_groups $model $path]]
        } elseif {[string match sky130_fd_pr__*fet* $model]} {
            set control [lindex $nodes 1]
            if {[regexp $gate $control]} {
                dict set groups $path device
            } elseif {[regexp {(^|_)code[01]$} $control]} {
                dict set groups $path tank
            } else {
                dict set groups $path rest
            }
        } elseif {[string match sky130_fd_pr__res* $model]} {
            if {[lsearch -regexp $nodes $gate] >= 0} {
                dict set groups $path loss
            } elseif {[lsearch -regexp $nodes {(^|_)pw\d$}] >= 0} {
                dict set groups $path rest
            } else {
                dict set groups $path tank
            }
        }
    }
    return $groups
}

# ------------------------------------------------------------------------------
# Input-side noise
# ------------------------------------------------------------------------------

# Group of a noise source by its instance path; the core's tank parts
# are counted by the tank's own term
proc check::group_of {path core} {
    if {[regexp {^x(lg|ls|rt|rg)} $path]} {
        return loss
    }
    set parts [split $path .]
    for {set i 1} {$i < [llength $parts]} {incr i} {
        set prefix [join [lrange $parts 0 $i] .]
        if {[dict exists $core $prefix]} {
            return [dict get $core $prefix]
        }
    }
    return rest
}

# Input-referred densities (V2/Hz) of the input devices, the gate and
# inductor losses, the rest (cascodes, bias, wells) and the core's tank parts
proc check::input_noise {name} {
    lassign [noise_plot $name] names columns
    set totals [dict get $columns onoise_spectrum]
    set inputs [dict get $columns inoise_spectrum]
    set core [core_groups kazbandi_core xcore]
    foreach group {device loss tank} {
        if {$group ni [dict values $core]} {
            error "the core shows no $group noise source"
        }
    }

    # one entry a device, its parts (name.id, name_thermal) left out
    set known [dict create]
    foreach column $names {
        dict set known $column 1
    }
    set count [llength $totals]
    set groups [dict create]
    foreach group {device loss rest tank} {
        dict set groups $group [lrepeat $count 0.0]
    }
    set contributors 0
    foreach column $names {
        if {![regsub {^onoise[._][a-z]\.} $column {} path]
                || [dict exists $known [string range $column 0 [string last . $column]-1]]
                || [dict exists $known [string range $column 0 [string last _ $column]-1]]} {
            continue
        }
        incr contributors
        set group [group_of $path $core]
        set sum {}
        foreach old [dict get $groups $group] value [dict get $columns $column] {
            lappend sum [expr {$old + $value * $value}]
        }
        dict set groups $group $sum
    }
    if {$contributors < 10} {
        error "$name lists $contributors noise sources, too few"
    }

    # the groups must add up to the total before each is referred
    set result [dict create device {} loss {} rest {} tank {}]
    for {set i 0} {$i < $count} {incr i} {
        set total [expr {[lindex $totals $i] ** 2}]
        set sum 0.0
        dict for {group values} $groups {
            set sum [expr {$sum + [lindex $values $i]}]
        }
        if {abs($sum - $total) > 0.01 * $total} {
            error "$name: noise sources add to $sum V2/Hz against a total of $total"
        }
        set refer [expr {([lindex $inputs $i] / [lindex $totals $i]) ** 2}]
        dict for {group values} $groups {
            dict lappend result $group [expr {[lindex $values $i] * $refer}]
        }
    }
    return [list [dict get $columns frequency] $result]
}

# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

rf::main check.tcl {
    set check::folder  [rf::env SIGNOFF_DIR]
    set check::header  [rf::env SIGNOFF_HEADER]
    set check::netlist [rf::env SIGNOFF_NETLIST]
    set code   [expr {int(round([rf::env SIGNOFF_CODE]))}]
    set temp_k [expr {[rf::env SIGNOFF_TEMP] + 273.15}]
    set rs     $check::rs
    check::guard

    # block runs and the whole circuit
    check::compose [file join $model_folder input.sp]  input
    check::compose [file join $model_folder tank.sp]   tank
    check::compose [file join $model_folder buffer.sp] buffer
    check::compose [file join $root benches sp.sp]     whole_sp
    check::compose [file join $root benches noise.sp]  whole_noise
    foreach name {input tank buffer whole_sp whole_noise} {
        check::ngspice $name
    }

    # input match and transconductance
    set table [check::table input_ac.dat]
    set frequencies [rf::scale $table frequency]
    set impedances {}
    set loop_currents {}
    set drain_currents {}
    foreach ep [rf::column $table v(ep) complex] inp [rf::column $table v(inp) complex] \
            inn [rf::column $table v(inn) complex] dp [rf::column $table v(dp) complex] \
            dn [rf::column $table v(dn) complex] {
        set current [rf::cdiv [rf::csub $ep $inp] {50.0 0.0}]
        lappend impedances [rf::cdiv [rf::csub $inp $inn] $current]
        lappend loop_currents [rf::cabs $current]
        lappend drain_currents [expr {[rf::cabs [rf::csub $dp $dn]] / 2.0}]
    }
    set match [fit::input_match [fit::series $frequencies $impedances] $rs]
    set gm [fit::transconductance $frequencies $loop_currents $drain_currents [dict get $match c_in]]

    # input-side noise
    lassign [check::input_noise input_noise.dat] noise_frequencies noise
    set r_loss [fit::noise_resistance [dict get $noise loss] $temp_k]
    set gamma_device [fit::noise_gamma $noise_frequencies [dict get $noise device] $match $gm $rs $temp_k]
    set gamma_rest [fit::noise_gamma $noise_frequencies [dict get $noise rest] $match $gm $rs $temp_k]

    # tanks
    set tanks {}
    foreach c {0 1 2 3} {
        dict set tanks $c [fit::tank_file [file join $check::folder tank_code_$c]]
    }

    # buffer
    set table [check::table buffer_ac.dat]
    set gains [lmap op [rf::column $table v(outp) complex] on [rf::column $table v(outn) complex] {
        rf::cabs [rf::csub $op $on]
    }]
    set av [fit::mean $gains]
    set table [check::table buffer_noise.dat]
    set vn2_buffer [fit::mean [lmap v [rf::column $table inoise_spectrum] {expr {$v * $v}}]]

    # parameters
    set values [dict create TEMP_K $temp_k \
        F_IN [dict get $match f_in] Q_IN [dict get $match q_in] R_IN [dict get $match r_in] \
        C_IN [dict get $match c_in] GM $gm AV $av R_LOSS $r_loss \
        GAMMA_DEV $gamma_device GAMMA_REST $gamma_rest VN2_BUF $vn2_buffer]
    foreach c {0 1 2 3} {
        dict set values F0_$c  [dict get $tanks $c f0]
        dict set values Q_L_$c [dict get $tanks $c q]
        dict set values RP_$c  [dict get $tanks $c rp]
    }
    dict for {name value} $values {
        fit::finite $value $name
    }
    corners::write_parameters [file join $check::folder model_parameters.txt] $values

    # model sweep
    # The wake-up time comes from the bias block's own bench, not from this
    # one, so the sweep's corner file wakes the model at once.
    set corner [rf::env SIGNOFF_CORNER]
    set fit [file join $check::folder kazbandi_corner.svh]
    check::spit $fit [corners::svh [file tail $fit] $corner \
        [corners::read_parameters [file join $check::folder model_parameters.txt]] {} 0.0 \
        [list "fitted by model/check.tcl at $corner for its own sweep, T_WAKE zero"]]
    set vvp [file join $check::folder model.vvp]
    set log [file join $check::folder model.log]
    set sweep [file join $check::folder model_sweep.txt]
    exec iverilog -g2012 -Wall -o $vvp $fit \
        [file join $model_folder kazbandi_model.sv] [file join $model_folder kazbandi_model_tb.sv] >& $log
    exec vvp -n $vvp +out=$sweep >>& $log
    set model {}
    foreach line [lrange [split [string trim [check::slurp $sweep]] "\n"] 1 end] {
        lassign $line c f s21 nf
        dict set model $c [expr {round($f / 1e6)}] [list $s21 $nf]
    }

    # S21 against the transistors
    set s21_error 0.0
    set compared 0
    foreach point [rf::dd_db [check::table sp.dat]] {
        lassign $point f s21
        if {$f < [lindex $check::compare 0] - 1.0 || $f > [lindex $check::compare 1] + 1.0} {
            continue
        }
        set key [expr {round($f / 1e6)}]
        if {![dict exists $model $code $key]} {
            error "the model has no point at [expr {$f / 1e9}] GHz"
        }
        set s21_error [expr {max($s21_error, abs([lindex [dict get $model $code $key] 0] - $s21))}]
        incr compared
    }
    if {$compared < 50} {
        error "only $compared frequencies compared from 2.3 to 2.6 GHz"
    }

    # NF against the transistors
    set table [check::table noise.dat]
    set nf_error 0.0
    foreach f [rf::scale $table frequency] density [rf::column $table inoise_spectrum] {
        set key [expr {round($f / 1e6)}]
        if {![dict exists $model $code $key]} {
            error "the model has no point at [expr {$f / 1e9}] GHz"
        }
        set nf [rf::noise_figure_db $density $rs]
        set nf_error [expr {max($nf_error, abs([lindex [dict get $model $code $key] 1] - $nf))}]
    }

    rf::figure s21_error_db $s21_error
    rf::figure nf_error_db  $nf_error
}
