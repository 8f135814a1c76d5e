* indrx130 model bench: block fixtures for the characterisation

* front end: input stage and detector, loaded by the gain stage, which is loaded by the shifter
* Each bias line comes from an ideal 10 uA source into one unit diode of the bias convention, so
* the fixture holds the blocks to their own interface and not to the bias block or the top cell.
.subckt model_front inp inn s1p s1n s2 vdd3 vdd18 vss
Ibni vdd3 vbni 10u
Xdni vbni vbni vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58      $ unit N diode
Ibnd vdd3 vbnd 10u
Xdnd vbnd vbnd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58      $ unit N diode
Ibng vdd3 vbng 10u
Xdng vbng vbng vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58      $ unit N diode
Ibpi vbpi vss 10u
Xdpi vbpi vbpi vdd3 vdd3 sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ unit P diode
Ibpd vbpd vss 10u
Xdpd vbpd vbpd vdd3 vdd3 sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ unit P diode

Xinput inp inn s1p s1n icn icp vbni vbpi vdd3 vss indrx130_input
Xdetect inp inn icn icp vbnd vbpd vdd3 vss indrx130_detect
Xgain s1p s1n s2 vbng vdd3 vss indrx130_gain

* the shifter as the gain stage's load, awake, as in the top cell
Xshift s2 vss vss out vdd3 vdd18 vss indrx130_shift
Cout out vss 6f
.ends model_front

* shifter: s2 ramped from vss to vdd3 and back by a scaled unit wave, out into the flop and wire
.subckt model_shift unit s2 out vdd3 vdd18 vload vss
Edrive drive vss unit vss {vdd}
Rdrive drive s2 1k
Xshift s2 vss vss out vdd3 vdd18 vss indrx130_shift
Xflop vss out vss vss vload vload q sky130_fd_sc_hd__dfxtp_1
Cwire out vss 4f
.ends model_shift
