* indrx130 LVDS receiver, top cell

.subckt indrx130 inp inn out pd iref vdd3 vdd18 vss

* bias and power-down
Xbias iref pd pd3 hold vbni vbpi vbnd vbpd vbng vdd3 vdd18 vss indrx130_bias

* complementary input stage and common-mode detector
Xinput inp inn s1p s1n icn icp vbni vbpi vdd3 vss indrx130_input
Xdetect inp inn icn icp vbnd vbpd vdd3 vss indrx130_detect

* second stage and level shifter
Xgain s1p s1n s2 vbng vdd3 vss indrx130_gain
Xshift s2 hold pd3 out vdd3 vdd18 vss indrx130_shift

* wire loads between the schematic blocks
* The nets that reach a drawn block (inp, inn, icn, icp, s1p, s1n, s2, pd3, hold and the input
* stage's and detector's bias lines) carry their extracted wiring instead. The wires between
* blocks come with the whole macro's layout.
Cw_vbng vbng vss 10f

.ends indrx130
