* indrx130 input: gain of the input stage alone at 150 MHz, common mode 1.2 V
.include ../rx/indrx130_input.sp

* source: 50 ohm a leg, 100 ohm across the pins, legs in antiphase
Vsrcp srcp 0 dc 1.2 ac 0.5
Vsrcn srcn 0 dc 1.2 ac 0.5 180
Rsp srcp inp 50
Rsn srcn inn 50
Rterm inp inn 100

* bias: unit diodes of the convention at 10 uA
Vvdd3 vdd3 0 {vdd}
Ibn vdd3 vbn 10u
Xbn vbn vbn 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Ibp vbp 0 10u
Xbp vbp vbp vdd3 vdd3 sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

Xinput inp inn s1p s1n icn icp vbn vbp vdd3 0 indrx130_input

* the gain stage's input
Cs1p s1p 0 30f
Cs1n s1n 0 30f

.control
ac lin 1 150meg 150meg
let a1_cm120 = mag(v(s1p) - v(s1n)) / mag(v(inp) - v(inn))
print a1_cm120
.endc
.end
