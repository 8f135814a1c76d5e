# indrx130_input layout: each matched group one diffusion of kit fingers ending in tied dummies,
# in its own tap ring; metal-2 tracks over the rows to metal-3 trunks in a channel on the left

source [file join [file dirname [info script]] draw.tcl]
start indrx130_input

# one metal-3 trunk a net in the channel; ports first
set nets {vss vdd3 inp inn s1p s1n icn icp vbn vbp dp1 dp2 md1 md2 mm1 mm2 vcas xs}
set ports {vss vdd3 inp inn s1p s1n icn icp vbn vbp}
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

# N input pair: xn1 = A (s1n, inp), xn2 = B (s1p, inn); each quad ABBA or BAAB is centred
lassign [slots icn "ABBA BAAB ABBA BAAB BAAB" {A {s1n inp} B {s1p inn}}] strips gates
place nfet_g5v0d10v5 [list [list 2.4 0.6 $strips $gates 1]] {s1n -0.8 icn 0 s1p 0.8} vss

# N tails: xtn = T (icn), xtx = X (xs), X centred
lassign [slots vss "TTXTTTXTTTXTT" {T {icn vbn} X {xs vbn}}] strips gates
place nfet_g5v0d10v5 [list [list 4 1 $strips $gates 1]] {icn -1.2 vss 0 xs 1.2} vss

# cross-coupled pair: xx1 = A (drain s1n, gate s1p), xx2 = B
lassign [slots xs "ABBA BAAB" {A {s1n s1p} B {s1p s1n}}] strips gates
place nfet_g5v0d10v5 [list [list 3 0.5 $strips $gates 1]] {s1n -1.0 xs 0 s1p 1.0} vss

# cascode bias diode
place nfet_g5v0d10v5 [list [list 1 2 {vss vcas vss} {vcas vcas} 1]] {vss -0.3 vcas 0.3} vss

# NMOS mirrors, common centroid of four: xd1 = A, xm1 = B, xd2 = C, xm2 = D
lassign [slots vss "ABCD DCBA BADC CDAB" {A {md1 dp1} B {mm1 dp1} C {md2 dp2} D {mm2 dp2}}] strips gates
place nfet_g5v0d10v5 [list [list 12.5 0.5 $strips $gates 1]] \
    {md1 -4.5 mm1 -1.5 vss 0 mm2 1.5 md2 4.5} vss

# mirror cascodes, each its own diffusion from its source
set segments {}
foreach {drain source} {dp1 md1 s1p mm1 s1n mm2 dp2 md2} {
    lassign [slots $source "CCCCC" [list C [list $drain vcas]]] strips gates
    lappend segments [list 10 0.5 $strips $gates 1]
}
place nfet_g5v0d10v5 $segments {md1 -4.2 dp1 -3.0 mm1 -1.8 s1p -0.6 mm2 0.6 s1n 1.8 md2 3.0 dp2 4.2} vss

# P rows share one well on vdd3
set wellbottom $rowy
set rowy [expr {$rowy + 2.0}]

# P input pair: xp1 = A (dp1, inp), xp2 = B (dp2, inn)
lassign [slots icp "ABBA BAAB ABBA BAAB BAAB" {A {dp1 inp} B {dp2 inn}}] strips gates
set r [place pfet_g5v0d10v5 [list [list 10 0.8 $strips $gates 1]] {dp1 -3.0 icp 0 dp2 3.0} vdd3]
set wellright [lindex $r 2]

# P tail xtp = T, keepers xk1 = K and xk2 = L, cascode bias source xbp = B, all centred
lassign [slots vdd3 "TTKTTLTBTLTTKTT" {T {icp vbp} K {dp1 vbp} L {dp2 vbp} B {vcas vbp}}] strips gates
set r [place pfet_g5v0d10v5 [list [list 8 1 $strips $gates 1]] {icp -3.0 dp1 -1.5 vdd3 0 dp2 1.5 vcas 3.0} vdd3]
set wellright [expr {max($wellright, [lindex $r 2])}]

# PMOS diode loads: xl1 = A (s1n), xl2 = B (s1p)
lassign [slots vdd3 "ABBA BAAB" {A {s1n s1n} B {s1p s1p}}] strips gates
set r [place pfet_g5v0d10v5 [list [list 4 0.5 $strips $gates 1]] {s1n -1.2 vdd3 0 s1p 1.2} vdd3]
set wellright [expr {max($wellright, [lindex $r 2])}]
rect nwell [expr {$rowx - 0.6}] $wellbottom [expr {$wellright + 0.6}] [expr {[lindex $r 3] + 0.6}]

# trunks and port labels; landings of one net closer than two tracks are joined on metal 2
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

finish indrx130_input
