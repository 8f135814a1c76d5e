# Drawing helpers shared by the layout scripts: rectangles on the grid, via stacks, rows of the
# kit's fingers with their dummies, tap rings, port labels. Lengths in um; no routing here.

# start CELL: open CELL as the top cell, DRC off until finish
proc start {cell} {
    drc off
    snap internal
    load $cell
}

# ongrid V: V in um snapped to the 5 nm grid
proc ongrid {v} { return [format %.3f [expr {round($v / 0.005) * 0.005}]] }

# rect LAYER X0 Y0 X1 Y1: LAYER painted over the box, corners in any order
proc rect {layer x0 y0 x1 y1} {
    box values [ongrid [expr {min($x0, $x1)}]]um [ongrid [expr {min($y0, $y1)}]]um \
        [ongrid [expr {max($x0, $x1)}]]um [ongrid [expr {max($y0, $y1)}]]um
    paint $layer
}

# band LAYER X0 Y0 X1 Y1 WIDTH: a straight wire of WIDTH centred on the line from X0 Y0 to X1 Y1
proc band {layer x0 y0 x1 y1 width} {
    set h [expr {$width / 2.0}]
    if {$y0 == $y1} { return [rect $layer $x0 [expr {$y0 - $h}] $x1 [expr {$y0 + $h}]] }
    rect $layer [expr {$x0 - $h}] $y0 [expr {$x0 + $h}] $y1
}

# via X Y TOP [AXIS] [BOTTOM]: via stack from metal BOTTOM (1 by default) up to metal TOP (up to
# 4) centred at X Y. Each cut is drawn at its least size and each metal at the kit's enclosure, the
# directional one along AXIS (v or h): along v, via1 sits on a vertical 0.23 um metal-1 strip
# (0.26 um via, both metals 0.03 past it). Inner metals are grown to their least area; the top
# metal is left to the wire that lands on it.
proc via {x y top {axis v} {bottom 1}} {
    # cut, size, enclosure of the metal below along AXIS and all round, the same for the one above
    set rules {1 {via1 0.26 0.03 0 0.03 0} 2 {via2 0.28 0.045 0 0 0.025} 3 {via3 0.32 0.03 0 0 0.005}}
    set least {2 0.26 3 0.49}
    set patch [dict create]
    for {set k $bottom} {$k < $top} {incr k} {
        lassign [dict get $rules $k] cut size below round upper upround
        set h [expr {$size / 2.0}]
        rect $cut [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
        foreach metal [list $k [expr {$k + 1}]] along [list $below $upper] all [list $round $upround] {
            set a [expr {$h + $all + $along}]
            set b [expr {$h + $all}]
            if {$axis eq "h"} { lassign [list $a $b] hx hy } else { lassign [list $b $a] hx hy }
            lassign [expr {[dict exists $patch $metal] ? [dict get $patch $metal] : {0 0}}] px py
            dict set patch $metal [list [expr {max($hx, $px)}] [expr {max($hy, $py)}]]
        }
    }
    dict for {metal half} $patch {
        lassign $half hx hy
        if {$metal > $bottom && $metal < $top} {
            set hx [expr {max($hx, [dict get $least $metal] / 2.0)}]
            set hy [expr {max($hy, [dict get $least $metal] / 2.0)}]
        }
        rect metal$metal [expr {$x - $hx}] [expr {$y - $hy}] [expr {$x + $hx}] [expr {$y + $hy}]
    }
}

# kit TYPE: generator of TYPE (nfet_g5v0d10v5, pfet_g5v0d10v5, nfet_01v8 or pfet_01v8), its pad
# offset from the diffusion, least effective length and length under which pads alternate
proc kit {type} {
    set core [string match *01v8 $type]
    return [list sky130::sky130_fd_pr__$type [expr {[string match pfet* $type] ? 0.32 : 0.275}] \
        [expr {$core ? 0.185 : 0.0}] [expr {$core ? 0.26 : 0.0}]]
}

# row TYPE W L X Y STRIPS GATES [DUMMIES]: one diffusion of fingers of the kit device TYPE, W and
# L per finger, its first strip's centre at X and its centre line at Y. STRIPS are the nets of the
# live strips from the left, GATES the net of each live finger (one fewer). With DUMMIES 1 a dummy
# finger is abutted at the finger pitch at each end, its gate and outer strip tied on metal 1 to
# the row's end strip, so the checker drops it. Returns a dict: pitch, strips {x net} and fingers
# {x net pads} (dummies included, pads top, bottom or both), top and bottom (pad centre y), y0 and
# y1 (diffusion edges), x0 and x1 (outer strip centres).
proc row {type w l x y strips gates {dummies 1}} {
    lassign [kit $type] generator pad effl alternate
    set x [ongrid $x]
    if {[llength $strips] != [llength $gates] + 1} { error "row: [llength $strips] strips for [llength $gates] fingers" }
    if {$dummies} {
        set strips [list [lindex $strips 0] {*}$strips [lindex $strips end]]
        set gates [list [lindex $strips 0] {*}$gates [lindex $strips end]]
    }
    set nf [llength $gates]
    set he [expr {$nf > 1 ? max($l, $effl) / 2.0 : $l / 2.0}]
    set pitch [expr {2 * [ongrid [expr {$he + 0.0024}]] + 0.29}]
    set xc [expr {$x + $nf * $pitch / 2.0}]

    # the generator's cell, placed by its centre (the device's centre in the cell)
    set p [dict merge [${generator}_defaults] [dict create w $w l $l nf $nf guard 0]]
    set cell [magic::gencell_makecell $generator {*}$p]
    box values 0 0 0 0
    getcell $cell child 0 0 parent [ongrid $xc]um [ongrid $y]um

    set y0 [expr {$y - $w / 2.0}]
    set y1 [expr {$y + $w / 2.0}]
    set result [dict create pitch $pitch top [expr {$y1 + $pad}] bottom [expr {$y0 - $pad}] \
        y0 $y0 y1 $y1 x0 $x x1 [expr {$x + $nf * $pitch}] strips {} fingers {}]
    foreach net $strips {
        dict lappend result strips [list [expr {$x + [llength [dict get $result strips]] * $pitch}] $net]
    }
    set i 0
    foreach net $gates {
        # short 1.8 V fingers get one pad each, bottom and top in turn
        set pads both
        if {$nf > 1 && $l < $alternate} { set pads [expr {$i % 2 ? "top" : "bottom"}] }
        dict lappend result fingers [list [expr {$x + ($i + 0.5) * $pitch}] $net $pads]
        incr i
    }

    # dummy ties: a bar over the dummy at the diffusion edge on its pad's side joins both strips,
    # and the outer strip runs on to the pad
    if {$dummies} {
        foreach f [list 0 [expr {$nf - 1}]] outer [list 0 $nf] inner [list 1 [expr {$nf - 1}]] {
            lassign [lindex [dict get $result fingers] $f] xg net pads
            set xo [lindex [dict get $result strips] $outer 0]
            set xi [lindex [dict get $result strips] $inner 0]
            if {$pads eq "bottom"} {
                set edge $y0
                set bar [expr {$y0 + 0.23}]
                set yp [dict get $result bottom]
            } else {
                set edge $y1
                set bar [expr {$y1 - 0.23}]
                set yp [dict get $result top]
            }
            set reach [expr {max($l, 0.33) / 2.0 - 0.02}]
            rect metal1 [expr {min($xo, $xi) - 0.115}] $bar [expr {max($xo, $xi) + 0.115}] $edge
            rect metal1 [expr {$xo - 0.115}] $bar [expr {$xo + 0.115}] [expr {$yp + ($yp > $y ? 0.115 : -0.115)}]
            rect metal1 $xo [expr {$yp - 0.115}] [expr {$xg + ($xg > $xo ? $reach : -$reach)}] [expr {$yp + 0.115}]
        }
    }
    return $result
}

# slots SOURCE PATTERN MAP: the strips and gates of a row that starts and ends on a SOURCE strip,
# with one drain strip shared by two fingers for each letter of PATTERN (spaces ignored); MAP
# gives each letter its {drain gate}
proc slots {source pattern map} {
    set strips [list $source]
    set gates {}
    foreach letter [split [string map {" " ""} $pattern] ""] {
        lassign [dict get $map $letter] drain gate
        lappend strips $drain $source
        lappend gates $gate $gate
    }
    return [list $strips $gates]
}

# ring TYPE X0 Y0 X1 Y1: tap ring for devices of TYPE (substrate taps round N devices, well taps in
# a well round P devices), its centre line on the box, contacts up to metal 1 on every side
proc ring {type x0 y0 x1 y1} {
    set hv [string match *g5v0d10v5 $type]
    if {[string match nfet* $type]} {
        set d [dict create plus_diff_type [expr {$hv ? "mvpsd" : "psd"}] \
            plus_contact_type [expr {$hv ? "mvpsc" : "psc"}] sub_type psub]
    } else {
        set d [dict create plus_diff_type [expr {$hv ? "mvnsd" : "nsd"}] \
            plus_contact_type [expr {$hv ? "mvnsc" : "nsc"}] sub_type nwell \
            guard_sub_type nwell guard_sub_surround [expr {$hv ? 0.33 : 0.18}]]
    }
    set d [dict merge $sky130::ruleset $d [dict create viagt 100 viagb 100 viagl 80 viagr 80]]
    set xc [ongrid [expr {($x0 + $x1) / 2.0}]]
    set yc [ongrid [expr {($y0 + $y1) / 2.0}]]
    box values ${xc}um ${yc}um ${xc}um ${yc}um
    sky130::guard_ring [expr {$x1 - $x0}] [expr {$y1 - $y0}] $d
    # the kit leaves the metal-1 corners open: one closed metal-1 ring
    foreach {a b c d} [list $x0 $y0 $x1 $y0 $x0 $y1 $x1 $y1 $x0 $y0 $x0 $y1 $x1 $y0 $x1 $y1] {
        rect metal1 [expr {$a - 0.115}] [expr {$b - 0.115}] [expr {$c + 0.115}] [expr {$d + 0.115}]
    }
}

# pin NAME LAYER X Y: a patch of LAYER in the top cell centred at X Y (0.3 um square on metal 1
# and 2, 0.5 um above), labelled NAME and made a port
proc pin {name layer x y} {
    set h [expr {[regexp {[12]$} $layer] ? 0.15 : 0.25}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    box values [ongrid $x]um [ongrid $y]um [ongrid $x]um [ongrid $y]um
    label $name c $layer
    port make
}

# finish CELL: check the whole cell in Magic's full rules, print every error, write CELL.gds
proc finish {cell} {
    drc style drc(full)
    drc on
    select top cell
    drc check
    drc catchup
    puts "drc errors: [drc list count total]"
    foreach {why boxes} [drc listall why] {
        puts "DRC [llength $boxes] $why"
        foreach b [lrange $boxes 0 9] { puts "    at [lmap v [lrange $b 0 3] {expr {$v * 0.005}}] um" }
    }
    gds write $cell
    quit -noprompt
}
