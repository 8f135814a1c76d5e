* indrx130_gain: symmetrical OTA, s1p/s1n to single-ended s2
.subckt indrx130_gain s1p s1n s2 vbn vdd3 vss
XTAIL tail vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=96 l=1 nf=24 ad=15.08 as=15.08 pd=111.54 ps=111.54 $ 24 unit fingers: 240 uA, for the delay at slow devices and 100 C

* N input pair; matched devices in even counts of fingers that share a drain strip, for
* common-centroid rows that end on a source strip
XINP dp s1p tail vss sky130_fd_pr__nfet_g5v0d10v5 w=30 l=0.5 nf=8 ad=5.44 as=5.44 pd=40.4 ps=40.4 $ W*L 15 um^2 for offset; wide for low Vgs over a 0.2 V tail
XINN dn s1n tail vss sky130_fd_pr__nfet_g5v0d10v5 w=30 l=0.5 nf=8 ad=5.44 as=5.44 pd=40.4 ps=40.4 $ W*L 15 um^2 for offset; wide for low Vgs over a 0.2 V tail

* PMOS diode loads
XLDP dp dp vdd3 vdd3 sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 nf=4 ad=1.74 as=1.74 pd=13.74 ps=13.74 $ short: fast mirror node
XLDN dn dn vdd3 vdd3 sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 nf=4 ad=1.74 as=1.74 pd=13.74 ps=13.74 $ short: fast mirror node

* PMOS outputs, cascoded on one gate line
* The pull-up and the feed of the NMOS mirror then see the same Vsd whatever s2 and mr do.
XPUP pu dp vdd3 vdd3 sky130_fd_pr__pfet_g5v0d10v5 w=12 l=0.5 nf=6 ad=2.32 as=2.32 pd=18.32 ps=18.32 $ gain 1.5: 180 uA at balance, in the loads' 2 um fingers
XPUC s2 vcp pu vdd3 sky130_fd_pr__pfet_g5v0d10v5 w=12 l=0.5 nf=4 ad=2.61 as=2.61 pd=19.74 ps=19.74 $ as wide as the mirror: light load on s2
XPMR pm dn vdd3 vdd3 sky130_fd_pr__pfet_g5v0d10v5 w=12 l=0.5 nf=6 ad=2.32 as=2.32 pd=18.32 ps=18.32 $ gain 1.5, matches the pull-up
XPMC mr vcp pm vdd3 sky130_fd_pr__pfet_g5v0d10v5 w=12 l=0.5 nf=4 ad=2.61 as=2.61 pd=19.74 ps=19.74 $ matches XPUC

* pull-down: wide-swing cascoded NMOS mirror, 1:1
* Output and diode sit at equal Vds, so no width trim is needed at any s2 level or corner.
XNCD mr vcn mb vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 nf=2 ad=1.74 as=1.74 pd=13.16 ps=13.16 $ as wide as the mirror
XNMD mb mr vss vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 nf=4 ad=1.305 as=1.305 pd=10.74 ps=10.74 $ small: fast mirror node
XNCO s2 vcn ob vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 nf=2 ad=1.74 as=1.74 pd=13.16 ps=13.16 $ matches XNCD
XNPD ob mr vss vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 nf=4 ad=1.305 as=1.305 pd=10.74 ps=10.74 $ matches XNMD

* cascode gate lines, 10 uA each
* Long diodes: their overdrive leaves the mirror devices a few hundred mV over Vdsat at full slew current.
XCB vcp vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit finger: 10 uA
XCPD vcp vcp vdd3 vdd3 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ vcp about 2.4 V below vdd3
XCPM vcn vcp vdd3 vdd3 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches XCPD: 10 uA into XCND
XCND vcn vcn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ vcn about 2 V
.ends indrx130_gain
