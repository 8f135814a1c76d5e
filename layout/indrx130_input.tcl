# indrx130_input layout: rows of kit-generated devices, each in its own guard ring, wired by
# metal-2 tracks over the rows and metal-3 trunks in a channel on the left

load indrx130_input
drc off
snap internal

# geometry helpers, in um on the 5 nm grid
proc g {v} { return [format %.3f [expr {round($v / 0.005) * 0.005}]] }
proc rect {layer x0 y0 x1 y1} {
    box [g $x0]um [g $y0]um [g $x1]um [g $y1]um
    paint $layer
}

# one metal-3 trunk a net in the channel; ports first
set nets {vss vdd3 inp inn s1p s1n icn icp vbn vbp dp1 dp2 md1 md2 mm1 mm2 vcas xs}
set ports {vss vdd3 inp inn s1p s1n icn icp vbn vbp}
set i 0
foreach net $nets {
    set colx($net) [expr {1.0 + 0.9 * $i}]
    set ylo($net) 1e9
    set yhi($net) -1e9
    incr i
}
set rowx [expr {1.0 + 0.9 * [llength $nets] + 3.0}]

# metal-2 from x0 to a net's trunk at height y0..y0+0.32, with via2 on the trunk
proc track {net x1 y0} {
    global colx ylo yhi vias
    set x $colx($net)
    rect m2 [expr {$x - 0.2}] $y0 $x1 [expr {$y0 + 0.32}]
    rect m2 [expr {$x - 0.25}] [expr {$y0 - 0.04}] [expr {$x + 0.25}] [expr {$y0 + 0.36}]
    rect via2 [expr {$x - 0.16}] $y0 [expr {$x + 0.16}] [expr {$y0 + 0.32}]
    lappend vias($net) $y0
    set ylo($net) [expr {min($ylo($net), $y0 - 0.04)}]
    set yhi($net) [expr {max($yhi($net), $y0 + 0.36)}]
}

# via1 centred at x on a 0.23 um metal-1 strip, the metal-2 track at y0..y0+0.32
proc stripvia {x y0} {
    rect m1 [expr {$x - 0.13}] $y0 [expr {$x + 0.13}] [expr {$y0 + 0.32}]
    rect via1 [expr {$x - 0.13}] [expr {$y0 + 0.03}] [expr {$x + 0.13}] [expr {$y0 + 0.29}]
}

# device offsets from the generator's bounding box: strip, gate, pads
proc offsets {type} {
    if {$type eq "nfet"} {
        return {sx 0.03 sy 0.44 gx 0.29 pb 0.05 pt 0.60 extra 0.29 h 0.88}
    }
    return {sx 0.21 sy 0.50 gx 0.47 pb 0.065 pt 0.705 extra 0.65 h 1.0}
}

set cellcount 0
proc place {type w l nf x y} {
    global cellcount
    box [g $x]um [g $y]um [g $x]um [g $y]um
    set p [sky130::sky130_fd_pr__${type}_g5v0d10v5_defaults]
    dict set p w $w
    dict set p l $l
    dict set p nf $nf
    dict set p guard 0
    magic::gencell sky130::sky130_fd_pr__${type}_g5v0d10v5 dev[incr cellcount] {*}$p
}

# fully tied dummy: both strips and the gate joined on metal 1, then to the ring at side
proc dummy {type w l x y side ringx} {
    array set o [offsets $type]
    place $type $w $l 1 $x $y
    set pitch [expr {$l + 0.29}]
    set s0 [expr {$x + $o(sx)}]
    set s1 [expr {$s0 + $pitch}]
    rect m1 $s0 [expr {$y + $o(sy) + $w - 0.2}] [expr {$s1 + 0.23}] [expr {$y + $o(pt) + $w + 0.23}]
    set ym [expr {$y + $o(sy) + $w / 2.0}]
    if {$side eq "left"} {
        rect m1 [expr {$ringx + 0.1}] [expr {$ym - 0.2}] [expr {$s0 + 0.23}] [expr {$ym + 0.2}]
    } else {
        rect m1 $s1 [expr {$ym - 0.2}] [expr {$ringx - 0.1}] [expr {$ym + 0.2}]
    }
}

# A row: segments side by side on one baseline, every strip and gate wired to a metal-2 track
# of its net. Each segment is {w l nf gates strips}: gates a net a finger, strips a net a
# strip. The first gate net of the row takes the top pads, the second the bottom pads.
# dummies 1 puts a tied dummy at each end of the row.
set rowy 2.0
proc row {type segments dummies supply} {
    global rowx rowy colx
    array set o [offsets $type]
    set w [lindex $segments 0 0]
    set l0 [lindex $segments 0 1]
    set gap 0.8
    set margin 1.2

    # nets of the row, in order of first use
    set stripnets {}
    set gatenets {}
    foreach seg $segments {
        foreach net [lindex $seg 4] { if {[lsearch $stripnets $net] < 0} { lappend stripnets $net } }
        foreach net [lindex $seg 3] { if {[lsearch $gatenets $net] < 0} { lappend gatenets $net } }
    }

    # device x positions
    set x [expr {$rowx + $margin}]
    set dummyw [expr {$l0 + 0.29 + $o(extra)}]
    set left $x
    if {$dummies} { set x [expr {$x + $dummyw + $gap}] }
    set xs {}
    foreach seg $segments {
        lassign $seg sw sl nf
        lappend xs $x
        set x [expr {$x + $nf * ($sl + 0.29) + $o(extra) + $gap}]
    }
    if {$dummies} { set x [expr {$x + $dummyw + $gap}] }
    set right [expr {$x - $gap}]
    set y $rowy
    set top [expr {$y + $w + $o(h)}]

    # guard ring centre line, margin outside the devices
    set ringx0 [expr {$left - $margin}]
    set ringx1 [expr {$right + $margin}]
    set ringy0 [expr {$y - $margin}]
    set ringy1 [expr {$top + $margin}]

    # track heights: strips over the diffusion, gates on the pad rows
    set k [llength $stripnets]
    set span [expr {$w - 0.38}]
    set pitch [expr {$k > 1 ? min(1.0, $span / ($k - 1)) : 0}]
    set i 0
    foreach net $stripnets {
        set ty($net) [expr {$y + $o(sy) + 0.03 + $i * $pitch}]
        set tx($net) 0
        incr i
    }
    set gtop [lindex $gatenets 0]
    set gbot [lindex $gatenets 1]
    set ytop [expr {$y + $o(pt) + $w}]
    set ybot [expr {$y + $o(pb) + 0.23 - 0.32}]

    # devices and their vias
    foreach seg $segments sx $xs {
        lassign $seg sw sl nf gates strips
        place $type $sw $sl $nf $sx $y
        set pitchx [expr {$sl + 0.29}]
        set s 0
        foreach net $strips {
            set cx [expr {$sx + $o(sx) + 0.115 + $s * $pitchx}]
            stripvia $cx $ty($net)
            set tx($net) [expr {max($tx($net), $cx + 0.2)}]
            incr s
        }
        set f 0
        foreach net $gates {
            set cx [expr {$sx + $o(gx) + $sl / 2.0 + $f * $pitchx}]
            if {$net eq $gtop} {
                rect m1 [expr {$cx - 0.13}] $ytop [expr {$cx + 0.13}] [expr {$ytop + 0.32}]
                rect via1 [expr {$cx - 0.13}] [expr {$ytop + 0.03}] [expr {$cx + 0.13}] [expr {$ytop + 0.29}]
                set gx(top) $cx
            } else {
                rect m1 [expr {$cx - 0.13}] $ybot [expr {$cx + 0.13}] [expr {$ybot + 0.32}]
                rect via1 [expr {$cx - 0.13}] [expr {$ybot + 0.03}] [expr {$cx + 0.13}] [expr {$ybot + 0.29}]
                set gx(bot) $cx
            }
            incr f
        }
    }

    # tracks to the channel
    foreach net $stripnets { track $net $tx($net) $ty($net) }
    track $gtop [expr {$gx(top) + 0.2}] $ytop
    if {$gbot ne ""} { track $gbot [expr {$gx(bot) + 0.2}] $ybot }

    # dummies at the ends, tied to the ring
    if {$dummies} {
        dummy $type $w $l0 $left $y left $ringx0
        dummy $type $w $l0 [expr {$right - $dummyw}] $y right $ringx1
    }

    # guard ring: substrate taps to vss around N rows, well taps to vdd3 around P rows
    box [g [expr {($ringx0 + $ringx1) / 2.0}]]um [g [expr {($ringy0 + $ringy1) / 2.0}]]um \
        [g [expr {($ringx0 + $ringx1) / 2.0}]]um [g [expr {($ringy0 + $ringy1) / 2.0}]]um
    if {$type eq "nfet"} {
        set d [dict create plus_diff_type mvpsd plus_contact_type mvpsc sub_type psub]
    } else {
        set d [dict create plus_diff_type mvnsd plus_contact_type mvnsc sub_type nwell \
            guard_sub_type nwell guard_sub_surround 0.33]
    }
    set d [dict merge $sky130::ruleset $d [dict create viagt 100 viagb 100 viagl 80 viagr 80 \
        diff_spacing 0.31 diff_tap_space 0.38 diff_gate_space 0.38]]
    sky130::guard_ring [expr {$ringx1 - $ringx0}] [expr {$ringy1 - $ringy0}] $d

    # ring to its supply trunk from the left end of its bottom side, clear of the ring's mcon
    rect m1 [expr {$ringx0 - 1.0}] [expr {$ringy0 - 0.115}] [expr {$ringx0 + 0.09}] [expr {$ringy0 + 0.115}]
    rect m1 [expr {$ringx0 - 1.0}] [expr {$ringy0 - 0.115}] [expr {$ringx0 - 0.5}] [expr {$ringy0 + 0.3}]
    rect via1 [expr {$ringx0 - 0.88}] [expr {$ringy0 - 0.05}] [expr {$ringx0 - 0.62}] [expr {$ringy0 + 0.21}]
    track $supply [expr {$ringx0 - 0.5}] [expr {$ringy0 - 0.08}]

    set rowy [expr {$ringy1 + 2.0}]
    return [list $ringx0 $ringy0 $ringx1 $ringy1]
}

# finger patterns: a single finger at each end, pairs sharing a drain strip between
proc fingers {first pairs last} {
    set out [list $first]
    foreach p $pairs { lappend out $p $p }
    lappend out $last
    return $out
}
proc strips {fingers drainmap source} {
    set out {}
    set n [llength $fingers]
    for {set s 0} {$s <= $n} {incr s} {
        if {$s % 2} {
            lappend out $source
        } else {
            set f [expr {$s == $n ? $n - 1 : $s}]
            lappend out [dict get $drainmap [lindex $fingers $f]]
        }
    }
    return $out
}
proc repeat {n net} { return [lrepeat $n $net] }
proc ones {fingers map} {
    set out {}
    foreach f $fingers { lappend out [dict get $map $f] }
    return $out
}

# N input pair, ABBA...: xn1 = A, xn2 = B
set pair40 [fingers A {B A B A B A B A B A B A B A B A B A B} A]
row nfet [list [list 2.4 0.6 40 [ones $pair40 {A inp B inn}] [strips $pair40 {A s1n B s1p} icn]]] 1 vss

# N tails
row nfet [list \
    [list 4 1 20 [repeat 20 vbn] [strips [repeat 20 T] {T icn} vss]] \
    [list 4 1 6 [repeat 6 vbn] [strips [repeat 6 T] {T xs} vss]]] 0 vss

# cross-coupled pair: xx1 = A (drain s1n, gate s1p), xx2 = B
set cross12 [fingers A {B A B A B} A]
row nfet [list [list 4 0.5 12 [ones $cross12 {A s1p B s1n}] [strips $cross12 {A s1n B s1p} xs]]] 1 vss

# cascode bias diode
row nfet [list [list 1 2 2 {vcas vcas} {vcas vss vcas}]] 0 vss

# NMOS mirrors, common centroid of four: xd1 = A, xm1 = B, xd2 = C, xm2 = D
set mirror40 [fingers A {A D C B D B C B A C D A B C D C D A B} A]
row nfet [list [list 10 0.5 40 [ones $mirror40 {A dp1 B dp1 C dp2 D dp2}] \
    [strips $mirror40 {A md1 B mm1 C md2 D mm2} vss]]] 1 vss

# mirror cascodes
row nfet [list \
    [list 10 0.5 10 [repeat 10 vcas] [strips [repeat 10 T] {T dp1} md1]] \
    [list 10 0.5 10 [repeat 10 vcas] [strips [repeat 10 T] {T s1p} mm1]] \
    [list 10 0.5 10 [repeat 10 vcas] [strips [repeat 10 T] {T s1n} mm2]] \
    [list 10 0.5 10 [repeat 10 vcas] [strips [repeat 10 T] {T dp2} md2]]] 0 vss

# P rows share one well on vdd3
set rowy [expr {$rowy + 2.0}]
set wellbottom [expr {$rowy - 2.0}]

# P input pair: xp1 = A, xp2 = B
set r [row pfet [list [list 10 0.8 40 [ones $pair40 {A inp B inn}] [strips $pair40 {A dp1 B dp2} icp]]] 1 vdd3]
set wellright [lindex $r 2]

# P tail, keepers and the cascode bias source
set r [row pfet [list \
    [list 8 1 20 [repeat 20 vbp] [strips [repeat 20 T] {T icp} vdd3]] \
    [list 8 1 4 [repeat 4 vbp] [strips [repeat 4 T] {T dp1} vdd3]] \
    [list 8 1 4 [repeat 4 vbp] [strips [repeat 4 T] {T dp2} vdd3]] \
    [list 8 1 2 [repeat 2 vbp] [strips [repeat 2 T] {T vcas} vdd3]]] 0 vdd3]
set wellright [expr {max($wellright, [lindex $r 2])}]

# PMOS diode loads: xl1 = A (s1n), xl2 = B (s1p)
set load16 [fingers A {B A B A B A B} A]
set r [row pfet [list [list 4 0.5 16 [ones $load16 {A s1n B s1p}] [strips $load16 {A s1n B s1p} vdd3]]] 1 vdd3]
set wellright [expr {max($wellright, [lindex $r 2])}]
rect nwell [expr {$rowx - 0.6}] $wellbottom [expr {$wellright + 0.6}] [expr {[lindex $r 3] + 0.6}]

# trunks and port labels; via2 landings of one net closer than a track pitch are merged
foreach net $nets {
    set x $colx($net)
    set ys [lsort -real $vias($net)]
    foreach a [lrange $ys 0 end-1] b [lrange $ys 1 end] {
        if {$b - $a < 1.0} { rect m2 [expr {$x - 0.25}] [expr {$a - 0.04}] [expr {$x + 0.25}] [expr {$b + 0.36}] }
    }
    rect m3 [expr {$x - 0.2}] $ylo($net) [expr {$x + 0.2}] [expr {max($yhi($net), $ylo($net) + 1.0)}]
    if {[lsearch $ports $net] >= 0} {
        box [g [expr {$x - 0.2}]]um [g [expr {$yhi($net) - 0.4}]]um [g [expr {$x + 0.2}]]um [g $yhi($net)]um
        paint m3
        label $net c metal3
        port make
    }
}

drc style drc(full)
drc on
select top cell
drc check
drc catchup
set errors [drc list count total]
puts "drc errors: $errors"
foreach {why boxes} [drc listall why] { puts "DRC [llength $boxes] $why [lrange [lindex $boxes 0] 0 3]" }
gds write indrx130_input
quit -noprompt
