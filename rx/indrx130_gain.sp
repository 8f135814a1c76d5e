* indrx130_gain: symmetrical OTA, s1p/s1n to single-ended s2
.subckt indrx130_gain s1p s1n s2 vbn vdd3 vss
XTAIL tail vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=72 l=1 nf=18 ad=11.6 as=11.6 pd=85.8 ps=85.8 $ 18 unit fingers: 180 uA, 0.47 mA with the mirrors

* N input pair
XINP dp s1p tail vss sky130_fd_pr__nfet_g5v0d10v5 w=30 l=0.5 nf=6 ad=5.8 as=5.8 pd=42.3 ps=42.3 $ W*L 15 um^2 for offset; wide for low Vgs over a 0.2 V tail
XINN dn s1n tail vss sky130_fd_pr__nfet_g5v0d10v5 w=30 l=0.5 nf=6 ad=5.8 as=5.8 pd=42.3 ps=42.3 $ W*L 15 um^2 for offset; wide for low Vgs over a 0.2 V tail

* PMOS diode loads
XLDP dp dp vdd3 vdd3 sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 nf=2 ad=2.32 as=2.32 pd=17.2 ps=17.2 $ short: fast mirror node
XLDN dn dn vdd3 vdd3 sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 nf=2 ad=2.32 as=2.32 pd=17.2 ps=17.2 $ short: fast mirror node

* pull-up: s1p side mirrored straight to s2
XPUP s2 dp vdd3 vdd3 sky130_fd_pr__pfet_g5v0d10v5 w=12 l=0.5 nf=3 ad=2.9 as=2.9 pd=21.4 ps=21.4 $ gain 1.5: 135 uA at balance

* pull-down: s1n side through an NMOS mirror
XPMR mr dn vdd3 vdd3 sky130_fd_pr__pfet_g5v0d10v5 w=12 l=0.5 nf=3 ad=2.9 as=2.9 pd=21.4 ps=21.4 $ gain 1.5, matches the pull-up
XNMD mr mr vss vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 nf=2 ad=1.74 as=1.74 pd=13.2 ps=13.2 $ small: fast mirror node
XNPD s2 mr vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5.4 l=0.5 nf=2 ad=1.57 as=1.57 pd=12 ps=12 $ 0.9 of the diode: offsets its higher Vds against the pull-up
.ends indrx130_gain
