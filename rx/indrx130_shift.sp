* indrx130_shift: 3.3 V to 1.8 V level shifter and output stage

.subckt indrx130_shift s2 hold pd3 out vdd3 vdd18 vss

* power-down hold on s2
Xhold s2 pd3 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, holds only leakage while the gain stage is off

* restoring inverter on vdd3
Xrestorep restored s2 vdd3 vdd3 sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ at the s2 load budget, 2:1 for a trip near vdd3/2
Xrestoren restored s2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ at the s2 load budget

* in-phase copy on vdd3
Xinphasep inphase restored vdd3 vdd3 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the follower and the buffered pull-down
Xinphasen inphase restored vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the follower and the buffered pull-down

* With vdd3 off these two gates would float, so long devices gated by vdd18 hold them low.
Xbleedrestored restored vdd18 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ about 1 uA, a few % of the pull-up
Xbleedinphase inphase vdd18 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ about 1 uA, a few % of the pull-up

* down-shift stage on vdd18
* Its pull-ups run from a supply that hold switches off, and Xshiftoff then keeps shifted low, so
* the pull-up Xbufferp stays on and the data can't kick buffered while out is held low.
Xshiftsupply shiftsupply releaseb vdd18 vdd18 sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32 $ wide: little drop under the follower's current
Xfollow shiftsupply inphase shifted vss sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ rise to about 1.4 V on the full vdd3 gate swing
Xshiftp shifted restored shiftsupply vdd18 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ finishes the high level only, light load on restored
Xshiftn shifted restored vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ fall on the full vdd3 gate swing
Xshiftoff shifted releaseb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ slow fall is harmless here

* buffered, the node that carries core gates, has separate pull-up and pull-down drives. The
* pull-down takes inphase, which rises before shifted, so at buffered's fall the pull-down is
* on before the pull-up's gate moves.
Xbufferp buffered shifted vdd18 vdd18 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ rise on 1.62 V of gate drive, gate-drain kick kept small
Xbuffern buffered inphase foot vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ full vdd3 gate drive, so narrow
Xenable foot drive vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ gate static in operation: wide, so it holds foot near vss
Xholdp buffered release vdd18 vdd18 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds buffered high, out low, while hold is up; narrow, since its own gate edge kicks buffered

* hold sequencing on vdd18: Xholdp turns on before Xenable opens the pull-down, and Xenable
* closes it again before Xholdp lets go, so buffered always has a holding device.
Xrelp1 relmid hold vdd18 vdd18 sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ release = NOR(hold, driveb)
Xrelp2 release driveb relmid vdd18 sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xreln1 release hold vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xreln2 release driveb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xrelbp releaseb release vdd18 vdd18 sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xrelbn releaseb release vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xdrvp1 drive hold vdd18 vdd18 sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ drive = NAND(hold, releaseb)
Xdrvp2 drive releaseb vdd18 vdd18 sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xdrvn1 drive hold drvmid vss sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xdrvn2 drvmid releaseb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xdrvbp driveb drive vdd18 vdd18 sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xdrvbn driveb drive vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* output inverter, core devices
Xdatap out buffered vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.42 as=0.42 pd=3.56 ps=3.56 $ into flop D and wire, no series device now
Xdatan out buffered vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 nf=1 ad=0.224 as=0.224 pd=2.16 ps=2.16 $ fall matched to the rise

.ends indrx130_shift
