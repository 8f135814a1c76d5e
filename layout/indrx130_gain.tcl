# indrx130_gain layout: each group one diffusion of kit fingers, the matched ones ending in tied
# dummies, in its own tap ring; metal-2 tracks over the rows to metal-3 trunks on the left

source [file join [file dirname [info script]] draw.tcl]
start indrx130_gain

# one metal-3 trunk a net in the channel: the fastest nodes nearest the rows, and beside each
# fast trunk a static one or one that moves the same way
set nets {vbn vcn vcp s1n s1p tail vdd3 mb ob dp pm mr vss s2 pu dn}
set ports {vss vdd3 s1p s1n s2 vbn}
foreach net $nets {
    set trunk($net) [expr {1.0 + 0.8 * [lsearch $nets $net]}]
    set landings($net) {}
}
set rowx [expr {$trunk([lindex $nets end]) + 1.5}]
set rowy 2.0

# track NET X Y: metal-2 track at Y from NET's trunk to X, landing on the trunk through a via2
proc track {net x y} {
    global trunk landings
    band metal2 [expr {$trunk($net) - 0.25}] $y $x $y 0.2
    via $trunk($net) $y 3 h 2
    lappend landings($net) $y
}

# place TYPE SEGMENTS TRACKS SUPPLY: diffusions side by side on one centre line, each segment
# {w l strips gates dummies}; every live strip to its net's track at the height in TRACKS (net dy,
# or - for a strip reached through its gates), the live gates to a track above the top pads (first
# gate net) or below the bottom pads (second), clear of the other net's pads, and a tap ring round
# the row tied to SUPPLY. A
# finger whose gate is on its unit's drain strip (a diode, or a shorted unit on the supply) has its
# pad tied to that strip on metal 1. A first live gate on the net that the left dummy is tied to
# is joined to that dummy's pad.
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
        lappend rows [list $r $dummies $l]
        set x [expr {[dict get $r x1] + 1.0}]
    }
    set ytop [expr {$y + $wmax / 2.0 + $pad}]
    set ybot [expr {$y - $wmax / 2.0 - $pad}]
    set gap 0.5

    array set reach {top 0 bottom 0}
    set gatenets {}
    foreach item $rows {
        lassign $item r dummies l
        set strips [dict get $r strips]
        set fingers [dict get $r fingers]
        set pitch [dict get $r pitch]
        if {$dummies} {
            set strips [lrange $strips 1 end-1]
            set fingers [lrange $fingers 1 end-1]
        }
        foreach s $strips {
            lassign $s xs net
            if {[dict get $tracks $net] eq "-"} { continue }
            via $xs [expr {$y + [dict get $tracks $net]}] 2
            if {![info exists reach($net)]} { set reach($net) 0 }
            set reach($net) [expr {max($reach($net), $xs + 0.2)}]
        }
        set i 0
        foreach f $fingers {
            lassign $f xg net
            set left [lindex $strips $i 1]
            set right [lindex $strips [expr {$i + 1}] 1]
            incr i
            # a unit's first finger has its drain strip on the right, the second on the left
            set toward [expr {$i % 2 ? 1 : -1}]
            set shorted [expr {$net eq $left && $net eq $right}]
            if {$net eq [expr {$toward > 0 ? $right : $left}]} {
                if {$shorted || $net eq [lindex $gatenets 0] || [llength $gatenets] == 0} {
                    lassign [list top y1] side edge
                } else {
                    lassign [list bottom y0] side edge
                }
                set yp [dict get $r $side]
                set xs [expr {$xg + $toward * $pitch / 2.0}]
                if {$toward > 0} { band metal1 $xs [dict get $r $edge] $xs $yp 0.23 }
                # as tall as a via's metal-1 patch on the pad, so that no notch is left by the strip
                rect metal1 [expr {$xg - $l / 2.0 + 0.02}] [expr {$yp - 0.13}] [expr {$xg + $l / 2.0 - 0.02}] [expr {$yp + 0.13}]
                rect metal1 $xg [expr {$yp - 0.13}] $xs [expr {$yp + 0.13}]
                if {$shorted} { continue }
            }
            if {$net ni $gatenets} { lappend gatenets $net }
            set side [expr {$net eq [lindex $gatenets 0] ? "top" : "bottom"}]
            set yg [expr {$side eq "top" ? $ytop + $gap : $ybot - $gap}]
            band metal1 $xg [dict get $r $side] $xg $yg 0.23
            via $xg $yg 2 h
            set reach($side) [expr {max($reach($side), $xg + 0.2)}]
            if {$dummies && $i == 1 && $net eq $left && $side eq "top"} {
                set yp [dict get $r top]
                rect metal1 [expr {$xg - $pitch}] [expr {$yp - 0.115}] $xg [expr {$yp + 0.115}]
            }
        }
    }
    dict for {net dy} $tracks { if {$dy ne "-"} { track $net $reach($net) [expr {$y + $dy}] } }
    track [lindex $gatenets 0] $reach(top) [expr {$ytop + $gap}]
    if {[llength $gatenets] > 1} { track [lindex $gatenets 1] $reach(bottom) [expr {$ybot - $gap}] }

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

# Rows in signal order, so that each fast node's trunk runs only between neighbouring rows: the
# P cascode gate line in its own well at the bottom, mirror and cascodes below the main well, P
# cascodes and mirrors in it, the pair and its tail above it.

# cascode gate lines, P side: XCPD (vcp) and XCPM (vcn) about their common source
set wellbottom 0.0
set r [place pfet_g5v0d10v5 [list [list 1 3 {vcp vdd3 vcn} {vcp vcp} 1]] {vcp - vdd3 -0.3 vcn 0.3} vdd3]
rect nwell [expr {$rowx - 0.6}] $wellbottom [expr {[lindex $r 2] + 0.6}] [expr {[lindex $r 3] + 0.6}]
set rowy [expr {[lindex $r 3] + 2.6}]

# cascode gate lines, N side: XCND (long diode, no dummies) and XCB
place nfet_g5v0d10v5 [list [list 1 8 {vcn vss} {vcn} 0] [list 4 1 {vss vcp} {vbn} 1]] \
    {vcn -0.3 vss 0.3 vcp 1.2} vss

# NMOS mirror: XNMD = A (mb), XNPD = B (ob)
lassign [slots vss "ABBA" {A {mb mr} B {ob mr}}] strips gates
place nfet_g5v0d10v5 [list [list 1.5 0.5 $strips $gates 1]] {mb -0.55 vss 0 ob 0.55} vss

# NMOS cascodes, each in its own row with no dummies, which would hang on the fast source nodes:
# XNCD (mr, from mb), then XNCO (s2, from ob) next to the well
foreach {drain source} {mr mb s2 ob} {
    lassign [slots $source "C" [list C [list $drain vcn]]] strips gates
    place nfet_g5v0d10v5 [list [list 3 0.5 $strips $gates 0]] [list $source -0.6 $drain 0.6] vss
}

# P rows share one well on vdd3
set wellbottom $rowy
set rowy [expr {$rowy + 2.0}]

# PMOS cascodes, each in its own row: XPUC (s2, from pu) next to XNCO, so that s2 is shortest,
# then XPMC (mr, from pm)
foreach {drain source} {s2 pu mr pm} {
    lassign [slots $source "CC" [list C [list $drain vcp]]] strips gates
    set r [place pfet_g5v0d10v5 [list [list 3 0.5 $strips $gates 0]] [list $source -0.6 $drain 0.6] vdd3]
}
set wellright [lindex $r 2]

# PMOS mirrors in one row: diode loads XLDP = A (dp) and XLDN = B (dn), outputs XPUP = C (pu,
# gate dp) and XPMR = D (pm, gate dn), a shorted unit X in the middle; every device is centred.
# The diodes' pads tie to their drain strips, so dp and dn reach their strips through the gate
# tracks.
lassign [slots vdd3 "CADDBXBCCAD" {A {dp dp} B {dn dn} C {pu dp} D {pm dn} X {vdd3 vdd3}}] strips gates
set r [place pfet_g5v0d10v5 [list [list 2 0.5 $strips $gates 1]] {dp - dn - pu -0.6 vdd3 0 pm 0.6} vdd3]
set wellright [expr {max($wellright, [lindex $r 2])}]
rect nwell [expr {$rowx - 0.6}] $wellbottom [expr {$wellright + 0.6}] [expr {[lindex $r 3] + 0.6}]
set rowy [expr {[lindex $r 3] + 2.6}]

# gain pair: XINP = A (dp, s1p), XINN = B (dn, s1n)
lassign [slots tail "ABBA BAAB" {A {dp s1p} B {dn s1n}}] strips gates
place nfet_g5v0d10v5 [list [list 3.75 0.5 $strips $gates 1]] {dp -1.2 tail 0 dn 1.2} vss

# tail: 12 units of XTAIL
lassign [slots vss "TTTTTTTTTTTT" {T {tail vbn}}] strips gates
place nfet_g5v0d10v5 [list [list 4 1 $strips $gates 1]] {tail -0.6 vss 0.6} vss

# trunks and port labels; landings of one net closer than two tracks are joined on metal 2
foreach net $nets {
    set x $trunk($net)
    set ys [lsort -real $landings($net)]
    foreach a [lrange $ys 0 end-1] b [lrange $ys 1 end] {
        if {$b - $a < 0.5} { rect metal2 [expr {$x - 0.185}] $a [expr {$x + 0.185}] $b }
    }
    set top [expr {[lindex $ys end] + 1.0}]
    band metal3 $x [expr {[lindex $ys 0] - 0.2}] $x $top 0.34
    if {$net in $ports} { pin $net metal3 $x [expr {$top - 0.25}] }
}

finish indrx130_gain
