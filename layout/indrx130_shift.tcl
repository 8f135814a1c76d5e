# indrx130_shift layout: single kit fingers in lines, each line in its own tap ring, the N lines
# under a channel and the P lines over it, each P finger over its N partner of the same gate.
# Every contact is a short metal-2 stub to a metal-3 track of its net, and no track or stub runs
# long beside one of a net that its stage drives or is driven by

source [file join [file dirname [info script]] draw.tcl]
start indrx130_shift

# a drain's bar runs this far out from its strip, so that its stub is 1.3 um from its own gate's
set bar 0.9

# contact NET X Y [AXIS]: a via1 on metal 1 at X Y, whose stub runs to a track of NET
proc contact {net x y {axis v}} {
    global contacts
    via $x $y 2 $axis
    lappend contacts($net) [list $x $y]
}

# line TYPE EDGE SIDE X SEGMENTS: single kit fingers whose diffusions end at EDGE on the side of
# the channel (above for SIDE 1, below for -1), the first strip at X. Each segment {gap w strips
# gate ways} starts GAP after the last strip of the one before; a strip's way is s (a metal-1 leg
# to the ring's side away from the channel), b (a bar out from the end strip to a contact), j (a
# bar to the next segment's first strip, a contact halfway), k (the same bar, no contact) or -.
# The gate has a contact on its pad toward the channel. Returns the box, clear of the ring, that
# the line fills.
proc line {type edge side x segments} {
    global legs feet bar
    set l [expr {[string match *01v8 $type] ? 0.15 : 0.5}]
    set yb [expr {$edge - $side * 0.16}]
    set bx0 [expr {$x - 0.3 - ([lindex $segments 0 4 0] eq "b" ? $bar + 0.05 : 0)}]
    lassign {1e9 -1e9 -1e9} by0 by1 bx1
    set joint {}
    foreach s $segments {
        lassign $s gap w strips gate ways
        set x [expr {$x + $gap}]
        set y [expr {$edge - $side * $w / 2.0}]
        set r [row $type $w $l $x $y $strips $gate 0]
        set clear [expr {[dict get $r pitch] / 2.0 - max($l, 0.33) / 2.0 + 0.02 - 0.14}]
        foreach st [dict get $r strips] way $ways i {-1 1} {
            lassign $st xs net
            if {$i < 0 && $joint ne {}} {
                lassign $joint xj jnet jway
                band metal1 $xj $yb $xs $yb 0.23
                if {$jway eq "j"} { contact $jnet [expr {($xj + $xs) / 2.0}] $yb }
                set joint {}
            }
            switch $way {
                s { lappend legs [list [expr {$xs + $i * (0.13 - $clear)}] $y [expr {-$side}]] }
                b {
                    set xc [expr {$xs + $i * $bar}]
                    band metal1 $xs $yb $xc $yb 0.23
                    contact $net $xc $yb
                    lappend feet [list $net $xc [expr {$y - $side * ($w / 2.0 - 0.16)}] $xs]
                    set bx1 [expr {max($bx1, $xc + 0.3)}]
                }
                j - k { set joint [list $xs $net $way] }
            }
        }
        set xg [lindex [dict get $r fingers] 0 0]
        contact $gate $xg [dict get $r [expr {$side > 0 ? "top" : "bottom"}]] h
        # a core finger's other pad, alone, is under the least metal-1 area
        if {$l < 0.26} {
            set yo [dict get $r [expr {$side > 0 ? "bottom" : "top"}]]
            rect metal1 [expr {$xg - 0.145}] $yo [expr {$xg + 0.145}] [expr {$yo - $side * 0.175}]
        }
        set x [lindex [dict get $r strips] end 0]
        set bx1 [expr {max($bx1, $x + 0.3)}]
        set by0 [expr {min($by0, [dict get $r bottom] - 0.15)}]
        set by1 [expr {max($by1, [dict get $r top] + 0.15)}]
    }
    return [list $bx0 $by0 $bx1 $by1]
}

# enclose TYPE BOX: a tap ring 0.4 um round BOX with the legs drawn to it (to its left side for a
# leg of direction l), a P ring in its own well; returns the ring's centre-line box
proc enclose {type box} {
    global legs
    lassign [lmap v $box d {-0.4 -0.4 0.4 0.4} {expr {$v + $d}}] x0 y0 x1 y1
    ring $type $x0 $y0 $x1 $y1
    foreach leg $legs {
        lassign $leg xl yl dir
        if {$dir eq "l"} { band metal1 $x0 $yl $xl $yl 0.23 } else { band metal1 $xl $yl $xl [expr {$dir > 0 ? $y1 : $y0}] 0.26 }
    }
    set legs {}
    if {[string match pfet* $type]} { rect nwell [expr {$x0 - 0.6}] [expr {$y0 - 0.6}] [expr {$x1 + 0.6}] [expr {$y1 + 0.6}] }
    return [list $x0 $y0 $x1 $y1]
}

# route NET Y [SPANS]: NET's contacts in SPANS (boxes {x0 x1 [y0 y1]}) each on a metal-2 stub to
# Y, joined along Y by a metal-3 track; NET's label (a port's pin) halfway along its longest stub
proc route {net y {spans {{-1e9 1e9}}}} {
    global contacts
    set xs {}
    set long {-1 0 0}
    foreach c $contacts($net) {
        lassign $c x yc
        set in 0
        foreach s $spans {
            lassign [concat $s -1e9 1e9] x0 x1 y0 y1
            set in [expr {$in || ($x0 <= $x && $x <= $x1 && $y0 <= $yc && $yc <= $y1)}]
        }
        if {!$in} { continue }
        band metal2 $x $yc $x $y 0.32
        if {$x ni $xs} { lappend xs $x }
        if {abs($y - $yc) > [lindex $long 0]} { set long [list [expr {abs($y - $yc)}] $x [expr {($y + $yc) / 2.0}]] }
    }
    if {[llength $xs] > 1} {
        foreach x $xs { via $x $y 3 v 2 }
        band metal3 [expr {[tcl::mathfunc::min {*}$xs] - 0.17}] $y [expr {[tcl::mathfunc::max {*}$xs] + 0.17}] $y 0.34
    }
    lassign $long - x yl
    if {$net in {s2 hold pd3 out}} {
        pin $net metal2 $x $yl
    } elseif {$net ne "vdd18"} {
        box values [ongrid $x]um [ongrid $yl]um [ongrid $x]um [ongrid $yl]um
        label $net c metal2
    }
}

set legs {}
set yn 0.0

# vdd3 N: Xhold, Xrestoren, Xinphasen, the NAND stacks (Xupn1 over Xupn2, Xdownn1 over Xdownn2)
set n3 [enclose nfet_g5v0d10v5 [line nfet_g5v0d10v5 $yn 1 1.0 {
    {0 0.42 {vss s2} {pd3} {s b}}
    {1.4 1.5 {vss restored} {s2} {s b}}
    {2.2 1.5 {vss inphase} {restored} {s b}}
    {3.3 2 {up upmid} {restored} {b k}}
    {1.6 2 {upmid vss} {down} {- s}}
    {1.45 2 {down downmid} {inphase} {b k}}
    {1.2 2 {downmid vss} {up} {- s}}}]]

# vdd3 P, its ring 1.2 um over the N ring's (the kit asks 0.76 um from diffusion in a thick well
# to P taps): Xrestorep, Xinphasep, Xupp1, Xupp2, Xdownp1, Xdownp2
set yp [expr {[lindex $n3 3] + 1.2 + 0.4 + 0.15 + 0.32}]
set p3 [enclose pfet_g5v0d10v5 [line pfet_g5v0d10v5 $yp -1 3.19 {
    {0 3 {vdd3 restored} {s2} {s b}}
    {2.2 3 {vdd3 inphase} {restored} {s b}}
    {3.3 3 {up vdd3} {restored} {b s}}
    {1.6 1 {up vdd3} {down} {b s}}
    {1.45 4 {down vdd3} {inphase} {b s}}
    {1.2 1 {vdd3 down} {up} {s b}}}]]

# Xdownp2's drain, at the end of the P line, meets down's N drain in the gap after the rings
set xd [lindex [lsort -real -index 0 $contacts(down)] end 0]
set xr [expr {max([lindex $n3 2], [lindex $p3 2])}]
lappend contacts(down) [list [expr {$xr + 0.3}] [expr {$yp + 0.16}]]

# vdd18 N, thick: the pull-down Xshiftn on down joined to the follower Xfollow on up, Xshiftoff
set n18 [enclose nfet_g5v0d10v5 [line nfet_g5v0d10v5 $yn 1 [expr {$xr + 1.3}] {
    {0 3 {vss shifted} {down} {s j}}
    {1.2 3 {shifted vdd18} {up} {- b}}
    {1.5 1 {vss shifted} {hold} {s b}}}]]

# vdd18 core: Xnandtie, the NAND (Xnandnd joined to Xnandnr), the output and run inverters; the
# ring 0.7 um from the thick N ring, so that its tap is 0.195 um clear of that ring's thick-oxide
# mark (0.18 um asked, diff/tap.23)
set x [expr {[lindex $n18 2] + 1.4 + $bar + 0.05}]
set nc [enclose nfet_01v8 [line nfet_01v8 $yn 1 $x {
    {0 0.42 {nandmid vss} {hold} {b s}}
    {0.6 1 {vss nandmid} {shifted} {s j}}
    {1.8 1 {nandmid buffered} {run} {- b}}
    {1.5 0.8 {vss out} {buffered} {s b}}
    {1.5 2 {vss run} {hold} {s b}}}]]
set pc [enclose pfet_01v8 [line pfet_01v8 $yp -1 [expr {$x + 0.44 + 0.6}] {
    {0 2 {vdd18 buffered} {shifted} {s j}}
    {1.8 4 {buffered vdd18} {run} {- s}}
    {1.5 1.5 {vdd18 out} {buffered} {s b}}
    {1.5 4 {vdd18 run} {hold} {s b}}}]]

# bleeds: the two long NMOS gated by vdd18, in their own ring under the vdd3 N ring and out to
# its left; each drain at the right end of its row under its net's N drain, reached on metal 2
# from a second bar at that strip's far end; the row that ends furthest left on top, 1.6 um
# apart (their thick-oxide marks 0.7 um apart)
set y [set top [expr {[lindex $n3 1] - 0.6 - 0.55 - 0.485}]]
foreach b [lsort -real -index 1 [lmap net {up down} {lsearch -inline -index 0 $feet $net}]] {
    lassign $b net xb yf xs
    row nfet_g5v0d10v5 0.42 20 [expr {$xb - 20.29}] $y [list vss $net] {vdd18} 0
    band metal1 $xs $yf $xb $yf 0.23
    band metal2 $xb $y $xb $yf 0.32
    foreach yv [list $yf $y] { via $xb $yv 2 }
    lappend legs [list [expr {$xb - 20.29}] $y l]
    lappend ends $xb
    set y [expr {$y - 1.6}]
}
# the gates' pads joined on metal 1, to vdd18 under the ring
lassign [list [expr {[lindex $ends 0] - 2.0}] [expr {$y + 1.6 - 0.485}]] xv yl
band metal1 $xv $yl $xv [expr {$top + 0.485}] 0.23
contact vdd18 $xv $yl h
set bl [enclose nfet_g5v0d10v5 [list [expr {[lindex $ends 0] - 20.59}] [expr {$yl - 0.15}] [expr {[lindex $ends end] + 0.3}] [expr {$top + 0.635}]]]

# supplies: the vdd18 ring on its left side and the bleeds' gates to the follower's drain; every
# N ring joined to the next on metal 1; the supply pins on the rings
set over [expr {$yp + 1.05}]
contact vdd18 [lindex $pc 0] [expr {$over + 0.65}]
foreach {a b} [list $n3 $n18 $n18 $nc] {
    set y [expr {max([lindex $a 1], [lindex $b 1]) + 0.3}]
    rect metal1 [lindex $a 2] [expr {$y - 0.115}] [lindex $b 0] [expr {$y + 0.115}]
}
rect metal1 [expr {[lindex $n3 0] + 0.2}] [lindex $bl 3] [expr {[lindex $n3 0] + 0.5}] [lindex $n3 1]
pin vss metal1 [expr {[lindex $n3 0] + 0.35}] [expr {[lindex $bl 3] + 0.3}]
pin vdd3 metal1 [lindex $p3 0] [lindex $p3 3]
pin vdd18 metal1 [lindex $pc 2] [lindex $pc 3]

# tracks: on the N drains' bars, in the channel, on the P drains' bars and over the P line; the
# nets of one stage at heights apart, and up and down furthest apart
lassign [list [expr {$yn - 0.16}] [expr {$yp + 0.16}]] nbar pbar
foreach {net y} [list pd3 0.73 s2 1.38 restored $nbar inphase $pbar up [expr {$over + 0.65}] \
    nandmid $nbar shifted 0.73 buffered $pbar run 1.38 hold $over out 1.38] { route $net $y }
# down on the N drains' bars, Xdownp2's drain on the P drains' bars to the gap after the rings
route down $nbar [list [list -1e9 [expr {$xd - 0.1}]] [list $xr 1e9]]
route down $pbar [list [list [expr {$xd - 0.1}] [expr {$xr + 1}]]]
route vdd18 [expr {$over + 0.65}] [list [list -1e9 1e9 [expr {$nbar - 0.1}] 1e9]]
route vdd18 [expr {[lindex $bl 1] - 0.8}] {{-1e9 1e9 -1e9 0}}

finish indrx130_shift
