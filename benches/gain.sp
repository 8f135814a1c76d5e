* indrx130 gain: the gain stage's delay from the s1p/s1n crossing to s2 at vdd3/2, PRBS7 at 300 Mb/s
.include ../rx/indrx130_input.sp
.include ../rx/indrx130_shift.sp
.include "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
* the legs of all three common modes; only those at 1.2 V are used
.include stim/prbs300.inc

* source: 50 ohm a leg, 100 ohm across the pins
Rsp srcp_cm120 inp 50
Rsn srcn_cm120 inn 50
Rterm inp inn 100

Vvdd3 vdd3 0 {vdd}
Vvdd18 vdd18 0 {vdd18}

* unit bias diodes of the convention, 10 uA each, fed from their own supply
Vbias vbias 0 {vdd}
Ibni vbias vbni 10u
Xbni vbni vbni 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Ibpi vbpi 0 10u
Xbpi vbpi vbpi vbias vbias sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Ibng vbias vbng 10u
Xbng vbng vbng 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* input stage: its tails icn and icp carry no detector current at 1.2 V
Xinput inp inn s1p s1n icn icp vbni vbpi vdd3 0 indrx130_input

Xgain s1p s1n s2 vbng vdd3 0 indrx130_gain

* load on s2: the shifter awake (hold and pd3 low) and 20 um of wire
Vhold hold 0 0
Vpd3 pd3 0 0
Cwire s2 0 4f
Xshift s2 hold pd3 out vdd3 vdd18 0 indrx130_shift
* the shifter's own load, as in the macro: a flop D pin and its wire
Vload vload 0 {vdd18}
Xflop 0 out 0 0 vload vload q sky130_fd_sc_hd__dfxtp_1
Cout out 0 4f

.save v(s1p) v(s1n) v(s2) v(vdd3)
.tran 20p 483n 0 50p

.control
run
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata gain.txt v(s1p) v(s1n) v(s2) v(vdd3)
.endc
.end
