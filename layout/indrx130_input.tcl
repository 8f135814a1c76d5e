# indrx130_input layout: each matched group one diffusion of kit fingers ending in tied dummies,
# in its own tap ring; metal-2 tracks over the rows to metal-3 trunks in a channel on the left

source [file join [file dirname [info script]] draw.tcl]
start indrx130_input

# one metal-3 trunk a net in the channel; ports first
set nets {vss vdd3 inp inn s1p s1n icn icp vbn vbp dp1 dp2 md1 md2 mm1 mm2 vcas xs}
set ports {vss vdd3 inp inn s1p s1n icn icp vbn vbp}
source [file join [file dirname [info script]] channel.tcl]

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

# trunks and port labels
trunks

finish indrx130_input
