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
set ctank_side    9.5
set unit_side     7.45     ;# array unit
set rbias_l       20       ;# R_SB, gate bias, array
set rdeq_l        2.6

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

proc wipe {layer x0 y0 x1 y1} {
    at $x0 $y0 $x1 $y1
    erase $layer
}

proc pin {name layer x0 y0 x1 y1} {
    rect $layer $x0 $y0 $x1 $y1
    at $x0 $y0 $x1 $y1
    label $name c $layer
}

# via from metal1 up to metal3
proc stack13 {x0 y0 x1 y1} {
    rect metal1 $x0 $y0 $x1 $y1
    rect via1 [expr {$x0 + 0.05}] [expr {$y0 + 0.05}] [expr {$x1 - 0.05}] [expr {$y1 - 0.05}]
    rect metal2 $x0 $y0 $x1 $y1
    rect via2 [expr {$x0 + 0.05}] [expr {$y0 + 0.05}] [expr {$x1 - 0.05}] [expr {$y1 - 0.05}]
    rect metal3 $x0 $y0 $x1 $y1
}

# Generator cells are centred on their own origin; each is moved so that
# its origin lands on (x, y).
proc place {name device x y args} {
    box 0 0 0 0
    magic::gencell sky130::$device $name {*}$args
    select cell $name
    set bounds [box values]
    set cx [expr {([lindex $bounds 0] + [lindex $bounds 2]) / 2}]
    set cy [expr {([lindex $bounds 1] + [lindex $bounds 3]) / 2}]
    move to [expr {[grid $x] - $cx + [lindex $bounds 0]}]i \
            [expr {[grid $y] - $cy + [lindex $bounds 1]}]i
    select clear
}

# ------------------------------------------------------------------------------
# One nfet half with its straps
# ------------------------------------------------------------------------------
# Fingers at 0.48 um pitch, even stripes outermost. The generator contacts
# odd fingers on top and even fingers below; both rows are strapped in
# metal1 and joined outside the island on the gate side. Metal2 bars take
# the even stripes on one level and the odd stripes on the other: the lower
# bar leaves on the gate side, the upper bar on the tap side. The tap ring
# carries metal1 on the tap side only, so the gate straps can cross the ring
# on the other side.

proc half {name cx cy w nf gate_side even_level} {
    set tap_side [expr {-$gate_side}]
    set ring_via [expr {$tap_side < 0 ? "viagl" : "viagr"}]
    place $name sky130_fd_pr__nfet_01v8 $cx $cy w $w l 0.15 nf $nf guard 1 $ring_via 100
    set hw [expr {($nf * 0.48 + 1.14) / 2.0}]
    set island [expr {$hw + 0.265}]

    # gate straps
    set top_y0 [expr {$cy + $w / 2.0 + 0.16}]
    set top_y1 [expr {$cy + $w / 2.0 + 0.96}]
    set edge [expr {$cx + $gate_side * ($island + 0.3)}]
    set join [expr {$cx + $gate_side * ($island + 1.0)}]
    set first [expr {$cx + (0 - ($nf - 1) / 2.0) * 0.48}]
    set last [expr {$cx + ($nf - 1 - ($nf - 1) / 2.0) * 0.48}]
    set far [expr {$gate_side < 0 ? $last : $first}]
    rect metal1 [expr {$far - $gate_side * 0.145}] $top_y0 $join $top_y1
    rect metal1 [expr {$far - $gate_side * 0.145}] [expr {2 * $cy - $top_y0}] $join [expr {2 * $cy - $top_y1}]
    rect metal1 $edge [expr {2 * $cy - $top_y1}] $join $top_y1

    # source and drain bars
    set lower [list [expr {$cy - $w / 2.0 + 0.05}] [expr {$cy - 0.15}]]
    set upper [list [expr {$cy + 0.15}] [expr {$cy + $w / 2.0 - 0.05}]]
    for {set j 0} {$j <= $nf} {incr j} {
        set x [expr {$cx + ($j - $nf / 2.0) * 0.48}]
        set level [expr {($j % 2 == 0) == ($even_level eq "lower") ? $lower : $upper}]
        rect metal1 [expr {$x - 0.13}] [lindex $level 0] [expr {$x + 0.13}] [lindex $level 1]
        rect via1 [expr {$x - 0.13}] [expr {[lindex $level 0] + 0.05}] \
                  [expr {$x + 0.13}] [expr {[lindex $level 1] - 0.05}]
    }
    set span [expr {$nf / 2.0 * 0.48 + 0.13}]
    rect metal2 [expr {$cx - $span}] [lindex $lower 0] [expr {$cx + $span}] [lindex $lower 1]
    rect metal2 [expr {$cx - $span}] [lindex $upper 0] [expr {$cx + $span}] [lindex $upper 1]

    # gate and tap landings on metal2
    rect via1 $edge [expr {[lindex $upper 0] + 0.05}] $join [expr {[lindex $upper 1] - 0.05}]
    rect metal2 $edge [lindex $upper 0] $join [lindex $upper 1]
    set ring [expr {$cx + $tap_side * $hw}]
    rect metal1 [expr {$ring - 0.13}] [lindex $lower 0] [expr {$ring + 0.13}] [lindex $lower 1]
    rect metal2 [expr {$ring - 0.13}] [lindex $lower 0] [expr {$ring + 0.13}] [lindex $lower 1]
    rect via1 [expr {$ring - 0.13}] [expr {[lindex $lower 0] + 0.05}] \
              [expr {$ring + 0.13}] [expr {[lindex $lower 1] - 0.05}]
    return [list $lower $upper]
}

# Row-end dummy: every stripe, gate and the outer ring joined in one metal1
# plate, so all its terminals sit on the island.
proc dummy {name cx cy w nf side} {
    set ring_via [expr {$side > 0 ? "viagt" : "viagb"}]
    place $name sky130_fd_pr__nfet_01v8 $cx $cy w $w l 0.15 nf $nf guard 1 $ring_via 100
    set span [expr {$nf / 2.0 * 0.48 + 0.115}]
    set inner [expr {$cy - $side * ($w / 2.0 + 0.39)}]
    set outer [expr {$cy + $side * ($w / 2.0 + 0.785 + 0.115)}]
    rect metal1 [expr {$cx - $span}] $inner [expr {$cx + $span}] $outer
}

# ------------------------------------------------------------------------------
# Start
# ------------------------------------------------------------------------------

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
set input_name  {M1a M2a M2b M1b}
set cascode_name {M3a M4a M4b M3b}
set side_p      {1 0 0 1}

# channel edges and metal3 columns
set left_edge   [expr {$input_x - $island_x}]
set mid_edge    [expr {$input_x + $island_x}]
set right_edge  [expr {$cascode_x + $island_x}]
foreach {net offset} {sn 1.6 gn 3.1 gp 4.6 sp 6.1} {
    set column($net) [list [expr {$left_edge - $offset - 1.0}] [expr {$left_edge - $offset}]]
}
foreach {net offset} {pw1 0.5 pw2 1.8 xp 3.1 xn 4.4 pw3 5.7 pw4 7.0} {
    set column($net) [list [expr {$mid_edge + $offset}] [expr {$mid_edge + $offset + 0.8}]]
}
foreach {net offset} {dp 1.6 dn 3.1 vcas 4.6} {
    set column($net) [list [expr {$right_edge + $offset}] [expr {$right_edge + $offset + 1.0}]]
}

proc via_on {net level} {
    global column
    rect via2 [expr {[lindex $column($net) 0] + 0.05}] [expr {[lindex $level 0] + 0.05}] \
              [expr {[lindex $column($net) 1] - 0.05}] [expr {[lindex $level 1] - 0.05}]
}

# ------------------------------------------------------------------------------
# Pair rows
# ------------------------------------------------------------------------------

foreach y $row_y in_name $input_name cas_name $cascode_name p $side_p {
    set levels [half $in_name $input_x $y $pair_w $pair_nf -1 lower]
    half $cas_name $cascode_x $y $pair_w $pair_nf 1 upper
    lassign $levels lower upper

    set source [expr {$p ? "sp" : "sn"}]
    set gate   [expr {$p ? "gp" : "gn"}]
    set tap    [expr {$p ? "pw1" : "pw2"}]
    set x      [expr {$p ? "xp" : "xn"}]
    set body   [expr {$p ? "pw3" : "pw4"}]
    set drain  [expr {$p ? "dp" : "dn"}]

    # input source and gate into the left channel
    rect metal2 [lindex $column($source) 0] [lindex $lower 0] [expr {$input_x - $hw + 0.5}] [lindex $lower 1]
    rect metal2 [lindex $column($gate) 0] [lindex $upper 0] [expr {$left_edge - 0.3}] [lindex $upper 1]
    via_on $source $lower
    via_on $gate $upper

    # drain of the input straight into the cascode source
    rect metal2 [expr {$input_x + $hw - 0.5}] [lindex $upper 0] [expr {$cascode_x - $hw + 0.5}] [lindex $upper 1]
    via_on $x $upper

    # taps into the middle channel
    rect metal2 [expr {$input_x + $hw - 0.13}] [lindex $lower 0] [lindex $column($tap) 1] [lindex $lower 1]
    rect metal2 [lindex $column($body) 0] [lindex $lower 0] [expr {$cascode_x - $hw + 0.13}] [lindex $lower 1]
    via_on $tap $lower
    via_on $body $lower

    # cascode drain and gate into the right channel
    rect metal2 [expr {$cascode_x + $hw - 0.5}] [lindex $lower 0] [lindex $column($drain) 1] [lindex $lower 1]
    rect metal2 [expr {$right_edge + 0.3}] [lindex $upper 0] [lindex $column(vcas) 1] [lindex $upper 1]
    via_on $drain $lower
    via_on vcas $upper
}

# row-end dummies in the outer islands of M1
set top_dummy_y    [expr {[lindex $row_y 0] + $hh + $dummy_hh}]
set bottom_dummy_y [expr {[lindex $row_y 3] - $hh - $dummy_hh}]
dummy Dtop $input_x $top_dummy_y $dummy_w $pair_nf 1
dummy Dbottom $input_x $bottom_dummy_y $dummy_w $pair_nf -1


# ------------------------------------------------------------------------------
# Channel columns
# ------------------------------------------------------------------------------

set row_1 [lindex $row_y 0]
set row_2 [lindex $row_y 1]
set row_4 [lindex $row_y 3]
set cap_top     -29.0
set gate_bar    {-28.6 -26.6}
set dn_bus      {5.6 6.4}
set dp_bus      {19.6 20.4}
foreach {net y0 y1} [list \
        sp   $cap_top [expr {$row_1 - 0.15}] \
        sn   $cap_top [expr {$row_2 - 0.15}] \
        gp   -27.5    [expr {$row_1 + 1.45}] \
        gn   -27.5    [expr {$row_1 + 1.45}] \
        pw1  [expr {$row_4 - 1.45}] 2.6 \
        pw2  [expr {$row_4 + $pitch - 1.45}] 3.7 \
        xp   -22.3    [expr {$row_1 + 1.45}] \
        xn   -23.7    [expr {$row_2 + 1.45}] \
        pw3  [expr {$row_4 - 1.45}] 2.8 \
        pw4  [expr {$row_4 + $pitch - 1.45}] 2.8 \
        dp   [expr {$row_4 - 1.45}] [lindex $dp_bus 1] \
        dn   [expr {$row_4 + $pitch - 1.45}] [lindex $dn_bus 1] \
        vcas [expr {$row_4 + 0.15}] [expr {$row_1 + 1.45}]] {
    rect metal3 [lindex $column($net) 0] $y0 [lindex $column($net) 1] $y1
    set span($net) [list $y0 $y1]
}

# ------------------------------------------------------------------------------
# R_SB and gate bias resistors
# ------------------------------------------------------------------------------
# Each sits under the column of one of its nets. Terminals are carried in
# metal1 to the gaps between rows, where metal2 is free.

set res_y -9.6
proc resistor {name x y} {
    global rbias_l
    place $name sky130_fd_pr__res_high_po_0p35 $x $y l $rbias_l guard 0
}
proc mid {net} {
    global column
    return [expr {([lindex $column($net) 0] + [lindex $column($net) 1]) / 2.0}]
}
set term_top    [list [expr {$res_y + 9.92}] [expr {$res_y + 12.05}]]
set term_bottom [list [expr {$res_y - 12.05}] [expr {$res_y - 9.92}]]

foreach {name over top_net} {Rb1 sp pw1  Rgp gp vg  Rgn gn vg  Rb2 sn pw2} {
    set x [mid $over]
    resistor $name $x $res_y
    rect metal1 [expr {$x - 0.2}] -22.3 [expr {$x + 0.2}] [lindex $term_bottom 1]
    stack13 [expr {$x - 0.5}] -22.3 [expr {$x + 0.5}] -21.3
}
set x [mid sp]
rect metal1 [expr {$x - 0.2}] [lindex $term_top 0] [expr {$x + 0.2}] 2.6
rect via1 [expr {$x - 0.2}] 1.85 [expr {$x + 0.2}] 2.55
rect metal2 [expr {$x - 0.3}] 1.8 [lindex $column(pw1) 1] 2.6
set x [mid sn]
rect metal1 [expr {$x - 0.2}] [lindex $term_top 0] [expr {$x + 0.2}] 3.7
rect via1 [expr {$x - 0.2}] 3.15 [expr {$x + 0.2}] 3.65
rect metal2 [expr {$x - 0.3}] 3.1 [lindex $column(pw2) 1] 3.7
rect via2 [expr {[lindex $column(pw1) 0] + 0.05}] 1.85 [expr {[lindex $column(pw1) 1] - 0.05}] 2.55
rect via2 [expr {[lindex $column(pw2) 0] + 0.05}] 3.15 [expr {[lindex $column(pw2) 1] - 0.05}] 3.65
set vg_link [list [expr {[mid gp] - 0.2}] [lindex $term_top 0] [expr {[mid gn] + 0.2}] [lindex $term_top 1]]
rect metal1 {*}$vg_link

foreach {name over bottom_net y0} {Rb3 pw3 xp -22.3 Rb4 pw4 xn -23.7} {
    set x [mid $over]
    resistor $name $x $res_y
    stack13 [expr {$x - 0.4}] 1.8 [expr {$x + 0.4}] 2.8
    rect metal1 [expr {$x - 0.2}] [lindex $term_top 0] [expr {$x + 0.2}] 2.8
    rect metal1 [expr {$x - 0.2}] $y0 [expr {$x + 0.2}] [lindex $term_bottom 1]
    rect metal1 [lindex $column($bottom_net) 0] $y0 [expr {$x + 0.2}] [expr {$y0 + 0.7}]
    stack13 [lindex $column($bottom_net) 0] $y0 [lindex $column($bottom_net) 1] [expr {$y0 + 1.0}]
}


# ------------------------------------------------------------------------------
# Tank capacitor row
# ------------------------------------------------------------------------------
# Row from the left: dummy, bit 0 (p, switch, n), bit 1 (two p, switch,
# two n), fixed tank pair, dummy, de-Q resistor. Top plates tab onto dn
# below the row or dp above it, in metal4.

set row_c     13.0
set gap       1.2

# metal3 half width of a MIM unit: 0.2 border, 1.66 bottom contact side
proc mim_half {side} {
    return [expr {($side + 1.86) / 2.0}]
}
proc mim {name side x y} {
    place $name sky130_fd_pr__cap_mim_m3_1 $x $y w $side l $side
}
# tab from a top plate to a bus
proc top_tab {x y side bus} {
    set edge [expr {$y + ($bus > $y ? 1 : -1) * ($side / 2.0 - 0.4)}]
    rect metal4 [expr {$x - 1.5}] $edge [expr {$x + 1.0}] $bus
}
# tab from the bottom contact strip to a bus
proc bottom_tab {x y side bus} {
    set right [expr {$x + [mim_half $side]}]
    set edge [expr {$y + ($bus > $y ? 1 : -1) * ($side / 2.0)}]
    rect metal4 [expr {$right - 0.5}] $edge [expr {$right - 0.02}] $bus
}

set unit_half [mim_half $unit_side]
set x [expr {-72.0}]
set row_start [expr {$x - $unit_half}]
mim Cdummy0 $unit_side $x $row_c
set dummy0_x $x

# bit switches: left unit bottom plate lands on the odd-stripe bar, right
# unit on the even-stripe bar
proc bit_switch {name x y w nf code_y} {
    global row_c
    lassign [half $name $x $y $w $nf -1 upper] lower upper
    set island [expr {($nf * 0.48 + 1.14) / 2.0 + 0.265}]
    set hw [expr {$island - 0.265}]
    set hh [expr {$w / 2.0 + 0.785}]

    # odd stripes to the left unit
    set left [expr {$x - $island - 0.3}]
    rect metal2 [expr {$left - 1.0}] [lindex $lower 0] [expr {$x - $hw + 0.5}] [lindex $lower 1]
    rect metal3 [expr {$left - 1.0}] [lindex $lower 0] $left [lindex $lower 1]
    rect via2 [expr {$left - 0.95}] [expr {[lindex $lower 0] + 0.05}] [expr {$left - 0.05}] [expr {[lindex $lower 1] - 0.05}]

    # even stripes to the right unit
    set right [expr {$x + $island + 0.6}]
    rect metal2 [expr {$x + $hw - 0.5}] [lindex $upper 0] [expr {$right + 0.7}] [lindex $upper 1]
    rect metal3 $right [lindex $upper 0] [expr {$right + 0.7}] [lindex $upper 1]
    rect via2 [expr {$right + 0.05}] [expr {[lindex $upper 0] + 0.05}] [expr {$right + 0.65}] [expr {[lindex $upper 1] - 0.05}]

    # code line from the gate join, below the row
    set join [list [expr {$x - $island - 1.0}] [expr {$x - $island - 0.3}]]
    rect metal1 [lindex $join 0] [expr {$y - $hh}] [lindex $join 1] $code_y
    rect metal1 [lindex $join 0] $code_y [lindex $join 1] [expr {$code_y + 0.6}]
    rect via1 [expr {[lindex $join 0] + 0.05}] [expr {$code_y + 0.05}] [expr {[lindex $join 1] - 0.05}] [expr {$code_y + 0.55}]

    # tap ring up to the ground rail
    set ring [expr {$x + $hw}]
    rect metal1 [expr {$ring - 0.115}] $y [expr {$ring + 0.115}] 46.0
    return [list $left $right [lindex $join 0]]
}

set switch_island0 [expr {($switch0_nf * 0.48 + 1.14) / 2.0 + 0.265}]
set switch_island1 [expr {($switch1_nf * 0.48 + 1.14) / 2.0 + 0.265}]

# bit 0
set x [expr {$x + 2 * $unit_half + $gap}]
mim C0p $unit_side $x $row_c
top_tab $x $row_c $unit_side [lindex $dp_bus 0]
set s0 [expr {$x + $unit_half + $switch_island0 + 0.3}]
lassign [bit_switch S0 $s0 $row_c $switch0_w $switch0_nf 7.0] left right code0_x
set x [expr {$right + 0.7 + $unit_half}]
mim C0n $unit_side $x $row_c
top_tab $x $row_c $unit_side [lindex $dn_bus 1]
set array_res [list R0x [expr {$left - 0.5}] R0y [expr {$right + 0.35}]]

# bit 1
set x [expr {$x + 2 * $unit_half + $gap}]
mim C1pa $unit_side $x $row_c
top_tab $x $row_c $unit_side [lindex $dp_bus 0]
set x [expr {$x + 2 * $unit_half + $gap}]
mim C1pb $unit_side $x $row_c
top_tab $x $row_c $unit_side [lindex $dp_bus 0]
rect metal3 [expr {$x - $unit_half - $gap}] [expr {$row_c - 3.0}] [expr {$x - $unit_half}] [expr {$row_c + 3.0}]
set s1 [expr {$x + $unit_half + $switch_island1 + 0.3}]
lassign [bit_switch S1 $s1 $row_c $switch1_w $switch1_nf 7.8] left right code1_x
set x [expr {$right + 0.7 + $unit_half}]
mim C1nb $unit_side $x $row_c
top_tab $x $row_c $unit_side [lindex $dn_bus 1]
set x [expr {$x + 2 * $unit_half + $gap}]
mim C1na $unit_side $x $row_c
top_tab $x $row_c $unit_side [lindex $dn_bus 1]
rect metal3 [expr {$x - $unit_half - $gap}] [expr {$row_c - 3.0}] [expr {$x - $unit_half}] [expr {$row_c + 3.0}]
lappend array_res R1x [expr {$left - 0.5}] R1y [expr {$right + 0.35}]

# fixed tank capacitors, turned opposite ways
set tank_half [mim_half $ctank_side]
set x [expr {$x + $unit_half + $gap + $tank_half}]
mim Ctp $ctank_side $x $row_c
top_tab $x $row_c $ctank_side [lindex $dp_bus 0]
bottom_tab $x $row_c $ctank_side [lindex $dn_bus 1]
set x [expr {$x + 2 * $tank_half + $gap}]
mim Ctn $ctank_side $x $row_c
top_tab $x $row_c $ctank_side [lindex $dn_bus 1]
bottom_tab $x $row_c $ctank_side [lindex $dp_bus 0]

# row-end dummies, both plates joined and tied to ground
set x [expr {$x + $tank_half + $gap + $unit_half}]
mim Cdummy1 $unit_side $x $row_c
foreach dx [list $dummy0_x $x] {
    rect metal4 [expr {$dx + 2.7}] [expr {$row_c - 1.0}] [expr {$dx + 4.2}] [expr {$row_c + 1.0}]
    rect metal3 [expr {$dx - 1.0}] [expr {$row_c + 3.9}] [expr {$dx}] 46.0
    stack13 [expr {$dx - 1.0}] 45.0 $dx 46.0
}

# de-Q resistor between the buses
set rq_x [expr {$x + $unit_half + 3.0}]
place Rq sky130_fd_pr__res_high_po_2p85 $rq_x $row_c l $rdeq_l guard 0
set rq_half [expr {$rdeq_l / 2.0 + 2.16}]
foreach {bus end} [list $dp_bus 1 $dn_bus -1] {
    set y0 [expr {$row_c + $end * ($rq_half - 0.5)}]
    set y1 [lindex $bus [expr {$end > 0 ? 1 : 0}]]
    rect metal1 [expr {$rq_x - 1.2}] $y0 [expr {$rq_x + 1.2}] $y1
    foreach {layer inset} {via1 0.05 metal2 0 via2 0.05 metal3 0 via3 0.05} {
        rect $layer [expr {$rq_x - 1.2 + $inset}] [expr {[lindex $bus 0] + $inset}] \
                    [expr {$rq_x + 1.2 - $inset}] [expr {[lindex $bus 1] - $inset}]
    }
}
set row_end [expr {$rq_x + 3.0}]

# tank buses
set bus_end [expr {max($row_end, [lindex $column(dn) 1])}]
rect metal4 $row_start [lindex $dn_bus 0] $bus_end [lindex $dn_bus 1]
rect metal4 $row_start [lindex $dp_bus 0] $bus_end [lindex $dp_bus 1]
foreach net {dp dn} {
    set bus [set ${net}_bus]
    rect via3 [expr {[lindex $column($net) 0] + 0.1}] [expr {[lindex $bus 0] + 0.1}] \
              [expr {[lindex $column($net) 1] - 0.1}] [expr {[lindex $bus 1] - 0.1}]
}

# array resistors above the row, from each switch node to the ground rail
set array_y 32.6
foreach {name x} $array_res {
    resistor $name $x $array_y
    set bottom [expr {$array_y - 12.05}]
    stack13 [expr {$x - 0.35}] [expr {$bottom - 0.4}] [expr {$x + 0.35}] [expr {$bottom + 0.6}]
    rect metal3 [expr {$x - 0.35}] [expr {$row_c + 2.0}] [expr {$x + 0.35}] [expr {$bottom + 0.6}]
    rect metal1 [expr {$x - 0.2}] [expr {$array_y + 11.0}] [expr {$x + 0.2}] 46.0
}


# ------------------------------------------------------------------------------
# Coupling and gate-source capacitors
# ------------------------------------------------------------------------------
# Centred under the gate columns, so gp and gn reach their units over equal
# metal4 bars. The source columns land on the Cex bottom plates.

set cc_half  [mim_half $cc_side]
set cex_half [mim_half $cex_side]
set centre   [expr {([mid gp] + [mid gn]) / 2.0}]
set cc_y     [expr {$cap_top - $cc_side / 2.0 - 0.2}]
set cex_y    [expr {$cap_top - $cex_side / 2.0 - 0.2}]
set cex_p    [expr {$centre - $gap / 2.0 - $cex_half}]
set cex_n    [expr {$centre + $gap / 2.0 + $cex_half}]
set cc_p2    [expr {$cex_p - $cex_half - $gap - $cc_half}]
set cc_p1    [expr {$cc_p2 - 2 * $cc_half - $gap}]
set cc_n2    [expr {$cex_n + $cex_half + $gap + $cc_half}]
set cc_n1    [expr {$cc_n2 + 2 * $cc_half + $gap}]

mim Ccp1 $cc_side $cc_p1 $cc_y
mim Ccp2 $cc_side $cc_p2 $cc_y
mim Ccn2 $cc_side $cc_n2 $cc_y
mim Ccn1 $cc_side $cc_n1 $cc_y
mim Cexp $cex_side $cex_p $cex_y
mim Cexn $cex_side $cex_n $cex_y

# bottom plates of each side joined
foreach {a b} [list $cc_p1 $cc_p2 $cc_n2 $cc_n1] {
    rect metal3 [expr {$a + $cc_half}] [expr {$cc_y - 10.0}] [expr {$b - $cc_half}] [expr {$cc_y + 10.0}]
}

# gate bars
rect metal4 [expr {$cc_p1 - 1.5}] [lindex $gate_bar 0] [lindex $column(gp) 1] [lindex $gate_bar 1]
rect metal4 [lindex $column(gn) 0] [lindex $gate_bar 0] [expr {$cc_n1 + 1.0}] [lindex $gate_bar 1]
foreach net {gp gn} {
    rect via3 [expr {[lindex $column($net) 0] + 0.1}] [expr {[lindex $span($net) 0] + 0.1}] \
              [expr {[lindex $column($net) 1] - 0.1}] [expr {[lindex $gate_bar 1] - 0.1}]
}
foreach x [list $cc_p1 $cc_p2 $cc_n2 $cc_n1] {
    top_tab $x $cc_y $cc_side [lindex $gate_bar 0]
}
foreach x [list $cex_p $cex_n] {
    top_tab $x $cex_y $cex_side [lindex $gate_bar 0]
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
foreach y $row_y p $side_p {
    set bottom [expr {$y - $island_y}]
    set top [expr {$y + $island_y}]
    if {$p && $y == $row_1} {set top [expr {$top_dummy_y + $dummy_hh + 0.265}]}
    if {$p && $y == $row_4} {set bottom [expr {$bottom_dummy_y - $dummy_hh - 0.265}]}
    lappend islands [list [expr {$input_x - $island_x}] $bottom [expr {$input_x + $island_x}] $top]
    lappend islands [list [expr {$cascode_x - $island_x}] [expr {$y - $island_y}] \
                          [expr {$cascode_x + $island_x}] [expr {$y + $island_y}]]
}
foreach {x nf w} [list $s0 $switch0_nf $switch0_w $s1 $switch1_nf $switch1_w] {
    set ix [expr {($nf * 0.48 + 1.14) / 2.0 + 0.265}]
    set iy [expr {$w / 2.0 + 0.785 + 0.265}]
    lappend islands [list [expr {$x - $ix}] [expr {$row_c - $iy}] [expr {$x + $ix}] [expr {$row_c + $iy}]]
}
foreach island $islands {
    wipe nwell {*}$island
}

# ------------------------------------------------------------------------------
# Ground rail and substrate tap, deep n-well tap
# ------------------------------------------------------------------------------

set rail [list [lindex $dnw 0] 44.2 [lindex $dnw 2] 48.4]
rect metal1 {*}$rail
set tap [list [expr {[lindex $dnw 0] + 1.0}] 46.8 [expr {[lindex $dnw 2] - 1.0}] 47.8]
rect psubdiff {*}$tap
rect psubdiffcont [expr {[lindex $tap 0] + 0.2}] 47.13 [expr {[lindex $tap 2] - 0.2}] 47.47
rect locali [expr {[lindex $tap 0] + 0.1}] 47.05 [expr {[lindex $tap 2] - 0.1}] 47.55
rect mcon [expr {[lindex $tap 0] + 0.2}] 47.13 [expr {[lindex $tap 2] - 0.2}] 47.47

# vdd landing on the ring tap, lower right corner
set ring_y [expr {[lindex $dnw 1] - 0.03}]
set vdd_pad [list [expr {[lindex $dnw 2] - 8.0}] [expr {$ring_y - 0.3}] [expr {[lindex $dnw 2] - 2.0}] [expr {$ring_y + 0.3}]]
rect mcon [expr {[lindex $vdd_pad 0] + 0.2}] [expr {$ring_y - 0.085}] [expr {[lindex $vdd_pad 2] - 0.2}] [expr {$ring_y + 0.085}]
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
pin inp metal3 [expr {$cc_p1 + $cc_half}] [expr {$cc_y - 10.0}] [expr {$cc_p2 - $cc_half}] [expr {$cc_y + 10.0}]
pin inn metal3 [expr {$cc_n2 + $cc_half}] [expr {$cc_y - 10.0}] [expr {$cc_n1 - $cc_half}] [expr {$cc_y + 10.0}]
pin vg metal1 {*}$vg_link
pin vdd metal1 {*}$vdd_pad
pin vss metal1 {*}$rail

# GDS for the datasheet picture only
gds write kazbandi_core

writeall force
quit -noprompt
