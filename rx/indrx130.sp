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

* wire load estimates, until the blocks are drawn
* Input pins run about 30 um to both the pairs and the replicas, bias lines about 60 um
* across the macro; metal 1 and 2 at about 0.15 fF per um plus the via stacks.
Cw_inp inp vss 6f
Cw_inn inn vss 6f
Cw_icn icn vss 3f
Cw_icp icp vss 3f
Cw_s1p s1p vss 4f
Cw_s1n s1n vss 4f
Cw_s2 s2 vss 4f
Cw_vbni vbni vss 10f
Cw_vbpi vbpi vss 10f
Cw_vbnd vbnd vss 10f
Cw_vbpd vbpd vss 10f
Cw_vbng vbng vss 10f
Cw_pd3 pd3 vss 8f

.ends indrx130
