* indrx130_shift: 3.3 V to 1.8 V level shifter and output stage

.subckt indrx130_shift s2 pd pd3 out vdd3 vdd18 vss

* power-down hold on s2
Xhold s2 pd3 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, holds only leakage while the gain stage is off

* restoring inverter on vdd3
Xrestorep restored s2 vdd3 vdd3 sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ at the s2 load budget, 2:1 for a trip near vdd3/2
Xrestoren restored s2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ at the s2 load budget

* in-phase copy on vdd3
Xinphasep inphase restored vdd3 vdd3 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the follower gate only
Xinphasen inphase restored vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the follower gate only

* With vdd3 off these two gates would float, so long devices gated by vdd18 hold them low.
Xbleedrestored restored vdd18 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ about 1 uA, a few % of the pull-up
Xbleedinphase inphase vdd18 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ about 1 uA, a few % of the pull-up

* down-shift stage on vdd18
Xfollow vdd18 inphase shifted vss sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ rise to about 1.4 V on the full vdd3 gate swing
Xshiftp shifted restored vdd18 vdd18 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ finishes the high level only, light load on restored
Xshiftn shifted restored vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ fall on the full vdd3 gate swing

* The thick PMOS here has only 15 uA/um at ss_cold, which sets most of the delay.
* A second thick inverter keeps the 3.3 V gate kick on shifted off every core gate.
Xbufferp buffered shifted vdd18 vdd18 sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ rise on 1.62 V of gate drive
Xbuffern buffered shifted vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fall on 1.62 V of gate drive, four times the PMOS per um

* output NOR with pd, core devices
Xgatep pullup pd vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.84 as=0.84 pd=6.56 ps=6.56 $ series pull-up, at the supply end so pullup idles at vdd18
Xdatap out buffered pullup vdd18 sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.84 as=0.84 pd=6.56 ps=6.56 $ series pull-up into flop D and wire
Xdatan out buffered vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 nf=1 ad=0.224 as=0.224 pd=2.16 ps=2.16 $ fall matched to the series rise
Xgaten out pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.118 as=0.118 pd=1.4 ps=1.4 $ holds out low in power-down only

.ends indrx130_shift
