* indrx130 common-mode detector and compensating mirrors
.subckt indrx130_detect inp inn icn icp vbn vbp vdd3 vss
* N replica pair, drains tied
xrn1 rn inp rsn vss sky130_fd_pr__nfet_g5v0d10v5 w=4.8 l=0.6 nf=1 ad=1.392 as=1.392 pd=10.18 ps=10.18                        $ 1/10 of xn1 at 1/10 of its current, so it cuts off with the N pair
xrn2 rn inn rsn vss sky130_fd_pr__nfet_g5v0d10v5 w=4.8 l=0.6 nf=1 ad=1.392 as=1.392 pd=10.18 ps=10.18                        $ matches xrn1
xtrn rsn vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16                       $ tail 2 x 10 uA, same density as xtn
xrnd rn rn vdd3 vdd3 sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16                       $ senses the N replica current
xrnm na rn vdd3 vdd3 sky130_fd_pr__pfet_g5v0d10v5 w=12 l=1 nf=3 ad=2.9 as=2.9 pd=21.4 ps=21.4                      $ 1.5 x replica current against the 20 uA sink
xsna na vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16                        $ constant 20 uA
* remainder diode: conducts only when the N replica falls below 2/3 of its current
xnad na na vdd3 vdd3 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58                         $ one finger of the output mirror
xcompp icp na vdd3 vdd3 sky130_fd_pr__pfet_g5v0d10v5 w=60 l=1 nf=15 ad=9.86 as=9.86 pd=72.9 ps=72.9                  $ 15:1, up to 300 uA into the P tail at low CM
* P replica pair, wells on vdd3, drains tied
xrp1 rp inp rsp vdd3 sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.8 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58                      $ 1/10 of xp1 at 1/10 of its current
xrp2 rp inn rsp vdd3 sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.8 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58                      $ matches xrp1
xtrp rsp vbp vdd3 vdd3 sky130_fd_pr__pfet_g5v0d10v5 w=16 l=1 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16                    $ tail 2 x 10 uA, same density as xtp
xrpd rp rp vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16                       $ short L keeps the replica drains low at CM 0.05
xrpm pb rp vss vss sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 nf=3 ad=2.9 as=2.9 pd=21.4 ps=21.4                      $ 1.5 x replica current against the 20 uA source
xspb pb vbp vdd3 vdd3 sky130_fd_pr__pfet_g5v0d10v5 w=16 l=1 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16                     $ constant 20 uA
* remainder diode: conducts only when the P replica falls below 2/3 of its current
xpbd pb pb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58                           $ one finger of the output mirror
xcompn icn pb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=60 l=1 nf=15 ad=9.86 as=9.86 pd=72.9 ps=72.9                    $ 15:1, up to 300 uA out of the N tail at high CM
.ends indrx130_detect
