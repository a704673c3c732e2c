# ------------------------------------------------------------------------------
# kazbandi_core.tcl    Magic layout of the drawn LNA core
# ------------------------------------------------------------------------------

# ------------------------------------------------------------------------------
# Device sizes (um)
# ------------------------------------------------------------------------------

set pair_w        3        ;# finger width, M1 to M4
set pair_nf       58       ;# fingers a half
set dummy_w       1
set switch0_w     5
set switch0_nf    6
set switch1_w     5
set switch1_nf    12
set cc_side       30       ;# coupling capacitor unit
set cex_side      8.6
set ctank_side    9.9
set unit_side     7.45     ;# array unit
set rbias_l       20       ;# R_SB, gate bias, array
set rdeq_l        3.0

# ------------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------------

proc grid {value} {
    return [expr {round($value * 200.0)}]
}

proc at {x0 y0 x1 y1} {
    box [grid [expr {min($x0, $x1)}]]i [grid [expr {min($y0, $y1)}]]i \
        [grid [expr {max($x0, $x1)}]]i [grid [expr {max($y0, $y1)}]]i
}

proc rect {layer x0 y0 x1 y1} {
    at $x0 $y0 $x1 $y1
    paint $layer
}

proc pin {name layer x0 y0 x1 y1} {
    rect $layer $x0 $y0 $x1 $y1
    label $name c $layer
}

# x0 to x1 across a level {y0 y1}, shrunk in y by inset
proc band {layer x0 x1 level {inset 0}} {
    rect $layer $x0 [expr {[lindex $level 0] + $inset}] $x1 [expr {[lindex $level 1] - $inset}]
}

# pad from metal1 up to metal top
proc stack {x0 y0 x1 y1 top} {
    rect metal1 $x0 $y0 $x1 $y1
    for {set m 2} {$m <= $top} {incr m} {
        rect via[expr {$m - 1}] [expr {$x0 + 0.05}] [expr {$y0 + 0.05}] [expr {$x1 - 0.05}] [expr {$y1 - 0.05}]
        rect metal$m $x0 $y0 $x1 $y1
    }
}

# Generator cells are centred on their own origin, and each is moved so
# that its origin lands on (x, y).
proc place {name device x y args} {
    box 0 0 0 0
    magic::gencell sky130::$device $name {*}$args
    select cell $name
    lassign [box values] x0 y0 x1 y1
    move to [expr {[grid $x] - ($x1 - $x0) / 2}]i [expr {[grid $y] - ($y1 - $y0) / 2}]i
    select clear
}

# ------------------------------------------------------------------------------
# One nfet half with its straps
# ------------------------------------------------------------------------------
# Fingers at 0.48 um pitch, even stripes outermost. The generator contacts
# odd fingers on top and even fingers below. Both rows are strapped in
# metal1 and joined outside the island on the gate side. The straps stop
# short of the tap ring, which carries metal1 on the tap side only.
#
# Even stripes land on a metal2 bar at one end of the fingers and odd
# stripes on a bar at the other end. The generator's metal1 covers each
# stripe only under its own bar, so neighbouring stripes face each other in
# local interconnect alone and the bars stay 1.3 um apart. The lower bar
# leaves on the gate side, the upper bar on the tap side. An input device's
# source bar is doubled in metal3, because its resistance adds noise as the
# gate's does.

proc half {name cx cy w nf gate_side even_level {doubled 0}} {
    set ring_via [expr {$gate_side > 0 ? "viagl" : "viagr"}]
    set pct [expr {round(90.0 / $w)}]
    set cover [expr {$even_level eq "lower" ? "viasrc -$pct viadrn +$pct" : "viasrc +$pct viadrn -$pct"}]
    place $name sky130_fd_pr__nfet_01v8 $cx $cy w $w l 0.15 nf $nf guard 1 $ring_via 100 {*}$cover
    set hw [expr {($nf * 0.48 + 1.14) / 2.0}]

    # gate straps
    set edge [expr {$cx + $gate_side * ($hw + 0.565)}]
    set join [expr {$cx + $gate_side * ($hw + 1.265)}]
    set far [expr {$cx - $gate_side * (($nf - 1) * 0.24 + 0.145)}]
    foreach side {1 -1} {
        rect metal1 $far [expr {$cy + $side * ($w / 2.0 + 0.16)}] $join [expr {$cy + $side * ($w / 2.0 + 0.56)}]
    }
    rect metal1 $edge [expr {$cy - $w / 2.0 - 0.56}] $join [expr {$cy + $w / 2.0 + 0.56}]

    # source and drain bars
    set lower [list [expr {$cy - $w / 2.0 + 0.05}] [expr {$cy - $w / 2.0 + 0.85}]]
    set upper [list [expr {$cy + $w / 2.0 - 0.85}] [expr {$cy + $w / 2.0 - 0.05}]]
    for {set j 0} {$j <= $nf} {incr j} {
        set x [expr {$cx + ($j - $nf / 2.0) * 0.48}]
        set level [expr {($j % 2 == 0) == ($even_level eq "lower") ? $lower : $upper}]
        band metal1 [expr {$x - 0.13}] [expr {$x + 0.13}] $level
        band via1 [expr {$x - 0.13}] [expr {$x + 0.13}] $level 0.05
    }
    set span [expr {$nf * 0.24 + 0.13}]
    band metal2 [expr {$cx - $span}] [expr {$cx + $span}] $lower
    band metal2 [expr {$cx - $span}] [expr {$cx + $span}] $upper
    if {$doubled} {
        set bar [set $even_level]
        band via2 [expr {$cx - $span + 0.1}] [expr {$cx + $span - 0.1}] $bar 0.1
        band metal3 [expr {$cx - $span}] [expr {$cx + $span}] $bar
    }

    # gate and tap landings on metal2
    band via1 $edge $join $upper 0.05
    band metal2 $edge $join $upper
    set ring [expr {$cx - $gate_side * $hw}]
    foreach {layer inset} {metal1 0 metal2 0 via1 0.05} {
        band $layer [expr {$ring - 0.13}] [expr {$ring + 0.13}] $lower $inset
    }
    return [list $lower $upper]
}

# Row-end dummy: every stripe, gate and the outer ring joined in one metal1
# plate, so all its terminals sit on the island.
proc dummy {name cx cy w nf side} {
    set ring_via [expr {$side > 0 ? "viagt" : "viagb"}]
    place $name sky130_fd_pr__nfet_01v8 $cx $cy w $w l 0.15 nf $nf guard 1 $ring_via 100
    set span [expr {$nf * 0.24 + 0.115}]
    rect metal1 [expr {$cx - $span}] [expr {$cy - $side * ($w / 2.0 + 0.39)}] \
                [expr {$cx + $span}] [expr {$cy + $side * ($w / 2.0 + 0.9)}]
}

load kazbandi_core
box 0 0 0 0

# ------------------------------------------------------------------------------
# Pair floor plan
# ------------------------------------------------------------------------------
# Input halves in ABBA order down the left column, cascodes beside them. A
# row is one input half and the cascode half that it feeds.

set hw          [expr {($pair_nf * 0.48 + 1.14) / 2.0}]
set hh          [expr {$pair_w / 2.0 + 0.785}]
set island_x    [expr {$hw + 0.265}]
set island_y    [expr {$hh + 0.265}]
set strip       1.3
set pitch       [expr {2 * $island_y + $strip}]
set dummy_hh    [expr {$dummy_w / 2.0 + 0.785}]

set input_x     0.0
set cascode_x   37.8
set row_y       [list 0.0 [expr {-$pitch}] [expr {-2 * $pitch}] [expr {-3 * $pitch}]]
lassign $row_y row_1 row_2 row_3 row_4
set top_dummy_y    [expr {$row_1 + $hh + $dummy_hh}]
set bottom_dummy_y [expr {$row_4 - $hh - $dummy_hh}]

# Channel columns. The gate columns are metal4, so the source stubs pass
# under them with little coupling. The others are metal3.
set left_edge   [expr {$input_x - $island_x}]
set mid_edge    [expr {$input_x + $island_x}]
set right_edge  [expr {$cascode_x + $island_x}]
foreach {net offset} {sp 1.6 gp 3.6 gn 6.6 sn 8.6} {
    set column($net) [list [expr {$left_edge - $offset - 1.0}] [expr {$left_edge - $offset}]]
}
foreach {net offset} {pw1 0.5 pw2 1.8 xp 3.1 xn 4.4 pw3 5.7 pw4 7.0} {
    set column($net) [list [expr {$mid_edge + $offset}] [expr {$mid_edge + $offset + 0.8}]]
}
foreach {net offset} {dp 1.6 dn 3.1 vcas 4.6} {
    set column($net) [list [expr {$right_edge + $offset}] [expr {$right_edge + $offset + 1.0}]]
}

proc mid {net} {
    global column
    return [expr {([lindex $column($net) 0] + [lindex $column($net) 1]) / 2.0}]
}

# via from a row level onto a column
proc land {net level} {
    global column
    lassign $column($net) x0 x1
    band via2 [expr {$x0 + 0.05}] [expr {$x1 - 0.05}] $level 0.05
    if {$net in {gp gn}} {
        band metal3 $x0 $x1 $level
        band via3 [expr {$x0 + 0.1}] [expr {$x1 - 0.1}] $level 0.1
    }
}

# ------------------------------------------------------------------------------
# Pair rows
# ------------------------------------------------------------------------------

foreach y $row_y in_name {M1a M2a M2b M1b} cas_name {M3a M4a M4b M3b} side {p n n p} {
    lassign [half $in_name $input_x $y $pair_w $pair_nf -1 lower 1] lower upper
    half $cas_name $cascode_x $y $pair_w $pair_nf 1 upper
    set tap [expr {$side eq "p" ? "pw1" : "pw2"}]
    set body [expr {$side eq "p" ? "pw3" : "pw4"}]

    # input source and gate into the left channel
    band metal2 [lindex $column(s$side) 0] [expr {$input_x - $hw + 0.5}] $lower
    band metal2 [lindex $column(g$side) 0] [expr {$left_edge - 0.3}] $upper
    land s$side $lower
    land g$side $upper

    # drain of the input straight into the cascode source
    band metal2 [expr {$input_x + $hw - 0.5}] [expr {$cascode_x - $hw + 0.5}] $upper
    land x$side $upper

    # taps into the middle channel
    band metal2 [expr {$input_x + $hw - 0.13}] [lindex $column($tap) 1] $lower
    band metal2 [lindex $column($body) 0] [expr {$cascode_x - $hw + 0.13}] $lower
    land $tap $lower
    land $body $lower

    # cascode drain and gate into the right channel
    band metal2 [expr {$cascode_x + $hw - 0.5}] [lindex $column(d$side) 1] $lower
    band metal2 [expr {$right_edge + 0.3}] [lindex $column(vcas) 1] $upper
    land d$side $lower
    land vcas $upper
}

dummy Dtop $input_x $top_dummy_y $dummy_w $pair_nf 1
dummy Dbottom $input_x $bottom_dummy_y $dummy_w $pair_nf -1

# ------------------------------------------------------------------------------
# Channel columns
# ------------------------------------------------------------------------------

set cap_top     -29.0
set gate_bar    {-28.6 -26.6}
set dn_bus      {5.6 6.4}
set dp_bus      {19.6 20.4}
foreach {net y0 y1} [list \
        sp   $cap_top [expr {$row_1 - 0.65}] \
        sn   $cap_top [expr {$row_2 - 0.65}] \
        gp   -27.5    [expr {$row_1 + 1.45}] \
        gn   -27.5    [expr {$row_1 + 1.45}] \
        pw1  [expr {$row_4 - 1.45}] [expr {$row_1 - 0.65}] \
        pw2  [expr {$row_3 - 1.45}] 6.9 \
        xp   -22.3    [expr {$row_1 + 1.45}] \
        xn   -23.7    [expr {$row_2 + 1.45}] \
        pw3  [expr {$row_4 - 1.45}] 2.8 \
        pw4  [expr {$row_3 - 1.45}] 2.8 \
        dp   [expr {$row_4 - 1.45}] [lindex $dp_bus 1] \
        dn   [expr {$row_3 - 1.45}] [lindex $dn_bus 1] \
        vcas [expr {$row_4 + 0.65}] [expr {$row_1 + 1.45}]] {
    rect [expr {$net in {gp gn} ? "metal4" : "metal3"}] [lindex $column($net) 0] $y0 [lindex $column($net) 1] $y1
    set span($net) [list $y0 $y1]
}

# ------------------------------------------------------------------------------
# R_SB and gate bias resistors
# ------------------------------------------------------------------------------
# Each sits under the column of one of its nets. The body ends leave above
# the pair clear of every gate strap: pw1 into the top dummy's plate, pw2
# over the dummy to its column.

set res_y -9.6
proc resistor {name x y} {
    global rbias_l
    place $name sky130_fd_pr__res_high_po_0p35 $x $y l $rbias_l guard 0
}
set term_top    [list [expr {$res_y + 9.92}] [expr {$res_y + 12.05}]]
set term_bottom [expr {$res_y - 9.92}]

foreach {name over metal} {Rb1 sp 3  Rgp gp 4  Rgn gn 4  Rb2 sn 3} {
    set x [mid $over]
    resistor $name $x $res_y
    rect metal1 [expr {$x - 0.2}] -22.3 [expr {$x + 0.2}] $term_bottom
    stack [expr {$x - 0.5}] -22.3 [expr {$x + 0.5}] -21.3 $metal
}

# pw1
set x [mid sp]
set plate [expr {$input_x - $pair_nf * 0.24}]
set link [expr {$top_dummy_y - $dummy_w / 2.0 - 0.17}]
rect metal1 [expr {$x - 0.2}] [lindex $term_top 0] [expr {$x + 0.2}] $link
stack [expr {$x - 0.3}] $link [expr {$x + 0.3}] [expr {$link + 0.5}] 2
rect metal2 $x $link [expr {$plate + 0.5}] [expr {$link + 0.5}]
rect via1 $plate [expr {$link + 0.05}] [expr {$plate + 0.45}] [expr {$link + 0.45}]

# pw2, kept 1.34 um below the array's bottom plates
set x [mid sn]
rect metal1 [expr {$x - 0.2}] [lindex $term_top 0] [expr {$x + 0.2}] 6.9
rect metal1 $x 6.45 [lindex $column(pw2) 1] 6.9
stack [lindex $column(pw2) 0] 6.45 [lindex $column(pw2) 1] 6.9 3

set vg_link [list [expr {[mid gn] - 0.2}] [expr {[lindex $term_top 1] - 0.4}] [expr {[mid gp] + 0.2}] [lindex $term_top 1]]
rect metal1 {*}$vg_link

foreach {name over bottom_net y0} {Rb3 pw3 xp -22.3 Rb4 pw4 xn -23.7} {
    set x [mid $over]
    resistor $name $x $res_y
    stack [expr {$x - 0.4}] 1.8 [expr {$x + 0.4}] 2.8 3
    rect metal1 [expr {$x - 0.2}] [lindex $term_top 0] [expr {$x + 0.2}] 2.8
    rect metal1 [expr {$x - 0.2}] $y0 [expr {$x + 0.2}] $term_bottom
    rect metal1 [lindex $column($bottom_net) 0] $y0 [expr {$x + 0.2}] [expr {$y0 + 0.7}]
    stack [lindex $column($bottom_net) 0] $y0 [lindex $column($bottom_net) 1] [expr {$y0 + 1.0}] 3
}

# ------------------------------------------------------------------------------
# Tank capacitor row
# ------------------------------------------------------------------------------
# Row from the left: dummy, bit 0 (p, switch, n), bit 1 (two p, switch,
# two n), fixed tank pair, dummy, de-Q resistor. Top plates tab onto dn
# below the row or dp above it, in metal4.

set row_c     13.3
set gap       1.2

# metal3 half width of a MIM unit: 0.2 border, 1.66 bottom contact side
proc mim_half {side} {
    return [expr {($side + 1.86) / 2.0}]
}
proc mim {name side x y} {
    place $name sky130_fd_pr__cap_mim_m3_1 $x $y w $side l $side
}
# tab from a top plate to a bus
proc top_tab {x y side bus {shift 0}} {
    set edge [expr {$y + ($bus > $y ? 1 : -1) * ($side / 2.0 - 0.4)}]
    rect metal4 [expr {$x + $shift - 1.5}] $edge [expr {$x + $shift + 1.0}] $bus
}
# tab from the bottom contact strip to a bus
proc bottom_tab {x y side bus} {
    set right [expr {$x + [mim_half $side]}]
    set edge [expr {$y + ($bus > $y ? 1 : -1) * ($side / 2.0)}]
    rect metal4 [expr {$right - 0.5}] $edge [expr {$right - 0.02}] $bus
}
# array unit in the row, top plate onto a bus
proc unit {name x bus} {
    global unit_side row_c
    mim $name $unit_side $x $row_c
    top_tab $x $row_c $unit_side $bus
}

# bit switches: left unit bottom plate lands on the odd-stripe bar, right
# unit on the even-stripe bar
proc bit_switch {name x w nf code_y} {
    global row_c
    lassign [half $name $x $row_c $w $nf -1 upper] lower upper
    set hw [expr {($nf * 0.48 + 1.14) / 2.0}]
    set island [expr {$hw + 0.265}]

    # odd stripes to the left unit
    set left [expr {$x - $island - 0.3}]
    band metal2 [expr {$left - 1.0}] [expr {$x - $hw + 0.5}] $lower
    band metal3 [expr {$left - 1.0}] $left $lower
    band via2 [expr {$left - 0.95}] [expr {$left - 0.05}] $lower 0.05

    # even stripes to the right unit
    set right [expr {$x + $island + 0.6}]
    band metal2 [expr {$x + $hw - 0.5}] [expr {$right + 0.7}] $upper
    band metal3 $right [expr {$right + 0.7}] $upper
    band via2 [expr {$right + 0.05}] [expr {$right + 0.65}] $upper 0.05

    # code line from the gate join, below the row
    set join [list [expr {$x - $island - 1.0}] [expr {$x - $island - 0.3}]]
    rect metal1 [lindex $join 0] [expr {$row_c - $w / 2.0 - 0.56}] [lindex $join 1] $code_y
    rect via1 [expr {[lindex $join 0] + 0.05}] [expr {$code_y + 0.05}] [expr {[lindex $join 1] - 0.05}] [expr {$code_y + 0.55}]

    # tap ring up to the ground rail
    rect metal1 [expr {$x + $hw - 0.115}] $row_c [expr {$x + $hw + 0.115}] 46.0
    return [list $left $right [lindex $join 0]]
}

set unit_half [mim_half $unit_side]
set step [expr {2 * $unit_half + $gap}]
set dp_tab [lindex $dp_bus 0]
set dn_tab [lindex $dn_bus 1]
set x -72.0
set row_start [expr {$x - $unit_half}]
mim Cdummy0 $unit_side $x $row_c
set dummy0_x $x

# bits, each with its p units, switch and n units (one bottom plate a side)
set array_res {}
set switches {}
foreach {bit p_units n_units w nf code_y} [list \
        0 C0p         C0n         $switch0_w $switch0_nf 7.0 \
        1 {C1pa C1pb} {C1nb C1na} $switch1_w $switch1_nf 7.8] {
    foreach units [list $p_units $n_units] tab [list $dp_tab $dn_tab] {
        foreach name $units {
            set x [expr {$x + $step}]
            unit $name $x $tab
        }
        if {[llength $units] > 1} {
            rect metal3 [expr {$x - $unit_half - $gap}] [expr {$row_c - 3.0}] [expr {$x - $unit_half}] [expr {$row_c + 3.0}]
        }
        if {$tab == $dn_tab} break
        set s [expr {$x + $unit_half + ($nf * 0.48 + 1.14) / 2.0 + 0.565}]
        lassign [bit_switch S$bit $s $w $nf $code_y] left right code${bit}_x
        set x [expr {$right + 0.7 - $unit_half - $gap}]
    }
    lappend array_res R${bit}x [expr {$left - 0.5}] R${bit}y [expr {$right + 0.35}]
    lappend switches $s $nf $w
}

# fixed tank capacitors, turned opposite ways
set tank_half [mim_half $ctank_side]
set x [expr {$x + $unit_half + $gap + $tank_half}]
foreach {name top bottom} [list Ctp $dp_tab $dn_tab Ctn $dn_tab $dp_tab] {
    mim $name $ctank_side $x $row_c
    top_tab $x $row_c $ctank_side $top
    bottom_tab $x $row_c $ctank_side $bottom
    set x [expr {$x + 2 * $tank_half + $gap}]
}

# row-end dummies, both plates joined and tied to ground
set x [expr {$x - $tank_half + $unit_half}]
mim Cdummy1 $unit_side $x $row_c
foreach dx [list $dummy0_x $x] {
    rect metal4 [expr {$dx + 2.7}] [expr {$row_c - 1.0}] [expr {$dx + 4.2}] [expr {$row_c + 1.0}]
    rect metal3 [expr {$dx - 1.0}] [expr {$row_c + 3.9}] $dx 46.0
    stack [expr {$dx - 1.0}] 45.0 $dx 46.0 3
}

# de-Q resistor between the buses
set rq_x [expr {$x + $unit_half + 3.0}]
place Rq sky130_fd_pr__res_high_po_2p85 $rq_x $row_c l $rdeq_l guard 0
set rq_end [expr {$rdeq_l / 2.0 + 1.66}]
foreach {bus end} [list $dp_bus 1 $dn_bus -1] {
    rect metal1 [expr {$rq_x - 1.2}] [expr {$row_c + $end * $rq_end}] [expr {$rq_x + 1.2}] [lindex $bus [expr {$end > 0}]]
    stack [expr {$rq_x - 1.2}] [lindex $bus 0] [expr {$rq_x + 1.2}] [lindex $bus 1] 4
}

# tank buses
set bus_end [expr {max($rq_x + 3.0, [lindex $column(dn) 1])}]
foreach net {dp dn} {
    set bus [set ${net}_bus]
    band metal4 $row_start $bus_end $bus
    band via3 [expr {[lindex $column($net) 0] + 0.1}] [expr {[lindex $column($net) 1] - 0.1}] $bus 0.1
}

# array resistors above the row, from each switch node to the ground rail
set array_y 32.6
set bottom [expr {$array_y - 12.05}]
foreach {name x} $array_res {
    resistor $name $x $array_y
    stack [expr {$x - 0.35}] [expr {$bottom - 0.4}] [expr {$x + 0.35}] [expr {$bottom + 0.6}] 3
    rect metal3 [expr {$x - 0.35}] [expr {$row_c + 2.0}] [expr {$x + 0.35}] [expr {$bottom + 0.6}]
    rect metal1 [expr {$x - 0.2}] [expr {$array_y + 11.0}] [expr {$x + 0.2}] 46.0
}

# ------------------------------------------------------------------------------
# Coupling and gate-source capacitors
# ------------------------------------------------------------------------------
# Centred under the gate columns, p units to the right and n units to the
# left, so each gate bar runs outward from its column without crossing the
# other gate. The source columns land on the Cex bottom plates. Each Cc
# unit is tabbed at its inner edge to keep the bars short.

set cc_half  [mim_half $cc_side]
set cex_half [mim_half $cex_side]
set centre   [expr {([mid gp] + [mid gn]) / 2.0}]
set cc_y     [expr {$cap_top - $cc_side / 2.0 - 0.2}]
set cex_y    [expr {$cap_top - $cex_side / 2.0 - 0.2}]
set reach    [expr {$cc_side / 2.0 - 1.5}]
foreach {net sign} {p 1 n -1} {
    set cex_$net [expr {$centre + $sign * ($gap / 2.0 + $cex_half)}]
    set cc_${net}2 [expr {[set cex_$net] + $sign * ($cex_half + $gap + $cc_half)}]
    set cc_${net}1 [expr {[set cc_${net}2] + $sign * (2 * $cc_half + $gap)}]
    mim Cc${net}1 $cc_side [set cc_${net}1] $cc_y
    mim Cc${net}2 $cc_side [set cc_${net}2] $cc_y
    mim Cex$net $cex_side [set cex_$net] $cex_y
    top_tab [set cex_$net] $cex_y $cex_side [lindex $gate_bar 0]
}

# bottom plates of each side joined
set inn [list [expr {$cc_n1 + $cc_half}] [expr {$cc_y - 10.0}] [expr {$cc_n2 - $cc_half}] [expr {$cc_y + 10.0}]]
set inp [list [expr {$cc_p2 + $cc_half}] [expr {$cc_y - 10.0}] [expr {$cc_p1 - $cc_half}] [expr {$cc_y + 10.0}]]

# gate bars
rect metal4 [expr {$cc_n1 + $reach - 2.0}] [lindex $gate_bar 0] [lindex $column(gn) 1] [lindex $gate_bar 1]
rect metal4 [lindex $column(gp) 0] [lindex $gate_bar 0] [expr {$cc_p1 - $reach + 1.0}] [lindex $gate_bar 1]
foreach x [list $cc_p1 $cc_p2] {
    top_tab $x $cc_y $cc_side [lindex $gate_bar 0] [expr {-$reach}]
}
foreach x [list $cc_n1 $cc_n2] {
    top_tab $x $cc_y $cc_side [lindex $gate_bar 0] [expr {$reach - 0.5}]
}

# ------------------------------------------------------------------------------
# Deep n-well, n-well fill and p-well islands
# ------------------------------------------------------------------------------
# The n-well fills the deep n-well except over the islands, so the strips
# between islands, the resistors and the capacitor row all sit on vdd.

set dnw [list [expr {$row_start - 2.0}] -26.0 [expr {[lindex $column(vcas) 1] + 2.0}] 45.4]
at {*}$dnw
sky130::deep_nwell_draw
rect nwell {*}$dnw

set islands {}
foreach y $row_y {
    set bottom [expr {$y == $row_4 ? $bottom_dummy_y - $dummy_hh - 0.265 : $y - $island_y}]
    set top [expr {$y == $row_1 ? $top_dummy_y + $dummy_hh + 0.265 : $y + $island_y}]
    lappend islands [list [expr {$input_x - $island_x}] $bottom [expr {$input_x + $island_x}] $top]
    lappend islands [list [expr {$cascode_x - $island_x}] [expr {$y - $island_y}] \
                          [expr {$cascode_x + $island_x}] [expr {$y + $island_y}]]
}
foreach {x nf w} $switches {
    set ix [expr {($nf * 0.48 + 1.14) / 2.0 + 0.265}]
    set iy [expr {$w / 2.0 + 0.785 + 0.265}]
    lappend islands [list [expr {$x - $ix}] [expr {$row_c - $iy}] [expr {$x + $ix}] [expr {$row_c + $iy}]]
}
foreach island $islands {
    at {*}$island
    erase nwell
}

# ------------------------------------------------------------------------------
# Ground rail and substrate tap, deep n-well tap
# ------------------------------------------------------------------------------

lassign $dnw dnw_x0 dnw_y0 dnw_x1
set rail [list $dnw_x0 44.2 $dnw_x1 48.4]
rect metal1 {*}$rail
rect psubdiff [expr {$dnw_x0 + 1.0}] 46.8 [expr {$dnw_x1 - 1.0}] 47.8
rect locali [expr {$dnw_x0 + 1.1}] 47.05 [expr {$dnw_x1 - 1.1}] 47.55
foreach layer {psubdiffcont mcon} {
    rect $layer [expr {$dnw_x0 + 1.2}] 47.13 [expr {$dnw_x1 - 1.2}] 47.47
}

# vdd landing on the ring tap, lower right corner
set ring_y [expr {$dnw_y0 - 0.03}]
set vdd_pad [list [expr {$dnw_x1 - 8.0}] [expr {$ring_y - 0.3}] [expr {$dnw_x1 - 2.0}] [expr {$ring_y + 0.3}]]
rect mcon [expr {$dnw_x1 - 7.8}] [expr {$ring_y - 0.085}] [expr {$dnw_x1 - 2.2}] [expr {$ring_y + 0.085}]
rect metal1 {*}$vdd_pad

# ------------------------------------------------------------------------------
# Code lines and ports
# ------------------------------------------------------------------------------

foreach {net x y} [list code0 $code0_x 7.0 code1 $code1_x 7.8] {
    rect metal2 $row_start $y [expr {$x + 0.7}] [expr {$y + 0.6}]
    pin $net metal2 $row_start $y [expr {$row_start + 1.0}] [expr {$y + 0.6}]
}
foreach net {sp sn} {
    pin $net metal3 [lindex $column($net) 0] [expr {$cap_top + 0.5}] [lindex $column($net) 1] [expr {$cap_top + 1.5}]
}
foreach net {pw1 pw2 pw3 pw4 vcas dp dn} {
    set y [lindex $span($net) 0]
    pin $net metal3 [lindex $column($net) 0] $y [lindex $column($net) 1] [expr {$y + 1.0}]
}
pin inp metal3 {*}$inp
pin inn metal3 {*}$inn
pin vg metal1 {*}$vg_link
pin vdd metal1 {*}$vdd_pad
pin vss metal1 {*}$rail

# GDS for the datasheet picture only
gds write kazbandi_core

writeall force
quit -noprompt
