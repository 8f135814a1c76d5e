* indrx130 complementary input stage
.subckt indrx130_input inp inn s1p s1n icn icp vbn vbp vdd3 vss
* N input pair
xn1 s1n inp icn vss sky130_fd_pr__nfet_g5v0d10v5 w=48 l=0.6 nf=4 ad=10.44 as=10.44 pd=73.74 ps=73.74                       $ W*L 29 um^2 (2.2 mV pair sigma); L 0.6 raises Vt for drain margin at CM 2.35, sf_cold
xn2 s1p inn icn vss sky130_fd_pr__nfet_g5v0d10v5 w=48 l=0.6 nf=4 ad=10.44 as=10.44 pd=73.74 ps=73.74                       $ matches xn1
xtn icn vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=80 l=1 nf=20 ad=12.76 as=12.76 pd=94.38 ps=94.38                    $ tail 20 x 10 uA = 200 uA
* PMOS loads, diode plus weak cross-coupled pair
xl1 s1n s1n vdd3 vdd3 sky130_fd_pr__pfet_g5v0d10v5 w=30 l=0.5 nf=3 ad=5.8 as=5.8 pd=41.16 ps=41.16                     $ short L lowers Vsg so s1 stays near 1.5 V at ss_cold and sf_cold
xl2 s1p s1p vdd3 vdd3 sky130_fd_pr__pfet_g5v0d10v5 w=30 l=0.5 nf=3 ad=5.8 as=5.8 pd=41.16 ps=41.16                     $ matches xl1
xx1 s1n s1p vdd3 vdd3 sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58                    $ 1/5 of the diode width: lifts A1 by about 1.25, far from latching
xx2 s1p s1n vdd3 vdd3 sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58                    $ matches xx1
* P input pair, wells on vdd3
xtp icp vbp vdd3 vdd3 sky130_fd_pr__pfet_g5v0d10v5 w=160 l=1 nf=20 ad=25.52 as=25.52 pd=182.38 ps=182.38               $ tail 20 x 10 uA = 200 uA
xp1 dp1 inp icp vdd3 sky130_fd_pr__pfet_g5v0d10v5 w=200 l=0.8 nf=20 ad=31.9 as=31.9 pd=226.38 ps=226.38                $ L 0.8 takes the higher-Vt bin for drain headroom at CM 0.05; W for gm near the N pair
xp2 dp2 inn icp vdd3 sky130_fd_pr__pfet_g5v0d10v5 w=200 l=0.8 nf=20 ad=31.9 as=31.9 pd=226.38 ps=226.38                $ matches xp1
* NMOS diode loads mirrored onto s1
xd1 dp1 dp1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=80 l=0.5 nf=8 ad=14.5 as=14.5 pd=102.9 ps=102.9                     $ wide so Vgs stays below the P drain limit at fs_hot with compensation on
xd2 dp2 dp2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=80 l=0.5 nf=8 ad=14.5 as=14.5 pd=102.9 ps=102.9                     $ matches xd1
xm1 s1p dp1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=80 l=0.5 nf=8 ad=14.5 as=14.5 pd=102.9 ps=102.9                     $ 1:1 with xd1 so both pairs weigh alike at s1
xm2 s1n dp2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=80 l=0.5 nf=8 ad=14.5 as=14.5 pd=102.9 ps=102.9                     $ 1:1 with xd2
.ends indrx130_input
