* indrx130 complementary input stage
.subckt indrx130_input inp inn s1p s1n icn icp vbn vbp vdd3 vss

* N input pair, 20 fingers of 2.4 x 0.6 each
xn1 s1n inp icn vss sky130_fd_pr__nfet_g5v0d10v5 w=48 l=0.6 nf=20 ad=7.656 as=7.656 pd=59.18 ps=59.18                      $ W*L 29 um^2 (2.2 mV pair sigma); L 0.6 raises Vt for drain margin at CM 2.35, sf_cold
xn2 s1p inn icn vss sky130_fd_pr__nfet_g5v0d10v5 w=48 l=0.6 nf=20 ad=7.656 as=7.656 pd=59.18 ps=59.18                      $ matches xn1
xtn icn vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=80 l=1 nf=20 ad=12.76 as=12.76 pd=94.38 ps=94.38                      $ tail 20 x 10 uA = 200 uA

* PMOS diode loads
xl1 s1n s1n vdd3 vdd3 sky130_fd_pr__pfet_g5v0d10v5 w=32 l=0.5 nf=8 ad=5.8 as=5.8 pd=42.9 ps=42.9                        $ short L lowers Vsg so s1 stays near 1.5 V at ss_cold and sf_cold
xl2 s1p s1p vdd3 vdd3 sky130_fd_pr__pfet_g5v0d10v5 w=32 l=0.5 nf=8 ad=5.8 as=5.8 pd=42.9 ps=42.9                        $ matches xl1

* cross-coupled NMOS pair on its own tail
* Its current is bounded by xtx and only ever sinks, so it cannot pull either s1 node to vdd3
* at a large input the way a cross-coupled PMOS did.
xx1 s1n s1p xs vss sky130_fd_pr__nfet_g5v0d10v5 w=24 l=0.5 nf=8 ad=4.35 as=4.35 pd=32.9 ps=32.9                         $ gm near a third of the load's: lifts A1 by about 1.5, far from latching; 3 um fingers for ABBA BAAB
xx2 s1p s1n xs vss sky130_fd_pr__nfet_g5v0d10v5 w=24 l=0.5 nf=8 ad=4.35 as=4.35 pd=32.9 ps=32.9                         $ matches xx1
xtx xs vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=24 l=1 nf=6 ad=4.64 as=4.64 pd=34.32 ps=34.32                         $ 6 x 10 uA

* P input pair, wells on vdd3, 20 fingers of 10 x 0.8 each
xtp icp vbp vdd3 vdd3 sky130_fd_pr__pfet_g5v0d10v5 w=160 l=1 nf=20 ad=25.52 as=25.52 pd=182.38 ps=182.38                $ tail 20 x 10 uA = 200 uA
xp1 dp1 inp icp vdd3 sky130_fd_pr__pfet_g5v0d10v5 w=200 l=0.8 nf=20 ad=31.9 as=31.9 pd=226.38 ps=226.38                 $ L 0.8 takes the higher-Vt bin for drain headroom at CM 0.05; W for gm near the N pair
xp2 dp2 inn icp vdd3 sky130_fd_pr__pfet_g5v0d10v5 w=200 l=0.8 nf=20 ad=31.9 as=31.9 pd=226.38 ps=226.38                 $ matches xp1

* keepers: each mirror diode always carries 40 uA
* A diode left with no current falls below threshold and takes hundreds of ps to recover,
* longer after a longer run. The keeper current reaches s1p and s1n through the mirrors as
* equal sinks, so the PMOS loads never turn off either.
xk1 dp1 vbp vdd3 vdd3 sky130_fd_pr__pfet_g5v0d10v5 w=32 l=1 nf=4 ad=6.96 as=6.96 pd=49.74 ps=49.74                       $ 4 x 10 uA
xk2 dp2 vbp vdd3 vdd3 sky130_fd_pr__pfet_g5v0d10v5 w=32 l=1 nf=4 ad=6.96 as=6.96 pd=49.74 ps=49.74                       $ matches xk1

* NMOS mirrors onto s1, wide-swing cascode
* The diode's drain sits at the same vcas - Vgs as the output's, so each output carries its
* diode's current at any s1 level; dp1 and dp2 stay one Vgs above vss for the P pair's headroom.
xcd1 dp1 vcas md1 vss sky130_fd_pr__nfet_g5v0d10v5 w=100 l=0.5 nf=10 ad=17.4 as=17.4 pd=123.48 ps=123.48                  $ as wide as the mirror
xd1 md1 dp1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=100 l=0.5 nf=8 ad=18.125 as=18.125 pd=127.9 ps=127.9                  $ wide so Vgs stays below the P drain limit at fs_hot with compensation on; 12.5 um fingers: one centroid for all four halves
xc1 s1p vcas mm1 vss sky130_fd_pr__nfet_g5v0d10v5 w=100 l=0.5 nf=10 ad=17.4 as=17.4 pd=123.48 ps=123.48                   $ matches xcd1
xm1 mm1 dp1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=100 l=0.5 nf=8 ad=18.125 as=18.125 pd=127.9 ps=127.9                  $ 1:1 with xd1 so both pairs weigh alike at s1
xcd2 dp2 vcas md2 vss sky130_fd_pr__nfet_g5v0d10v5 w=100 l=0.5 nf=10 ad=17.4 as=17.4 pd=123.48 ps=123.48                  $ matches xcd1
xd2 md2 dp2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=100 l=0.5 nf=8 ad=18.125 as=18.125 pd=127.9 ps=127.9                  $ matches xd1
xc2 s1n vcas mm2 vss sky130_fd_pr__nfet_g5v0d10v5 w=100 l=0.5 nf=10 ad=17.4 as=17.4 pd=123.48 ps=123.48                   $ matches xcd1
xm2 mm2 dp2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=100 l=0.5 nf=8 ad=18.125 as=18.125 pd=127.9 ps=127.9                  $ matches xd1

* cascode bias
xbp vcas vbp vdd3 vdd3 sky130_fd_pr__pfet_g5v0d10v5 w=16 l=1 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16                    $ 2 x 10 uA
xbc vcas vcas vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 nf=2 ad=0.58 as=0.58 pd=5.16 ps=5.16                           $ weak diode: vcas 1.37 to 1.58 V over the corners
.ends indrx130_input
