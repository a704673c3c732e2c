# ------------------------------------------------------------------------------
# blocker.tcl    Least device-voltage margin under a blocker
# ------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] rf.tcl]

# Ratings
set rated_v   1.98
set forward_v 0.3
set drive_tolerance_db 0.2

# Codes of the voltage that sets the least margin
set kinds {1 gate-source 2 drain-source 3 gate-drain 4 junction}

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------

# Name, type, drain, gate, source, body, by the bench's column names. The
# halves of a split device share their nets, so one row stands for both.
# vss is ground and has no column.
set devices {
    xpair.xm1     nfet  xp      gp      sp      pw1
    xpair.xm2     nfet  xn      gn      sn      pw2
    xpair.xm3     nfet  dp      vcas    xp      pw3
    xpair.xm4     nfet  dn      vcas    xn      pw4
    xarray.xs0    nfet  x0      g0      y0      w0
    xarray.xs1    nfet  x1      g1      y1      w1
    xarray.xu0    pfet  bias0   code0   vg      vdd
    xarray.xd0    nfet  bias0   code0   vss     vss
    xarray.xu1    pfet  bias1   code1   vg      vdd
    xarray.xd1    nfet  bias1   code1   vss     vss
    xbuf.xmfp     nfet  vdd     dp      outp    outp
    xbuf.xmfn     nfet  vdd     dn      outn    outn
    xbuf.xmsp     nfet  outp    sink_p  vss     vss
    xbuf.xmsn     nfet  outn    sink_n  vss     vss
    xbias.xmn0    nfet  iref    iref    vss     vss
    xbias.xmn1    nfet  pg      iref    vss     vss
    xbias.xmn3    nfet  pc      iref    vss     vss
    xbias.xmn2    nfet  pb      iref    vss     vss
    xbias.xmne    nfet  vg      iref    vss     vss
    xbias.xmp0    pfet  pg      pg      vdd     vdd
    xbias.xmpr    pfet  ry      pg      vdd     vdd
    xbias.xmpk    pfet  pk      pk      vdd     vdd
    xbias.xm1r    nfet  rx      vg      vss     vss
    xbias.xm3r    nfet  ry      vcas    rx      rx
    xbias.xmpc    pfet  vg      pc      ry      ry
    xbias.xmp3    pfet  pb      pb      vdd     vdd
    xbias.xmp1    pfet  vbf     pb      vdd     vdd
    xbias.xmnb    nfet  vbf     vbf     vss     vss
}

# Well junctions beside the devices' own, as name, p side, n side
set wells {
    pw1-dnw       pw1     vdd
    pw2-dnw       pw2     vdd
    pw3-dnw       pw3     vdd
    pw4-dnw       pw4     vdd
    switch0-dnw   w0      vdd
    switch1-dnw   w1      vdd
    follower-p    outp    vdd
    follower-n    outn    vdd
    replica-m3r   rx      vdd
    mpc-nwell     vss     ry
    dnw-substrate vss     vdd
}

# ------------------------------------------------------------------------------
# Window and peaks
# ------------------------------------------------------------------------------

# Samples from the first at or after the settle time
proc window {times settle} {
    set first [lsearch -sorted -real -bisect $times $settle]
    if {$first < 0 || [lindex $times $first] < $settle} {
        incr first
    }
    if {[llength $times] - $first < 2} {
        error "fewer than two samples after the settle time of $settle s"
    }
    return $first
}

proc peak_magnitude {a b} {
    set peak 0.0
    foreach x $a y $b {
        set peak [expr {max($peak, abs($x - $y))}]
    }
    return $peak
}

proc peak_excess {p n} {
    set peak -Inf
    foreach x $p y $n {
        set peak [expr {max($peak, $x - $y)}]
    }
    return $peak
}

# Margin of one junction, or "" while it stays below the forward limit
proc junction_margin {p n} {
    set forward [peak_excess $p $n]
    if {$forward > $::forward_v} {
        return [expr {$::forward_v - $forward}]
    }
    return ""
}

# ------------------------------------------------------------------------------
# Measurement
# ------------------------------------------------------------------------------

rf::main blocker.tcl {
    set options [rf::options $argv {settle 8e-9 stop 16e-9 frequency 2.45e9}]
    set settle    [dict get $options settle]
    set stop      [dict get $options stop]
    set frequency [dict get $options frequency]

    set table [rf::read_data [rf::run_file blocker.dat]]
    set times [rf::scale $table time]
    rf::check_span $times 0.0 $stop "blocker.dat time"
    if {$settle <= 0.0 || $settle >= $stop} {
        error "settle time $settle s lies outside the run (0 to $stop s)"
    }
    set first [window $times $settle]

    # Node waveforms after the settle time
    set nodes [dict create]
    foreach {name type drain gate source body} $::devices {
        foreach node [list $drain $gate $source $body] {
            if {$node ne "vss" && ![dict exists $nodes $node]} {
                dict set nodes $node [lrange [rf::column $table $node] $first end]
            }
        }
    }
    foreach {name p n} $::wells {
        foreach node [list $p $n] {
            if {$node ne "vss" && ![dict exists $nodes $node]} {
                dict set nodes $node [lrange [rf::column $table $node] $first end]
            }
        }
    }
    set count [expr {[llength $times] - $first}]
    dict set nodes vss [lrepeat $count 0.0]

    # Drive level against the deck's own
    set levels [rf::column $table pin]
    set level [lindex $levels 0]
    foreach value $levels {
        if {$value != $level} {
            error "the drive level column is not constant ($level and $value)"
        }
    }
    set vin [rf::dft $times [rf::column $table vin] $frequency $settle]
    set drive [rf::available_dbm [rf::cabs $vin] 100.0]
    if {abs($drive - $level) > $::drive_tolerance_db} {
        error [format "drive is %.3f dBm, expected %.1f +- %.1f dBm" $drive $level $::drive_tolerance_db]
    }

    # Every device's worst voltage and junction
    set margins {}
    set rows {}
    set index 0
    foreach {name type drain gate source body} $::devices {
        incr index
        set d [dict get $nodes $drain]
        set g [dict get $nodes $gate]
        set s [dict get $nodes $source]
        set b [dict get $nodes $body]
        set kind_list {1 2 3}
        set margin_list [list \
                [expr {$::rated_v - [peak_magnitude $g $s]}] \
                [expr {$::rated_v - [peak_magnitude $d $s]}] \
                [expr {$::rated_v - [peak_magnitude $g $d]}]]
        if {$type eq "nfet"} {
            set junctions [list [list $b $s] [list $b $d]]
        } elseif {$type eq "pfet"} {
            set junctions [list [list $s $b] [list $d $b]]
        } else {
            error "device $name has an unknown type \"$type\""
        }
        foreach pair $junctions {
            set margin [junction_margin {*}$pair]
            if {$margin ne ""} {
                lappend kind_list 4
                lappend margin_list $margin
            }
        }
        set pick [rf::worst_index min $margin_list]
        lappend margins [lindex $margin_list $pick]
        lappend rows [list $index $name [lindex $kind_list $pick] [lindex $margin_list $pick]]
    }
    foreach {name p n} $::wells {
        incr index
        set margin [junction_margin [dict get $nodes $p] [dict get $nodes $n]]
        if {$margin ne ""} {
            lappend margins $margin
            lappend rows [list $index $name 4 $margin]
        }
    }
    set worst [rf::worst_index min $margins]
    lassign [lindex $rows $worst] worst_index worst_name worst_kind worst_margin

    # Off switch nodes
    set off_nodes {}
    foreach bit {0 1} {
        set gate_level [rf::tail_mean [lrange $times $first end] [dict get $nodes code$bit] \
                [expr {[lindex $times end] - [lindex $times $first]}]]
        set supply [lindex [dict get $nodes vdd] end]
        if {$gate_level < 0.5 * $supply} {
            lappend off_nodes {*}[dict get $nodes x$bit] {*}[dict get $nodes y$bit]
        }
    }

    # Per-device table beside the run, least margin first
    set channel [open [rf::run_file blocker_margins.txt] w]
    foreach row [lsort -real -index 3 $rows] {
        lassign $row number name kind margin
        puts $channel [format "%3d  %-16s %-13s %8.4f" $number $name [dict get $::kinds $kind] $margin]
    }
    close $channel

    rf::figure drive_dbm $drive
    rf::figure margin_v $worst_margin
    rf::figure margin_device $worst_index
    rf::figure margin_kind $worst_kind
    if {[llength $off_nodes]} {
        rf::figure off_node_min_v [tcl::mathfunc::min {*}$off_nodes]
        rf::figure off_node_max_v [tcl::mathfunc::max {*}$off_nodes]
    }
}
