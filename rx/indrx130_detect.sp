* indrx130 common-mode detector and compensating mirrors
.subckt indrx130_detect inp inn icn icp vbn vbp vdd3 vss

* N replica pair, drains tied
xrn1 rn inp rsn vss sky130_fd_pr__nfet_g5v0d10v5 w=4.8 l=0.6 nf=2 ad=1.392 as=1.392 pd=10.76 ps=10.76          $ 2 of xn1's 20 fingers at 1/10 of its current, so it cuts off with the N pair
xrn2 rn inn rsn vss sky130_fd_pr__nfet_g5v0d10v5 w=4.8 l=0.6 nf=2 ad=1.392 as=1.392 pd=10.76 ps=10.76          $ matches xrn1
xtrn rsn vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16              $ tail 2 x 10 uA, same density as xtn
* sense diode and its mirror
* The bleed adds to the replica current in xrnd, so that in the overlap xrnm gives 4 x 22.5 = 90 uA
* against the 60 uA sink and na stays off at every corner; it sets the hand-over at 60 % of the
* replica current without more gate on rn.
xrnd rn rn vdd3 vdd3 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16              $ short narrow fingers: small gate on rn
xrnm na rn vdd3 vdd3 sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 nf=8 ad=2.9 as=2.9 pd=22.9 ps=22.9               $ 4 x the sense current
xbln rn vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58                  $ standing 2.5 uA in xrnd
* remainder diode and the compensating mirror into the P tail
xsna na vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=24 l=1 nf=6 ad=4.64 as=4.64 pd=34.32 ps=34.32              $ 6 x 10 uA: slews na through its dead band within the ramp
xnad na na vdd3 vdd3 sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16            $ 60 uA less 4 x the bleed once the N replica is off
xcompp icp na vdd3 vdd3 sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.5 nf=10 ad=6.96 as=6.96 pd=51.48 ps=51.48       $ 5:1, about 280 uA into the P tail at low CM; L 0.5 keeps the gate on na small

* P replica pair, wells on vdd3, drains tied
xrp1 rp inp rsp vdd3 sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.8 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16            $ 2 of xp1's 20 fingers at 1/10 of its current
xrp2 rp inn rsp vdd3 sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.8 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16            $ matches xrp1
xtrp rsp vbp vdd3 vdd3 sky130_fd_pr__pfet_g5v0d10v5 w=16 l=1 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16          $ tail 2 x 10 uA, same density as xtp
* sense diode and its mirror
xrpd rp rp vss vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 nf=2 ad=1.74 as=1.74 pd=13.16 ps=13.16               $ 3 um fingers: density near the P pair mirror diode, so the replica drains sit 0.14 V or more above saturation at CM 0.05, fs_hot
xrpm pb rp vss vss sky130_fd_pr__nfet_g5v0d10v5 w=24 l=0.5 nf=8 ad=4.35 as=4.35 pd=32.9 ps=32.9                $ 4 x, against the 60 uA source
xblp rp vbp vdd3 vdd3 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58               $ standing 3.5 uA in xrpd
* remainder diode and the compensating mirror out of the N tail
xspb pb vbp vdd3 vdd3 sky130_fd_pr__pfet_g5v0d10v5 w=48 l=1 nf=6 ad=9.28 as=9.28 pd=66.32 ps=66.32           $ 6 x 10 uA
xpbd pb pb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16              $ 60 uA less 4 x the bleed once the P replica is off
xcompn icn pb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5 nf=10 ad=6.96 as=6.96 pd=51.48 ps=51.48         $ 5:1 out of the N tail at high CM
.ends indrx130_detect
