* pair, schematic
.subckt pair a b g1 g2 tail vss
xa a g1 tail vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=2
xb b g2 tail vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=2
.ends pair
