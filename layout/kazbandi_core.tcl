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

# metal3 over a metal2 run, joined by a via2 array along it
proc double {x0 x1 level} {
    band metal3 $x0 $x1 $level
    band via2 [expr {$x0 + 0.1}] [expr {$x1 - 0.1}] $level 0.1
}

# metal4 pad on a doubled bar and a via4 array up to a metal5 strap
proc lift {x0 x1 bar pad} {
    band via3 [expr {$x0 + 0.1}] [expr {$x1 - 0.1}] $bar 0.1
    band metal4 $x0 $x1 $pad
    band via4 [expr {$x0 + 0.2}] [expr {$x1 - 0.2}] $pad 0.03
}

# Generator cells are centred on their own origin, and each is moved so
# that its origin lands on (x, y). A mirrored cell is flipped left to right.
proc place {name device x y args} {
    set mirror 0
    if {[lindex $args end] eq "mirror"} {
        set mirror 1
        set args [lrange $args 0 end-1]
    }
    box 0 0 0 0
    magic::gencell sky130::$device $name {*}$args
    select cell $name
    if {$mirror} {
        sideways
    }
    lassign [box values] x0 y0 x1 y1
    move to [expr {[grid $x] - ($x1 - $x0) / 2}]i [expr {[grid $y] - ($y1 - $y0) / 2}]i
    select clear
}

# ------------------------------------------------------------------------------
# One nfet half with its straps
# ------------------------------------------------------------------------------
# Fingers at 0.48 um pitch, even stripes outermost. The generator contacts
# odd fingers on top and even fingers below. Both gate rows are strapped in
# metal1 and metal2 and joined outside the island on the gate side. The
# straps stop short of the tap ring, which carries metal1 on the tap side
# only.
#
# Even stripes land on a metal2 bar at one end of the fingers and odd
# stripes on a bar at the other end, 0.25 um apart. Stripes of the input
# devices and the cascode sources are contacted along their whole width,
# because their diffusion contacts add noise as the gate does. The cascode
# drain stripes are contacted at their own end only, which keeps the tank's
# drain-source coupling low. Bars of the same net run doubled in metal3.

proc half {name cx cy w nf gate_side even_level even_cover odd_cover {tall 1}} {
    set ring_via [expr {$gate_side > 0 ? "viagl" : "viagr"}]
    set sign [expr {$even_level eq "lower" ? "-" : "+"}]
    set other [expr {$even_level eq "lower" ? "+" : "-"}]
    set cover [list viasrc 100 viadrn 100]
    if {$even_cover < 100} {
        lset cover 1 $sign$even_cover
    }
    if {$odd_cover < 100} {
        lset cover 3 $other$odd_cover
    }
    place $name sky130_fd_pr__nfet_01v8 $cx $cy w $w l 0.15 nf $nf guard 1 $ring_via 100 {*}$cover
    set hw [expr {($nf * 0.48 + 1.14) / 2.0}]

    # gate straps, metal1 and metal2
    set edge [expr {$cx + $gate_side * ($hw + 0.565)}]
    set join [expr {$cx + $gate_side * ($hw + 1.265)}]
    set far [expr {$cx - $gate_side * (($nf - 1) * 0.24 + 0.145)}]
    foreach side {1 -1} {
        set strap [list [expr {$cy + $side * ($w / 2.0 + 0.16)}] [expr {$cy + $side * ($w / 2.0 + 0.56)}]]
        rect metal1 $far [lindex $strap 0] $join [lindex $strap 1]
        rect metal2 $far [lindex $strap 0] $join [lindex $strap 1]
        rect via1 [expr {min($far, $join) + 0.05}] [expr {[lindex $strap 0] + $side * 0.05}] \
                  [expr {max($far, $join) - 0.05}] [expr {[lindex $strap 1] - $side * 0.05}]
    }
    rect metal1 $edge [expr {$cy - $w / 2.0 - 0.56}] $join [expr {$cy + $w / 2.0 + 0.56}]

    # source and drain bars
    if {$tall} {
        set lower [list [expr {$cy - $w / 2.0 + 0.05}] [expr {$cy - 0.2}]]
        set upper [list [expr {$cy + 0.1}] [expr {$cy + $w / 2.0 - 0.05}]]
    } else {
        set lower [list [expr {$cy - $w / 2.0 + 0.05}] [expr {$cy - $w / 2.0 + 0.85}]]
        set upper [list [expr {$cy + $w / 2.0 - 0.85}] [expr {$cy + $w / 2.0 - 0.05}]]
    }
    for {set j 0} {$j <= $nf} {incr j} {
        set x [expr {$cx + ($j - $nf / 2.0) * 0.48}]
        set level [expr {($j % 2 == 0) == ($even_level eq "lower") ? $lower : $upper}]
        band metal1 [expr {$x - 0.13}] [expr {$x + 0.13}] $level
        band via1 [expr {$x - 0.13}] [expr {$x + 0.13}] $level 0.05
    }
    set span [expr {$nf * 0.24 + 0.13}]
    band metal2 [expr {$cx - $span}] [expr {$cx + $span}] $lower
    band metal2 [expr {$cx - $span}] [expr {$cx + $span}] $upper

    # tap landing on metal2
    set ring [expr {$cx - $gate_side * $hw}]
    foreach {layer inset} {metal1 0 metal2 0 via1 0.05} {
        band $layer [expr {$ring - 0.13}] [expr {$ring + 0.13}] $lower $inset
    }
    return [list $lower $upper $edge $join]
}

# metal3 part of a bar, kept 0.5 um clear of the gate straps' landings
proc inner {level side} {
    lassign $level y0 y1
    return [expr {$side eq "lower" ? [list [expr {$y0 + 0.3}] [expr {$y1 - 0.1}]] : [list $y0 [expr {$y1 - 0.3}]]}]
}

# Gate landing of a vertical metal4 strap on both gate straps of a half
proc gate_landing {x0 x1 cy w} {
    foreach side {1 -1} {
        set y0 [expr {$cy + $side * ($w / 2.0 + 0.16)}]
        set y1 [expr {$cy + $side * ($w / 2.0 + 0.56)}]
        set strap [list [expr {min($y0, $y1)}] [expr {max($y0, $y1)}]]
        band via2 $x0 $x1 $strap 0.06
        band metal3 $x0 $x1 $strap
        band via3 $x0 $x1 $strap 0.04
    }
}

# Row-end dummy: every stripe, gate and the outer ring joined in one metal1
# plate, so all its terminals sit on its own island.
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
# Input halves in ABBA order down the input column, cascodes beside them. A
# row is one input half and the cascode half that it feeds. Every p net runs
# on a vertical strap right of a column's centre line and its n twin on the
# mirror image left of it, both over all four rows: gate on metal4, source
# and cascode drain on metal5. The row-end dummies sit in islands of their
# own at vss, one strip away like every other island, so M1 and M2 see the
# same well edges.

set hw          [expr {($pair_nf * 0.48 + 1.14) / 2.0}]
set hh          [expr {$pair_w / 2.0 + 0.785}]
set island_x    [expr {$hw + 0.265}]
set island_y    [expr {$hh + 0.265}]
set strip       1.3
set pitch       [expr {2 * $island_y + $strip}]
set dummy_iy    [expr {$dummy_w / 2.0 + 0.785 + 0.265}]

set input_x     0.0
set cascode_x   37.8
set row_y       [list 0.0 [expr {-$pitch}] [expr {-2 * $pitch}] [expr {-3 * $pitch}]]
lassign $row_y row_1 row_2 row_3 row_4
set axis_y      [expr {($row_2 + $row_3) / 2.0}]
set top_dummy_y    [expr {$row_1 + $island_y + $strip + $dummy_iy}]
set bottom_dummy_y [expr {$row_4 - $island_y - $strip - $dummy_iy}]

# Vertical straps, p to the right of each column's centre
set gate_strap   {1.0 4.0}
set source_strap {6.0 12.0}
set drain_strap  {6.0 12.0}
proc strap {range centre side} {
    lassign $range a b
    if {$side eq "p"} {
        return [list [expr {$centre + $a}] [expr {$centre + $b}]]
    }
    return [list [expr {$centre - $b}] [expr {$centre - $a}]]
}

# Channel columns, metal4 in the middle channel and metal3 for vcas
set mid_edge    [expr {$input_x + $island_x}]
set right_edge  [expr {$cascode_x + $island_x}]
foreach {net offset} {pw1 0.5 pw2 1.8 xp 3.1 xn 4.4 pw3 5.7 pw4 7.0} {
    set column($net) [list [expr {$mid_edge + $offset}] [expr {$mid_edge + $offset + 0.8}]]
}
set column(vcas) [list [expr {$right_edge + 1.6}] [expr {$right_edge + 2.6}]]

proc mid {net} {
    global column
    return [expr {([lindex $column($net) 0] + [lindex $column($net) 1]) / 2.0}]
}

# via from a row level onto a metal4 column (vcas stays on metal3)
proc land {net level} {
    global column
    lassign $column($net) x0 x1
    lassign $level y0 y1
    set pad [list [expr {$y0 + 0.05}] [expr {$y1 - 0.1}]]
    band via2 [expr {$x0 + 0.05}] [expr {$x1 - 0.05}] $pad 0.05
    if {$net ne "vcas"} {
        band metal3 $x0 $x1 $pad
        band via3 [expr {$x0 + 0.05}] [expr {$x1 - 0.05}] $pad 0.05
    }
}

# ------------------------------------------------------------------------------
# Pair rows
# ------------------------------------------------------------------------------

foreach y $row_y in_name {M1a M2a M2b M1b} cas_name {M3a M4a M4b M3b} side {p n n p} {
    lassign [half $in_name $input_x $y $pair_w $pair_nf -1 lower 100 100] lower upper
    half $cas_name $cascode_x $y $pair_w $pair_nf 1 upper 100 30
    set tap [expr {$side eq "p" ? "pw1" : "pw2"}]
    set body [expr {$side eq "p" ? "pw3" : "pw4"}]
    set bar [expr {$pair_nf * 0.24 + 0.13}]

    # input source bar up to its metal5 strap, gate straps onto metal4
    double [expr {$input_x - $bar}] [expr {$input_x + $bar}] [inner $lower lower]
    set pad [list [expr {$y - 1.45}] [expr {$y - 0.2}]]
    lassign [strap $source_strap $input_x $side] s0 s1
    band metal3 $s0 $s1 [list [expr {$y - 1.45}] [expr {$y - 0.3}]]
    band via2 [expr {$s0 + 0.1}] [expr {$s1 - 0.1}] [list [expr {$y - 1.45}] [expr {$y - 0.3}]] 0.1
    lift $s0 $s1 [list [expr {$y - 1.45}] [expr {$y - 0.3}]] $pad
    gate_landing {*}[strap $gate_strap $input_x $side] $y $pair_w

    # drain of the input straight into the cascode source, doubled
    set x_run [list [expr {$input_x + $bar - 0.5}] [expr {$cascode_x - $bar + 0.5}]]
    band metal2 {*}$x_run $upper
    double [expr {$input_x - $bar}] [expr {$cascode_x + $bar}] [inner $upper upper]
    land x$side $upper

    # taps into the middle channel
    band metal2 [expr {$input_x + $hw - 0.13}] [lindex $column($tap) 1] $lower
    band metal2 [lindex $column($body) 0] [expr {$cascode_x - $hw + 0.13}] $lower
    land $tap $lower
    land $body $lower

    # cascode drain bar up to its metal5 strap
    double [expr {$cascode_x - $bar}] [expr {$cascode_x + $bar}] [inner $lower lower]
    lift {*}[strap $drain_strap $cascode_x $side] [inner $lower lower] $pad

    # cascode gate into the right channel
    band metal2 [expr {$cascode_x + $hw + 0.565}] [lindex $column(vcas) 1] $upper
    band via1 [expr {$cascode_x + $hw + 0.615}] [expr {$cascode_x + $hw + 1.215}] $upper 0.05
    land vcas $upper
}

dummy Dtop $input_x $top_dummy_y $dummy_w $pair_nf 1
dummy Dbottom $input_x $bottom_dummy_y $dummy_w $pair_nf -1

# ------------------------------------------------------------------------------
# Straps and channel columns
# ------------------------------------------------------------------------------

set cap_top     -30.6
set gate_bar    {-29.0 -26.4}
set dn_bus      {7.3 10.3}
set dp_bus      {22.3 25.3}
set strap_bottom [expr {$row_4 - 1.6}]

foreach side {p n} {
    lassign [strap $gate_strap $input_x $side] x0 x1
    rect metal4 $x0 [lindex $gate_bar 0] $x1 [expr {$row_1 + 2.06}]
    lassign [strap $source_strap $input_x $side] x0 x1
    rect metal5 $x0 [expr {$cap_top - 8.0}] $x1 [expr {$row_1 + 4.5}]
}
lassign [strap $drain_strap $cascode_x n] x0 x1
rect metal5 $x0 $strap_bottom $x1 [lindex $dn_bus 1]
set dn_strap [list $x0 $x1]
lassign [strap $drain_strap $cascode_x p] x0 x1
rect metal5 $x0 $strap_bottom $x1 [lindex $dp_bus 1]
set dp_strap [list $x0 $x1]

foreach {net y0 y1} [list \
        pw1  [expr {$row_4 - 1.45}] 2.8 \
        pw2  [expr {$row_4 - 1.45}] 2.8 \
        xp   -22.3    [expr {$row_1 + 1.45}] \
        xn   -23.7    [expr {$row_1 + 1.45}] \
        pw3  [expr {$row_4 - 1.45}] 2.8 \
        pw4  [expr {$row_4 - 1.45}] 2.8 \
        vcas [expr {$row_4 + 0.15}] [expr {$row_1 + 1.45}]] {
    rect [expr {$net eq "vcas" ? "metal3" : "metal4"}] [lindex $column($net) 0] $y0 [lindex $column($net) 1] $y1
    set span($net) [list $y0 $y1]
}

# ------------------------------------------------------------------------------
# R_SB and gate bias resistors
# ------------------------------------------------------------------------------
# R_SB of every device lies in the middle channel under its well's column.
# The input sources are reached in the strips above and below the pair, and
# the gate resistors in the left channel reach their straps in the strips
# between rows.

set res_y -9.6
proc resistor {name x y} {
    global rbias_l
    place $name sky130_fd_pr__res_high_po_0p35 $x $y l $rbias_l guard 0
}
set term_top    [list [expr {$res_y + 9.92}] [expr {$res_y + 12.05}]]
set term_bottom [expr {$res_y - 9.92}]
set low_strip   [list [expr {$row_4 - $island_y - 1.1}] [expr {$row_4 - $island_y - 0.2}]]
set high_strip  [list [expr {$row_1 + $island_y + 0.75}] [expr {$row_1 + $island_y + 1.45}]]

# wells to their columns at the top end
foreach {name over} {Rb1 pw1 Rb2 pw2 Rb3 pw3 Rb4 pw4} {
    set x [mid $over]
    resistor $name $x $res_y
}
foreach {name over} {Rb1 pw1 Rb3 pw3 Rb4 pw4} {
    set x [mid $over]
    stack [expr {$x - 0.4}] 1.8 [expr {$x + 0.4}] 2.8 4
    rect metal1 [expr {$x - 0.2}] [lindex $term_top 0] [expr {$x + 0.2}] 2.8
}

# Rb2 runs the other way: well at the bottom end, source at the top
set x [mid pw2]
stack [expr {$x - 0.4}] [expr {$term_bottom - 1.2}] [expr {$x + 0.4}] [expr {$term_bottom - 0.2}] 4
rect metal1 [expr {$x - 0.2}] [expr {$term_bottom - 1.2}] [expr {$x + 0.2}] $term_bottom

# Rb2 top end to sn over the pair
set sn [strap $source_strap $input_x n]
rect metal1 [expr {$x - 0.2}] [lindex $term_top 0] [expr {$x + 0.2}] [lindex $high_strip 1]
stack [expr {$x - 0.4}] [lindex $high_strip 0] $x [lindex $high_strip 1] 3
band metal3 [lindex $sn 0] $x $high_strip
set lift_pad [list [expr {[lindex $high_strip 0] - 0.35}] [expr {[lindex $high_strip 1] + 0.35}]]
lift [expr {[lindex $sn 1] - 3.0}] [lindex $sn 1] $high_strip $lift_pad

# Rb1 bottom end to sp under the pair
set x [mid pw1]
set sp [strap $source_strap $input_x p]
rect metal1 [expr {$x - 0.2}] [lindex $low_strip 0] [expr {$x + 0.2}] $term_bottom
stack [expr {$x - 0.4}] [lindex $low_strip 0] [expr {$x + 0.4}] [lindex $low_strip 1] 3
band metal3 [expr {[lindex $sp 1] - 3.0}] $x $low_strip
set lift_pad [list [expr {[lindex $low_strip 0] - 0.25}] [expr {[lindex $low_strip 1] + 0.25}]]
lift [expr {[lindex $sp 1] - 3.0}] [lindex $sp 1] $low_strip $lift_pad

# Rb3 and Rb4 bottom ends to the cascode sources
foreach {name over bottom_net y0} {Rb3 pw3 xp -22.3 Rb4 pw4 xn -23.7} {
    set x [mid $over]
    rect metal1 [expr {$x - 0.2}] $y0 [expr {$x + 0.2}] $term_bottom
    rect metal1 [lindex $column($bottom_net) 0] $y0 [expr {$x + 0.2}] [expr {$y0 + 0.7}]
    stack [lindex $column($bottom_net) 0] $y0 [lindex $column($bottom_net) 1] [expr {$y0 + 1.0}] 4
}

# gate resistors in the left channel
set rgp_x [expr {$input_x - $island_x - 2.5}]
set rgn_x [expr {$rgp_x - 2.0}]
resistor Rgp $rgp_x $res_y
resistor Rgn $rgn_x $res_y
set vg_link [list [expr {$rgn_x - 0.2}] [expr {[lindex $term_top 1] - 0.4}] [expr {$rgp_x + 0.2}] [lindex $term_top 1]]
rect metal1 {*}$vg_link

# Rgp to gp in the strip below the pair
set gp [strap $gate_strap $input_x p]
rect metal1 [expr {$rgp_x - 0.2}] [lindex $low_strip 0] [expr {$rgp_x + 0.2}] $term_bottom
stack [expr {$rgp_x - 0.4}] [lindex $low_strip 0] [expr {$rgp_x + 0.4}] [lindex $low_strip 1] 3
band metal3 $rgp_x [lindex $gp 1] $low_strip
band via3 [lindex $gp 0] [lindex $gp 1] $low_strip 0.05

# Rgn to gn in the strip between rows 3 and 4
set gn [strap $gate_strap $input_x n]
set mid_strip [list [expr {$row_4 + $island_y + 0.3}] [expr {$row_4 + $island_y + 1.0}]]
set riser [expr {$rgn_x - 1.0}]
rect metal1 [expr {$rgn_x - 0.2}] [expr {$term_bottom - 1.2}] [expr {$rgn_x + 0.2}] $term_bottom
stack [expr {$riser - 0.4}] [expr {$term_bottom - 1.2}] [expr {$rgn_x + 0.2}] [expr {$term_bottom - 0.4}] 3
rect metal3 [expr {$riser - 0.4}] [expr {$term_bottom - 1.2}] $riser [lindex $mid_strip 1]
band metal3 [expr {$riser - 0.4}] [lindex $gn 1] $mid_strip
band via3 [lindex $gn 0] [lindex $gn 1] $mid_strip 0.05

# ------------------------------------------------------------------------------
# Tank capacitor row
# ------------------------------------------------------------------------------
# Row from the left: dummy, bit 0 (p, switch, n), bit 1 (two p, switch,
# two n), fixed tank pair, dummy, de-Q resistor. Top plates tab onto dn
# below the row or dp above it. Both buses are 3 um of metal4 under metal5,
# fed at the row's right end by the cascode drain straps.

set row_c     16.3
set gap       1.2
set jog_y     {10.6 11.2}
set rail_y    {47.2 51.4}

# metal3 half width of a MIM unit: 0.2 border, 1.66 bottom contact side
proc mim_half {side} {
    return [expr {($side + 1.86) / 2.0}]
}
proc mim {name side x y {mirror ""}} {
    place $name sky130_fd_pr__cap_mim_m3_1 $x $y w $side l $side {*}$mirror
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
# unit on the even-stripe bar. Stripes are contacted along their whole
# width, because a stripe contacted at one end adds 10 to 20 ohm to the
# switch, and the units land at the bars' outer ends, clear of the plates.
proc bit_switch {name x w nf code_y} {
    global row_c rail_y jog_y
    lassign [half $name $x $row_c $w $nf -1 upper 100 100] bar_lower bar_upper
    set lower [list [lindex $bar_lower 0] [expr {[lindex $bar_lower 0] + 0.8}]]
    set upper [list [expr {[lindex $bar_upper 1] - 0.8}] [lindex $bar_upper 1]]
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

    # gate from the join down to its metal2 jog, below the row
    set join [list [expr {$x - $island - 1.0}] [expr {$x - $island - 0.3}]]
    rect metal1 [lindex $join 0] [lindex $jog_y 0] [lindex $join 1] [expr {$row_c - $w / 2.0 - 0.56}]
    band via1 [expr {[lindex $join 0] + 0.05}] [expr {[lindex $join 1] - 0.05}] $jog_y 0.05

    # tap ring up to its well resistor, which ends on the ground rail
    set well_y [expr {[lindex $rail_y 0] - 12.0}]
    resistor R[string range $name 1 end]w [expr {$x + $hw}] $well_y
    rect metal1 [expr {$x + $hw - 0.115}] $row_c [expr {$x + $hw + 0.115}] [expr {$well_y - 10.0}]
    rect metal1 [expr {$x + $hw - 0.2}] [expr {$well_y + 10.0}] [expr {$x + $hw + 0.2}] [lindex $rail_y 0]
    return [list $left $right [lindex $join 0]]
}

set unit_half [mim_half $unit_side]
set step [expr {2 * $unit_half + $gap}]
set dp_tab [lindex $dp_bus 0]
set dn_tab [lindex $dn_bus 1]
set x -88.0
set row_start [expr {$x - $unit_half}]
mim Cdummy0 $unit_side $x $row_c
set dummy0_x $x

# bits, each with its p units, switch and n units (one bottom plate a side)
set array_res {}
set switches {}
foreach {bit p_units n_units w nf code_y} [list \
        0 C0p         C0n         $switch0_w $switch0_nf 10.0 \
        1 {C1pa C1pb} {C1nb C1na} $switch1_w $switch1_nf 10.8] {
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
    lappend array_res $bit [expr {$left - 0.5}] [expr {$right + 0.35}] [expr {$left - 1.8}]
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
    rect metal3 [expr {$dx - 1.0}] [expr {$row_c + 3.9}] $dx [lindex $rail_y 1]
    stack [expr {$dx - 1.0}] [lindex $rail_y 0] $dx [lindex $rail_y 1] 3
}

# de-Q resistor between the buses
set rq_x [expr {$x + $unit_half + 3.0}]
place Rq sky130_fd_pr__res_high_po_2p85 $rq_x $row_c l $rdeq_l guard 0
set rq_end [expr {$rdeq_l / 2.0 + 1.66}]
foreach {bus end} [list $dp_bus 1 $dn_bus -1] {
    rect metal1 [expr {$rq_x - 1.2}] [expr {$row_c + $end * $rq_end}] [expr {$rq_x + 1.2}] [lindex $bus [expr {$end > 0}]]
    stack [expr {$rq_x - 1.2}] [lindex $bus 0] [expr {$rq_x + 1.2}] [lindex $bus 1] 4
}

# tank buses, metal4 under metal5, each ending on its drain strap
foreach net {dp dn} {
    set bus [set ${net}_bus]
    set bus_end [expr {$net eq "dp" ? [lindex $dp_strap 1] : [lindex $dp_strap 0] - 1.8}]
    band metal4 $row_start $bus_end $bus
    band metal5 $row_start $bus_end $bus
    band via4 [expr {$row_start + 0.2}] [expr {$bus_end - 0.2}] $bus 0.2
}

# ------------------------------------------------------------------------------
# Array bias below the row
# ------------------------------------------------------------------------------
# Each bit's node resistors and gate resistor stand in the free area left of
# the pair, under their switch, and rise to the row in metal3. Their lower
# ends meet the bit's level line (bias) and code line. The level inverters
# sit below them: the lvt pfets in the n-well fill, the nfets outside the
# deep n-well on the substrate, which is vss.

set array_y     -8.0
set res_top     [list [expr {$array_y + 10.5}] [expr {$array_y + 11.5}]]
set res_bottom  [expr {$array_y - 12.05}]
set bias_y      {0 {-21.0 -20.6} 1 {-21.6 -21.2}}
set code_line   {0 {-22.5 -22.1} 1 {-23.3 -22.9}}
set vg_line     {-24.1 -23.7}
set inverter_y  -25.3
set pull_y      -32.5
set pfet_x      {0 -82.0 1 -78.0}
set nfet_x      {0 -90.0 1 -86.0}
set left_edge   [expr {$row_start - 2.0}]

# vg from the gate bias link down the left channel
set vg_x [list [expr {[lindex $vg_link 0] - 2.45}] [expr {[lindex $vg_link 0] - 2.05}]]
rect metal1 [lindex $vg_x 0] [lindex $vg_link 1] [lindex $vg_link 2] [lindex $vg_link 3]
stack [lindex $vg_x 0] [lindex $vg_link 1] [lindex $vg_x 1] [lindex $vg_link 3] 3
rect metal3 [lindex $vg_x 0] [lindex $vg_line 0] [lindex $vg_x 1] [lindex $vg_link 3]
band metal3 [expr {[dict get $pfet_x 0] - 0.95}] [lindex $vg_x 1] $vg_line

proc riser {x top} {
    global res_top
    stack [expr {$x - 0.35}] [lindex $res_top 0] [expr {$x + 0.35}] [lindex $res_top 1] 3
    rect metal3 [expr {$x - 0.35}] [lindex $res_top 0] [expr {$x + 0.35}] $top
}

foreach {bit rx ry rg} $array_res {
    foreach {name x} [list R${bit}x $rx R${bit}y $ry R${bit}g $rg] {
        resistor $name $x $array_y
    }
    set bias [dict get $bias_y $bit]
    set code [dict get $code_line $bit]

    # switch nodes and gate, up to the row
    riser $rx [expr {$row_c - 1.65}]
    riser $ry [expr {$row_c + 1.65}]
    riser $rg [lindex $jog_y 1]
    band via2 [expr {$rg - 0.3}] [expr {$rg + 0.3}] $jog_y 0.05
    band metal2 [expr {$rg - 0.35}] [expr {$rx + 0.5}] $jog_y

    # lower ends onto the level and code lines
    foreach x [list $rx $ry] {
        rect metal1 [expr {$x - 0.2}] [lindex $bias 0] [expr {$x + 0.2}] $res_bottom
        band via1 [expr {$x - 0.15}] [expr {$x + 0.15}] $bias 0.05
    }
    rect metal1 [expr {$rg - 0.2}] [lindex $code 0] [expr {$rg + 0.2}] $res_bottom
    stack [expr {$rg - 0.2}] [lindex $code 0] [expr {$rg + 0.2}] [lindex $code 1] 3
    band metal3 [expr {$left_edge + 1.6}] [expr {$rg + 0.2}] $code

    # level inverter from vg
    set xp [dict get $pfet_x $bit]
    set xn [dict get $nfet_x $bit]
    band metal2 [expr {$xn + 0.3}] [expr {$ry + 0.3}] $bias
    place XU$bit sky130_fd_pr__pfet_01v8_lvt $xp $inverter_y w 1 l 0.35 nf 1 guard 0
    place XD$bit sky130_fd_pr__nfet_01v8 $xn $pull_y w 0.42 l 0.15 nf 1 guard 1 viagb 100
    set y $inverter_y

    # pfet source to vg, drain to the level, gate to the code line
    rect metal1 [expr {$xp - 0.9}] [expr {$y - 0.5}] [expr {$xp - 0.205}] [expr {$y + 0.5}]
    rect metal1 [expr {$xp - 0.9}] [expr {$y + 0.1}] [expr {$xp - 0.6}] [lindex $vg_line 1]
    stack [expr {$xp - 0.95}] [lindex $vg_line 0] [expr {$xp - 0.55}] [lindex $vg_line 1] 3
    rect metal1 [expr {$xp + 0.205}] [expr {$y - 0.5}] [expr {$xp + 0.95}] [expr {$y + 0.5}]
    rect metal1 [expr {$xp + 0.55}] [expr {$y + 0.1}] [expr {$xp + 0.95}] [lindex $bias 1]
    band via1 [expr {$xp + 0.62}] [expr {$xp + 0.88}] $bias 0.05
    rect metal1 [expr {$xp - 0.155}] [expr {$y - 1.05}] [expr {$xp + 0.155}] [expr {$y - 0.705}]
    rect metal1 [expr {$xp - 0.155}] [expr {$y + 0.705}] [expr {$xp + 0.155}] [lindex $code 1]
    stack [expr {$xp - 0.2}] [lindex $code 0] [expr {$xp + 0.2}] [lindex $code 1] 3

    # nfet source to its ring, drain to the level, gate to the code line
    set y $pull_y
    rect metal1 [expr {$xn - 0.75}] [expr {$y - 0.21}] [expr {$xn - 0.105}] [expr {$y + 0.21}]
    rect metal1 [expr {$xn - 0.75}] [expr {$y - 1.7}] [expr {$xn - 0.35}] [expr {$y + 0.21}]
    rect metal1 [expr {$xn - 0.145}] [expr {$y - 0.7}] [expr {$xn + 0.145}] [expr {$y - 0.37}]
    band via1 [expr {$xn - 0.68}] [expr {$xn - 0.42}] [list [expr {$y - 1.7}] [expr {$y - 1.3}]] 0.05
    rect metal2 [expr {$left_edge + 0.6}] [expr {$y - 1.7}] [expr {$xn - 0.35}] [expr {$y - 1.3}]
    rect metal1 [expr {$xn + 0.105}] [expr {$y - 0.21}] [expr {$xn + 0.85}] [expr {$y + 0.21}]
    rect metal1 [expr {$xn + 0.45}] [expr {$y - 0.21}] [expr {$xn + 0.85}] [lindex $bias 1]
    band via1 [expr {$xn + 0.52}] [expr {$xn + 0.78}] $bias 0.05
    rect metal1 [expr {$xn - 0.145}] [expr {$y + 0.37}] [expr {$xn + 0.145}] [lindex $code 1]
    stack [expr {$xn - 0.2}] [lindex $code 0] [expr {$xn + 0.2}] [lindex $code 1] 3
}

# ------------------------------------------------------------------------------
# Coupling and gate-source capacitors
# ------------------------------------------------------------------------------
# Centred under the input column, p units to the right and n units to the
# left as mirror images, so each gate bar runs outward from its strap. The
# source straps land on the Cex bottom contacts. Each Cc unit is tabbed at
# its inner edge to keep the bars short, and the bars are doubled in metal5
# beyond the source straps.

set cc_half  [mim_half $cc_side]
set cex_half [mim_half $cex_side]
set centre   $input_x
set cc_y     [expr {$cap_top - $cc_side / 2.0 - 0.2}]
set cex_y    [expr {$cap_top - $cex_side / 2.0 - 0.2}]
set reach    [expr {$cc_side / 2.0 - 1.5}]
foreach {net sign mirror} {p 1 {} n -1 mirror} {
    set cex_$net [expr {$centre + $sign * ($gap / 2.0 + $cex_half)}]
    set cc_${net}2 [expr {[set cex_$net] + $sign * ($cex_half + $gap + $cc_half)}]
    set cc_${net}1 [expr {[set cc_${net}2] + $sign * (2 * $cc_half + $gap)}]
    mim Cc${net}1 $cc_side [set cc_${net}1] $cc_y $mirror
    mim Cc${net}2 $cc_side [set cc_${net}2] $cc_y $mirror
    mim Cex$net $cex_side [set cex_$net] $cex_y $mirror
    top_tab [set cex_$net] $cex_y $cex_side [lindex $gate_bar 0] [expr {$sign > 0 ? 0 : 0.5}]
}

# bottom plates of each side joined
set inn [list [expr {$cc_n1 + $cc_half}] [expr {$cc_y - 10.0}] [expr {$cc_n2 - $cc_half}] [expr {$cc_y + 10.0}]]
set inp [list [expr {$cc_p2 + $cc_half}] [expr {$cc_y - 10.0}] [expr {$cc_p1 - $cc_half}] [expr {$cc_y + 10.0}]]

# gate bars
set far_n [expr {$cc_n1 + $reach - 1.5}]
set far_p [expr {$cc_p1 - $reach + 1.5}]
rect metal4 $far_n [lindex $gate_bar 0] [lindex $gn 1] [lindex $gate_bar 1]
rect metal4 [lindex $gp 0] [lindex $gate_bar 0] $far_p [lindex $gate_bar 1]
foreach {x0 x1} [list $far_n [expr {[lindex $sn 0] - 1.8}] [expr {[lindex $sp 1] + 1.8}] $far_p] {
    rect metal5 $x0 [lindex $gate_bar 0] $x1 [lindex $gate_bar 1]
    rect via4 [expr {$x0 + 0.2}] [expr {[lindex $gate_bar 0] + 0.2}] [expr {$x1 - 0.2}] [expr {[lindex $gate_bar 1] - 0.2}]
}
foreach x [list $cc_p1 $cc_p2] {
    top_tab $x $cc_y $cc_side [lindex $gate_bar 0] [expr {-$reach}]
}
foreach x [list $cc_n1 $cc_n2] {
    top_tab $x $cc_y $cc_side [lindex $gate_bar 0] [expr {$reach + 0.5}]
}

# source straps onto the Cex bottom contact strips
foreach net {p n} {
    set x [expr {[set cex_$net] + ($net eq "p" ? 1 : -1) * ($cex_half - 0.83)}]
    set contact [list [expr {$cex_y - 2.0}] [expr {$cex_y + 2.0}]]
    band via4 [expr {$x - 0.6}] [expr {$x + 0.6}] $contact 0.2
}

# ------------------------------------------------------------------------------
# Deep n-well, n-well fill and p-well islands
# ------------------------------------------------------------------------------
# The n-well fills the deep n-well except over the islands, so the strips
# between islands, the resistors and the capacitor row all sit on vdd.

set dnw [list [expr {$row_start - 2.0}] [expr {$bottom_dummy_y - $dummy_iy - 1.8}] [expr {[lindex $column(vcas) 1] + 2.0}] [expr {[lindex $rail_y 0] + 1.2}]]
at {*}$dnw
sky130::deep_nwell_draw
rect nwell {*}$dnw

set islands {}
foreach y $row_y {
    lappend islands [list [expr {$input_x - $island_x}] [expr {$y - $island_y}] \
                          [expr {$input_x + $island_x}] [expr {$y + $island_y}]]
    lappend islands [list [expr {$cascode_x - $island_x}] [expr {$y - $island_y}] \
                          [expr {$cascode_x + $island_x}] [expr {$y + $island_y}]]
}
foreach y [list $top_dummy_y $bottom_dummy_y] {
    lappend islands [list [expr {$input_x - $island_x}] [expr {$y - $dummy_iy}] \
                          [expr {$input_x + $island_x}] [expr {$y + $dummy_iy}]]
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
set rail [list $dnw_x0 [lindex $rail_y 0] $dnw_x1 [expr {[lindex $rail_y 1]}]]
rect metal1 {*}$rail
set tap_y [expr {[lindex $rail_y 0] + 2.6}]
rect psubdiff [expr {$dnw_x0 + 1.0}] $tap_y [expr {$dnw_x1 - 1.0}] [expr {$tap_y + 1.0}]
rect locali [expr {$dnw_x0 + 1.1}] [expr {$tap_y + 0.25}] [expr {$dnw_x1 - 1.1}] [expr {$tap_y + 0.75}]
foreach layer {psubdiffcont mcon} {
    rect $layer [expr {$dnw_x0 + 1.2}] [expr {$tap_y + 0.33}] [expr {$dnw_x1 - 1.2}] [expr {$tap_y + 0.67}]
}

# row-end dummies of the pair to the rail, down the left edge on metal2
set vss_x [list [expr {$dnw_x0 + 0.6}] [expr {$dnw_x0 + 1.4}]]
rect metal2 [lindex $vss_x 0] [expr {$pull_y - 1.7}] [lindex $vss_x 1] [lindex $rail_y 1]
rect via1 [expr {[lindex $vss_x 0] + 0.05}] [expr {[lindex $rail_y 0] + 0.05}] [expr {[lindex $vss_x 1] - 0.05}] [expr {[lindex $rail_y 1] - 0.05}]
foreach y [list $top_dummy_y $bottom_dummy_y] {
    set plate [expr {$input_x - $pair_nf * 0.24}]
    rect metal2 [lindex $vss_x 0] [expr {$y - 0.2}] [expr {$plate + 0.5}] [expr {$y + 0.2}]
    rect via1 $plate [expr {$y - 0.15}] [expr {$plate + 0.45}] [expr {$y + 0.15}]
}

# vdd landing on the ring tap, lower right corner
set ring_y [expr {$dnw_y0 - 0.03}]
set vdd_pad [list [expr {$dnw_x1 - 8.0}] [expr {$ring_y - 0.3}] [expr {$dnw_x1 - 2.0}] [expr {$ring_y + 0.3}]]
rect mcon [expr {$dnw_x1 - 7.8}] [expr {$ring_y - 0.085}] [expr {$dnw_x1 - 2.2}] [expr {$ring_y + 0.085}]
rect metal1 {*}$vdd_pad

# ------------------------------------------------------------------------------
# Code lines and ports
# ------------------------------------------------------------------------------
# Each RF port is labelled where its current enters: the sources at the
# pair's axis, the tank nodes where the drain straps meet the buses.

foreach {bit code} $code_line {
    pin code$bit metal3 [expr {$left_edge + 1.6}] [lindex $code 0] [expr {$left_edge + 2.6}] [lindex $code 1]
}
foreach net {sp sn} {
    pin $net metal5 [lindex [set $net] 0] [expr {$axis_y - 0.5}] [lindex [set $net] 1] [expr {$axis_y + 0.5}]
}
pin dp metal5 [lindex $dp_strap 0] [lindex $dp_bus 0] [lindex $dp_strap 1] [lindex $dp_bus 1]
pin dn metal5 [lindex $dn_strap 0] [lindex $dn_bus 0] [lindex $dn_strap 1] [lindex $dn_bus 1]
foreach net {pw1 pw2 pw3 pw4 vcas} {
    set y [lindex $span($net) 0]
    set layer [expr {$net eq "vcas" ? "metal3" : "metal4"}]
    pin $net $layer [lindex $column($net) 0] $y [lindex $column($net) 1] [expr {$y + 1.0}]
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
