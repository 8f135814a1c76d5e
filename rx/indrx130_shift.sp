* indrx130_shift: 3.3 V to 1.8 V level shifter and output stage
*
* s2 -> restoring inverter and in-phase inverter (vdd3) -> a cross-coupled NAND pair (vdd3) whose
* outputs up and down are both high for one gate delay at each edge -> down-shift on vdd18 (thick
* follower on up, thick pull-down on down) -> shifted -> NAND2 with run (core) -> buffered -> core
* inverter -> out. At each edge of shifted the device that turns on is on before the one that turns
* off lets go, so the 3.3 V gate edges only push shifted the way it is going; shifted, run and
* buffered move within vdd18, and buffered is driven by one static CMOS gate, so hold forces out
* low with no keeper, switched foot or sequencer.

.subckt indrx130_shift s2 hold pd3 out vdd3 vdd18 vss

* power-down hold on s2
Xhold s2 pd3 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, holds only leakage while the gain stage is off

* restoring inverter on vdd3
Xrestorep restored s2 vdd3 vdd3 sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ at the s2 load budget, 2:1 for a trip near vdd3/2
Xrestoren restored s2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ at the s2 load budget

* in-phase copy on vdd3
Xinphasep inphase restored vdd3 vdd3 sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ on the slow path at ss_cold (s2 falling): 2:1 at the NAND's 6 um of gate
Xinphasen inphase restored vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 2:1 for a trip near vdd3/2

* up = NAND(restored, down), down = NAND(inphase, up): a NAND output rises as soon as its data
* input falls and falls only after the other output has risen, so up and down overlap high
Xupp1 up restored vdd3 vdd3 sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ fast rise into 3 um of follower gate
Xupp2 up down vdd3 vdd3 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ only holds up high
Xupn1 up restored upmid vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair
Xupn2 upmid down vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair
Xdownp1 down inphase vdd3 vdd3 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ the slow path at ss_cold: fast rise into 7 um of gate
Xdownp2 down up vdd3 vdd3 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ only holds down high
Xdownn1 down inphase downmid vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair
Xdownn2 downmid up vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair

* With vdd3 off up and down, the gates of the vdd18 follower and pull-down, would float, so long
* devices gated by vdd18 hold them low: then Xshiftoff holds shifted at vss, and hold keeps out
* low. restored and inphase gate only vdd3 devices. In power-down down is high, so one bleed
* draws its current then.
Xbleedup up vdd18 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ about 1 uA, a few % of the pull-up
Xbleeddown down vdd18 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ about 1 uA, a few % of the pull-up

* down-shift on vdd18: gates swing 0 to vdd3, drains see only vdd18; shifted is in phase with s2.
* The follower alone makes shifted's high level: vdd18, or up less its threshold where that is
* lower (vdd3 at 3.0 V with vdd18 at 1.98 V); either turns the NAND's data pull-up off.
Xfollow vdd18 up shifted vss sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ rise on the full vdd3 gate swing
Xshiftn shifted down vss vss sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ fall on the full vdd3 gate swing
Xshiftoff shifted hold vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls shifted to vss in hold: with pd up s2 is held low and the follower is off, and with vdd3 under its range up is low too

* run, the inverse of hold, on vdd18
Xrunp run hold vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ holds run against the NAND's gate charge
Xrunn run hold vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half the pull-up

* buffered = NAND(shifted, run), static CMOS on vdd18, core devices. run's device sits at the top
* of the stack and hold ties the stack's middle to vss, so no node floats in hold.
Xnandpd buffered shifted vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ the rise of buffered is the slow edge at ss_cold: twice the minimum
Xnandpr buffered run vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ holds buffered high in hold against shifted's gate charge
Xnandnr buffered run nandmid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair: the fall of buffered is not the slow edge
Xnandnd nandmid shifted vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair: the fall of buffered is not the slow edge
Xnandtie nandmid hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum: holds the stack's middle at vss in hold

* output inverter, core devices
Xdatap out buffered vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.42 as=0.42 pd=3.56 ps=3.56 $ into flop D and wire
Xdatan out buffered vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 nf=1 ad=0.224 as=0.224 pd=2.16 ps=2.16 $ fall matched to the rise

.ends indrx130_shift
