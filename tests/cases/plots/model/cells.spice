* The cells of bench model
* indrx130_input, extracted by the project
* indrx130_input
.subckt indrx130_input inp inn s1p s1n icn icp vbn vbp vdd3 vss
.subckt inner a b
.ends
.ends
* indrx130_gain
.subckt indrx130_gain s1p s1n s2 vbn vdd3 vss
.ends
