* two-finger pair and a dummy, one finger a device, as Magic extracts them
.subckt pair vss a b g1 g2 tail
X0 a g1 tail vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.6 pd=5 as=0.3 ps=3 w=2 l=0.5
X1 tail g1 a vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.4 pd=4 as=0.2 ps=2 w=2 l=0.5
X2 b g2 tail vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.3 pd=3 as=0.3 ps=3 w=2 l=0.5
X3 b g2 tail vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.3 pd=3 as=0.3 ps=3 w=2 l=0.5
X4 vss vss vss vss sky130_fd_pr__nfet_g5v0d10v5 ad=9 pd=60 as=0.3 ps=3 w=2 l=0.5
C0 a vss 1.5f
C1 b vss 2.5f
.ends
