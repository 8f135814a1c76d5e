# indrx130_detect layout: each matched group one diffusion of kit fingers ending in tied dummies,
# in its own tap ring; metal-2 tracks over the rows to metal-3 trunks in a channel on the left

source [file join [file dirname [info script]] draw.tcl]
start indrx130_detect

# one metal-3 trunk a net in the channel; ports first
set nets {vss vdd3 inp inn icn icp vbn vbp rn rsn rp rsp na pb}
set ports {vss vdd3 inp inn icn icp vbn vbp}
source [file join [file dirname [info script]] channel.tcl]

# N replica pair, drains tied: xrn1 = A (inp), xrn2 = B (inn)
place nfet_g5v0d10v5 {{2.4 0.6 {rsn rn rsn rn rsn} {inp inn inn inp} 1}} {rsn -0.6 rn 0.6} vss

# remainder sink xsna round the replica tail xtrn; bleed xbln apart
# (six fingers round two centre only between drain strips, so the dummies sit on na)
place nfet_g5v0d10v5 {{4 1 {na vss na vss rsn vss na vss na} {vbn vbn vbn vbn vbn vbn vbn vbn} 1}
    {1 1 {rn vss} {vbn} 0}} {na -1.5 vss -0.3 rn 0.3 rsn 1.5} vss

# sense diode xrpd = D in its mirror xrpm = M
lassign [slots vss "MMDMM" {M {pb rp} D {rp rp}}] strips gates
place nfet_g5v0d10v5 [list [list 3 0.5 $strips $gates 1]] {pb -0.8 vss 0 rp 0.8} vss

# remainder diode xpbd in the compensating mirror xcompn, dummies on icn
place nfet_g5v0d10v5 [list [list 4 0.5 {icn vss icn vss icn vss pb vss icn vss icn vss icn} [lrepeat 12 pb] 1]] \
    {icn -1.2 vss 0 pb 1.2} vss

# P rows share one well on vdd3
set wellbottom $rowy
set rowy [expr {$rowy + 2.0}]

# P replica pair, drains tied: xrp1 = A (inp), xrp2 = B (inn)
set r [place pfet_g5v0d10v5 {{10 0.8 {rsp rp rsp rp rsp} {inp inn inn inp} 1}} {rsp -2.0 rp 2.0} vdd3]
set wellright [lindex $r 2]

# remainder source xspb round the replica tail xtrp, dummies on pb; bleed xblp apart
set r [place pfet_g5v0d10v5 {{8 1 {pb vdd3 pb vdd3 rsp vdd3 pb vdd3 pb} {vbp vbp vbp vbp vbp vbp vbp vbp} 1}
    {2 1 {rp vdd3} {vbp} 0}} {pb -3.0 vdd3 -0.5 rp 0.5 rsp 3.0} vdd3]
set wellright [expr {max($wellright, [lindex $r 2])}]

# sense diode xrnd = D in its mirror xrnm = M
lassign [slots vdd3 "MMDMM" {M {na rn} D {rn rn}}] strips gates
set r [place pfet_g5v0d10v5 [list [list 2 0.5 $strips $gates 1]] {na -0.6 vdd3 0 rn 0.6} vdd3]
set wellright [expr {max($wellright, [lindex $r 2])}]

# remainder diode xnad in the compensating mirror xcompp, dummies on icp
set r [place pfet_g5v0d10v5 [list [list 4 0.5 {icp vdd3 icp vdd3 icp vdd3 na vdd3 icp vdd3 icp vdd3 icp} [lrepeat 12 na] 1]] \
    {icp -1.2 vdd3 0 na 1.2} vdd3]
set wellright [expr {max($wellright, [lindex $r 2])}]
rect nwell [expr {$rowx - 0.6}] $wellbottom [expr {$wellright + 0.6}] [expr {[lindex $r 3] + 0.6}]

# trunks and port labels
trunks

finish indrx130_detect
