# indrx130_detect: common-mode detector, drawn from the kit's device generators
# Every finger is its own nf=1 device, so a row can take any common-centroid order. Sources and
# drains are tied by metal2 tracks along each row, gates by metal1 straps over the poly pads,
# and rows are joined by metal3 trunks on the right, where the ports are labelled.

drc off
snap internal
load indrx130_detect
drc style drc(full)

# geometry helpers, in um
proc grid {value} { return [expr {round($value * 200.0) / 200.0}] }

proc rect {layer x1 y1 x2 y2} {
    box values [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    paint $layer
}

proc label_at {name layer x y} {
    rect $layer [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    box values [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    label $name c $layer
    port make
}

# via1 on a metal1 strip 0.23 wide: a 0.26 via, both metals 0.03 past it along the strip
proc via1 {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
}

# the same with both metals 0.03 past it across, for a strap
proc via1h {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect via2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

proc hwire {layer x1 x2 y {width 0.3}} {
    rect $layer [expr {min($x1, $x2)}] [expr {$y - $width / 2}] [expr {max($x1, $x2)}] [expr {$y + $width / 2}]
}

proc vwire {layer x y1 y2 {width 0.3}} {
    rect $layer [expr {$x - $width / 2}] [expr {min($y1, $y2)}] [expr {$x + $width / 2}] [expr {max($y1, $y2)}]
}

# one finger, centred at (xc, yc); the generator draws the drain on the left
proc finger {name kind w l xc yc} {
    set w [expr {double($w)}]
    set l [expr {double($l)}]
    set p [sky130::sky130_fd_pr__${kind}_g5v0d10v5_defaults]
    dict set p w $w
    dict set p l $l
    dict set p nf 1
    dict set p guard 0
    set hx [expr {$l / 2 + 0.29 + ($kind eq "pfet" ? 0.18 : 0)}]
    set hy [expr {$w / 2 + ($kind eq "pfet" ? 0.5 : 0.44)}]
    box values [grid [expr {$xc - $hx}]]um [grid [expr {$yc - $hy}]]um [grid [expr {$xc - $hx}]]um [grid [expr {$yc - $hy}]]um
    magic::gencell sky130::sky130_fd_pr__${kind}_g5v0d10v5 $name {*}$p
}

# poly pad centre above the diffusion edge, per kind
proc pad_offset {kind} { return [expr {$kind eq "pfet" ? 0.32 : 0.275}] }

# exports: each net's rightmost point per row, joined to its trunk later
set exports [dict create]
proc export {net x y} {
    global exports
    dict lappend exports $net [list $x $y]
}

# A row of fingers. fingers: {name drain source gate} with gate a net, or "dummy" for a device
# tied off to the rail. tracks: {net y-offset ...}. strap: "pads" joins the gates at their top
# pads, "raised" above them through stubs; a pair row gives each gate net its own strap, one
# above and one below.
proc row {kind w l yc x0 pitch fingers tracks rail strap {extra {}}} {
    set w [expr {double($w)}]
    set l [expr {double($l)}]
    set off [pad_offset $kind]
    set strip [expr {$l / 2 + 0.145}]
    set xs {}
    set i 0
    foreach f $fingers {
        lassign $f name drain source gate
        set xc [expr {$x0 + $i * $pitch}]
        lappend xs $xc
        finger $name $kind $w $l $xc $yc
        if {$gate eq "dummy"} {
            set drain $rail
            set source $rail
            # drain, source and gate on one net at the bottom pad
            rect metal1 [expr {$xc - $strip - 0.115}] [expr {$yc - $w / 2 - $off - 0.115}] \
                [expr {$xc + $strip + 0.115}] [expr {$yc - $w / 2 + 0.3}]
        }
        via1 [expr {$xc - $strip}] [expr {$yc + [dict get $tracks $drain]}]
        via1 [expr {$xc + $strip}] [expr {$yc + [dict get $tracks $source]}]
        incr i
    }
    set xend [expr {[lindex $xs end] + $pitch}]
    set xfirst [expr {[lindex $xs 0] - $pitch / 2}]

    # extra finger of another size past the row's end, on the row's tracks
    if {$extra ne ""} {
        lassign $extra name ew el drain source gate
        set ew [expr {double($ew)}]
        set el [expr {double($el)}]
        set xc [expr {$xend + 0.5}]
        finger $name $kind $ew $el $xc $yc
        set es [expr {$el / 2 + 0.145}]
        via1 [expr {$xc - $es}] [expr {$yc + [dict get $tracks $drain]}]
        via1 [expr {$xc + $es}] [expr {$yc + [dict get $tracks $source]}]
        set ytop [expr {$yc + $w / 2 + $off + 0.7}]
        vwire metal1 $xc [expr {$yc + $ew / 2 + $off}] $ytop 0.3
        set xend [expr {$xc + $pitch}]
    }

    # tracks: the rail runs out to the left to meet the guard ring
    dict for {net dy} $tracks {
        set y [expr {$yc + $dy}]
        if {$net eq $rail} {
            hwire metal2 [expr {$::ring_x - 0.2}] $xend $y
            via1 $::ring_x $y
        } else {
            hwire metal2 $xfirst $xend $y
            export $net $xend $y
        }
    }

    # gate straps
    set live {}
    foreach f $fingers xc $xs {
        if {[lindex $f 3] ne "dummy"} { lappend live [list $xc [lindex $f 3]] }
    }
    set nets [lsort -unique [lmap f $live {lindex $f 1}]]
    set ypad [expr {$yc + $w / 2 + $off}]
    set ylow [expr {$yc - $w / 2 - $off}]
    set hl [expr {$l / 2 - 0.02}]
    if {[llength $nets] == 1 && $strap eq "pads"} {
        set xa [expr {[lindex $live 0 0] - $hl}]
        set xv [expr {[lindex $live end 0] + $pitch / 2}]
        rect metal1 $xa [expr {$ypad - 0.115}] $xv [expr {$ypad + 0.115}]
        via1h $xv $ypad
        hwire metal2 $xv $xend $ypad
        export [lindex $nets 0] $xend $ypad
    } elseif {[llength $nets] == 1} {
        set ys [expr {$ypad + 0.7}]
        foreach f $live { vwire metal1 [lindex $f 0] $ypad $ys 0.3 }
        hwire metal1 [expr {[lindex $live 0 0] - 0.15}] $xend $ys
        via1 $xend $ys
        hwire metal2 $xend [expr {$xend + 0.5}] $ys
        export [lindex $nets 0] [expr {$xend + 0.5}] $ys
    } else {
        lassign $nets upper lower
        set yu [expr {$ypad + 0.7}]
        set yl [expr {$ylow - 0.7}]
        foreach f $live {
            lassign $f xc net
            if {$net eq $upper} { vwire metal1 $xc $ypad $yu 0.3 } else { vwire metal1 $xc $ylow $yl 0.3 }
        }
        foreach ys [list $yu $yl] net [list $upper $lower] {
            set xa [lindex [lsearch -inline -index 1 $live $net] 0]
            hwire metal1 [expr {$xa - 0.15}] $xend $ys
            via1 $xend $ys
            hwire metal2 $xend [expr {$xend + 0.5}] $ys
            export $net [expr {$xend + 0.5}] $ys
        }
    }
    return $xend
}

# ring of substrate or well taps, centre line on the given box, metal1 on top
proc tap_ring {diff cont x1 y1 x2 y2} {
    foreach {layer half} [list $diff 0.34 $cont 0.17 locali 0.25 viali 0.13 metal1 0.25] {
        rect $layer [expr {$x1 - $half}] [expr {$y1 - $half}] [expr {$x2 + $half}] [expr {$y1 + $half}]
        rect $layer [expr {$x1 - $half}] [expr {$y2 - $half}] [expr {$x2 + $half}] [expr {$y2 + $half}]
        rect $layer [expr {$x1 - $half}] [expr {$y1 - $half}] [expr {$x1 + $half}] [expr {$y2 + $half}]
        rect $layer [expr {$x2 - $half}] [expr {$y1 - $half}] [expr {$x2 + $half}] [expr {$y2 + $half}]
    }
}

# straight row of taps, for latch-up distance across the middle of a region
proc tap_line {diff cont x1 x2 y} {
    foreach {layer half} [list $diff 0.34 $cont 0.17 locali 0.25 viali 0.13 metal1 0.25] {
        rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
    }
}

set x0 4.0
set ring_x 1.0

# N rows, bottom up
set ends {}
lappend ends [row nfet 2.4 0.6 4.0 $x0 1.8 {
    {xdna0 - - dummy} {xrn1_0 rn rsn inp} {xrn2_0 rn rsn inn} {xrn2_1 rn rsn inn} {xrn1_1 rn rsn inp} {xdna1 - - dummy}
} {rn 0.6 rsn -0.6 vss 0.0} vss pair]

lappend ends [row nfet 4 1 12.0 $x0 2.0 {
    {xdnb0 - - dummy}
    {xsna_0 na vss vbn} {xsna_1 na vss vbn} {xsna_2 na vss vbn}
    {xtrn_0 rsn vss vbn} {xtrn_1 rsn vss vbn}
    {xsna_3 na vss vbn} {xsna_4 na vss vbn} {xsna_5 na vss vbn}
    {xdnb1 - - dummy}
} {na 1.4 rsn -1.4 rn 0.3 vss -0.3} vss raised {xbln 1 1 rn vss vbn}]

lappend ends [row nfet 3 0.5 19.5 $x0 1.6 {
    {xdnc0 - - dummy}
    {xrpm_0 pb vss rp} {xrpm_1 pb vss rp} {xrpm_2 pb vss rp} {xrpm_3 pb vss rp}
    {xrpd_0 rp vss rp} {xrpd_1 rp vss rp}
    {xrpm_4 pb vss rp} {xrpm_5 pb vss rp} {xrpm_6 pb vss rp} {xrpm_7 pb vss rp}
    {xdnc1 - - dummy}
} {pb 0.6 rp -0.6 vss 0.0} vss pads]

lappend ends [row nfet 4 0.5 26.0 $x0 1.6 {
    {xdnd0 - - dummy}
    {xcompn_0 icn vss pb} {xcompn_1 icn vss pb} {xcompn_2 icn vss pb} {xcompn_3 icn vss pb} {xcompn_4 icn vss pb}
    {xpbd_0 pb vss pb} {xpbd_1 pb vss pb}
    {xcompn_5 icn vss pb} {xcompn_6 icn vss pb} {xcompn_7 icn vss pb} {xcompn_8 icn vss pb} {xcompn_9 icn vss pb}
    {xdnd1 - - dummy}
} {icn 1.2 pb -1.2 vss 0.0} vss pads]
set nright [tcl::mathfunc::max {*}$ends]

# P rows, in one well on vdd3
set ends {}
lappend ends [row pfet 10 0.8 40.5 $x0 2.2 {
    {xdpa0 - - dummy} {xrp1_0 rp rsp inp} {xrp2_0 rp rsp inn} {xrp2_1 rp rsp inn} {xrp1_1 rp rsp inp} {xdpa1 - - dummy}
} {rp 1.5 rsp -1.5 vdd3 0.0} vdd3 pair]

lappend ends [row pfet 8 1 53.0 $x0 2.4 {
    {xdpb0 - - dummy}
    {xspb_0 pb vdd3 vbp} {xspb_1 pb vdd3 vbp} {xspb_2 pb vdd3 vbp}
    {xtrp_0 rsp vdd3 vbp} {xtrp_1 rsp vdd3 vbp}
    {xspb_3 pb vdd3 vbp} {xspb_4 pb vdd3 vbp} {xspb_5 pb vdd3 vbp}
    {xdpb1 - - dummy}
} {pb 2.0 rsp -2.0 rp 0.5 vdd3 -0.5} vdd3 raised {xblp 2 1 rp vdd3 vbp}]

lappend ends [row pfet 2 0.5 61.5 $x0 2.0 {
    {xdpc0 - - dummy}
    {xrnm_0 na vdd3 rn} {xrnm_1 na vdd3 rn} {xrnm_2 na vdd3 rn} {xrnm_3 na vdd3 rn}
    {xrnd_0 rn vdd3 rn} {xrnd_1 rn vdd3 rn}
    {xrnm_4 na vdd3 rn} {xrnm_5 na vdd3 rn} {xrnm_6 na vdd3 rn} {xrnm_7 na vdd3 rn}
    {xdpc1 - - dummy}
} {na 0.6 rn -0.6 vdd3 0.0} vdd3 pads]

lappend ends [row pfet 4 0.5 67.5 $x0 2.0 {
    {xdpd0 - - dummy}
    {xcompp_0 icp vdd3 na} {xcompp_1 icp vdd3 na} {xcompp_2 icp vdd3 na} {xcompp_3 icp vdd3 na} {xcompp_4 icp vdd3 na}
    {xnad_0 na vdd3 na} {xnad_1 na vdd3 na}
    {xcompp_5 icp vdd3 na} {xcompp_6 icp vdd3 na} {xcompp_7 icp vdd3 na} {xcompp_8 icp vdd3 na} {xcompp_9 icp vdd3 na}
    {xdpd1 - - dummy}
} {icp 1.2 na -1.2 vdd3 0.0} vdd3 pads]
set pright [tcl::mathfunc::max {*}$ends]

# guard rings: substrate taps round the N rows, well taps round the P rows
set right [expr {max($nright, $pright) + 1.5}]
tap_ring mvpsd mvpsc $ring_x 1.0 $right 29.5
tap_ring mvnsd mvnsc $ring_x 33.0 $right 71.5
tap_line mvnsd mvnsc $ring_x $right 59.1
rect nwell -0.2 31.8 [expr {$right + 1.2}] 72.7

# trunks on metal3, right of the rings; ports labelled on them
set order {inp inn rn rsn rp rsp na pb vbn vbp icn icp}
set x [expr {$right + 2.5}]
foreach net $order {
    set points [dict get $exports $net]
    set ys [lmap p $points {lindex $p 1}]
    foreach p $points {
        lassign $p xe y
        hwire metal2 $xe $x $y
        via2 $x $y
    }
    set y1 [tcl::mathfunc::min {*}$ys]
    set y2 [tcl::mathfunc::max {*}$ys]
    vwire metal3 $x [expr {$y1 - 1.0}] [expr {$y2 + 0.2}] 0.4
    if {$net in {inp inn icn icp vbn vbp}} { label_at $net metal3 $x [expr {$y1 - 0.7}] }
    set x [expr {$x + 1.0}]
}
label_at vss metal1 [expr {$right / 2}] 0.8
label_at vdd3 metal1 [expr {$right / 2}] 71.7

select top cell
port inp index 1
port inn index 2
port icn index 3
port icp index 4
port vbn index 5
port vbp index 6
port vdd3 index 7
port vss index 8

drc catchup
puts "drc: [drc listall count total]"
gds write indrx130_detect.gds
quit -noprompt
