* indrx130 detect: the detector alone through a 5 ns common-mode ramp each way
.include ../rx/indrx130_detect.sp

* legs: common mode 0.05 to 2.35 V in 5 ns from 10 ns, back from 50 ns; +100 mV at the pins
Vsrcp srcp 0 pwl(0 0.15 10n 0.15 15n 2.45 50n 2.45 55n 0.15 90n 0.15)
Vsrcn srcn 0 pwl(0 -0.05 10n -0.05 15n 2.25 50n 2.25 55n -0.05 90n -0.05)
Rsp srcp inp 50
Rsn srcn inn 50
Rterm inp inn 100

Vvdd3 vdd3 0 {vdd}

* unit bias diodes of the convention, 10 uA each, fed from their own supply
Vbias vbias 0 {vdd}
Ibn vbias vbn 10u
Xbn vbn vbn 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Ibp vbp 0 10u
Xbp vbp vbp vbias vbias sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* the input-stage tails held where they sit
Vicn icn 0 1.2
Vicp icp 0 1.5

Xdetect inp inn icn icp vbn vbp vdd3 0 indrx130_detect

.save v(inp) v(inn) i(vicn) i(vicp) i(vvdd3)
.tran 10p 90n 0 50p

.control
run
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata detect.txt v(inp) v(inn) i(vicn) i(vicp) i(vvdd3)
.endc
.end
