# Channel wiring shared by the input stage's and the detector's scripts: one metal-3 trunk a net
# in a channel on the left of the rows (ports first), metal-2 tracks from the rows to the trunks,
# and rows of kit fingers placed side by side in tap rings. The block script loads draw.tcl, sets
# nets and ports, sources this file, places its rows and calls trunks last.

foreach net $nets {
    set trunk($net) [expr {1.0 + 0.9 * [lsearch $nets $net]}]
    set landings($net) {}
}
set rowx [expr {$trunk([lindex $nets end]) + 4.0}]
set rowy 2.0

# track NET X Y: metal-2 track at Y from NET's trunk to X, landing on the trunk through a via2
proc track {net x y} {
    global trunk landings
    band metal2 [expr {$trunk($net) - 0.25}] $y $x $y 0.32
    via $trunk($net) $y 3 h 2
    lappend landings($net) $y
}

# place TYPE SEGMENTS TRACKS SUPPLY: a row of diffusions side by side on one centre line, each
# segment {w l strips gates dummies}; every live strip to its net's track at the height in TRACKS
# (net dy), the live gates to a track over the top pads (first gate net) or under the bottom pads
# (second), and a tap ring round the row tied to SUPPLY
proc place {type segments tracks supply} {
    global rowx rowy
    set pad [lindex [kit $type] 1]
    set wmax [tcl::mathfunc::max {*}[lmap s $segments {lindex $s 0}]]
    set y [expr {$rowy + 0.9 + $pad + $wmax / 2.0}]
    set x [expr {$rowx + 1.0}]
    set rows {}
    foreach s $segments {
        lassign $s w l strips gates dummies
        set r [row $type $w $l $x $y $strips $gates $dummies]
        lappend rows [list $r $dummies]
        set x [expr {[dict get $r x1] + 1.0}]
    }
    set ytop [expr {$y + $wmax / 2.0 + $pad}]
    set ybot [expr {$y - $wmax / 2.0 - $pad}]

    # live strips and fingers, and the gate nets in order of first use
    array set reach {top 0 bottom 0}
    set gatenets {}
    foreach item $rows {
        lassign $item r dummies
        set strips [dict get $r strips]
        set fingers [dict get $r fingers]
        if {$dummies} {
            set strips [lrange $strips 1 end-1]
            set fingers [lrange $fingers 1 end-1]
        }
        foreach s $strips {
            lassign $s xs net
            via $xs [expr {$y + [dict get $tracks $net]}] 2
            if {![info exists reach($net)]} { set reach($net) 0 }
            set reach($net) [expr {max($reach($net), $xs + 0.2)}]
        }
        foreach f $fingers {
            lassign $f xg net
            if {$net ni $gatenets} { lappend gatenets $net }
            set side [expr {$net eq [lindex $gatenets 0] ? "top" : "bottom"}]
            set yg [expr {$side eq "top" ? $ytop : $ybot}]
            if {[dict get $r $side] != $yg} { band metal1 $xg [dict get $r $side] $xg $yg 0.3 }
            via $xg $yg 2 h
            set reach($side) [expr {max($reach($side), $xg + 0.2)}]
        }
    }
    dict for {net dy} $tracks { track $net $reach($net) [expr {$y + $dy}] }
    track [lindex $gatenets 0] $reach(top) $ytop
    if {[llength $gatenets] > 1} { track [lindex $gatenets 1] $reach(bottom) $ybot }

    # ring, tied to its supply from the left end of its bottom side
    set x0 $rowx
    set x1 $x
    set y0 $rowy
    set y1 [expr {$ytop + 0.9}]
    ring $type $x0 $y0 $x1 $y1
    rect metal1 [expr {$x0 - 0.8}] [expr {$y0 - 0.115}] [expr {$x0 + 0.3}] [expr {$y0 + 0.115}]
    via [expr {$x0 - 0.6}] $y0 2 h
    track $supply [expr {$x0 - 0.45}] $y0
    set rowy [expr {$y1 + 2.0}]
    return [list $x0 $y0 $x1 $y1]
}

# trunks: each net's metal-3 trunk from its lowest landing to above its highest, the ports
# labelled at the top; landings of one net closer than two tracks are joined on metal 2
proc trunks {} {
    global nets trunk landings ports
    foreach net $nets {
        set x $trunk($net)
        set ys [lsort -real $landings($net)]
        foreach a [lrange $ys 0 end-1] b [lrange $ys 1 end] {
            if {$b - $a < 0.5} { rect metal2 [expr {$x - 0.185}] $a [expr {$x + 0.185}] $b }
        }
        set top [expr {[lindex $ys end] + 1.0}]
        band metal3 $x [expr {[lindex $ys 0] - 0.2}] $x $top 0.4
        if {$net in $ports} { pin $net metal3 $x [expr {$top - 0.25}] }
    }
}
