* indrx130_bias: bias lines from iref, with power-down
.subckt indrx130_bias iref pd pd3 hold vbni vbpi vbnd vbpd vbng vdd3 vdd18 vss

* pd level shifter
* pd = 0 with vdd18 off leaves both pull-downs off; the weak pull-up then sets the awake state.
XMSA a pd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide: overrides the weak latch side at 1.62 V gate drive
XMSW a pd vdd3 vdd3 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long: under 0.2 uA with pd high
XMSP1 a b vdd3 vdd3 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak latch side
XMSP2 b a vdd3 vdd3 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak latch side
XMSN3 b a vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ holds b low when vdd18 is off
* Gate on vdd18 and source on pd: on only while vdd18 is up and pd is low, so no vdd18 inverter is needed.
XMSB b vdd18 pd vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide: overrides the weak latch side
* Outputs are taken from b, whose fall at wake is driven by the strong pull-down.
XMIP1 pdb3 b vdd3 vdd3 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives six switch gates and the next inverter
XMIN1 pdb3 b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half the PMOS for a mid trip
XMIP2 pd3 pdb3 vdd3 vdd3 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives pd3 port and eight switch gates
XMIN2 pd3 pdb3 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half the PMOS for a mid trip

* vdd3-present detector on vdd18
* Xvref sits one PMOS drop under vdd18; Xvsense, a narrow long copy whose source is vdd3, needs
* vdd3 about 0.4 to 0.7 V above vdd18 to carry the same sink current (2.01 to 2.69 V in a DC sweep
* over the corners and vdd18 1.62 to 1.98 V). The two drops track in
* process and temperature, so the threshold follows vdd18. With vdd3 absent Xvsense is off and
* its sink holds sense at vss, so the flag reads absent on vdd18 alone. In power-down, when hold
* is up anyway, only the two long keep sinks stay on, so that no node floats.
* As vdd18 ramps, the long sinks' channels fill through sense faster than they conduct, and lift
* it to about 1 V, where the drain junction of Xvsense into its unpowered well holds it. So while
* vdd3 is under about half of vdd18, v3low turns on a short sink on sense, and absent is a NAND of
* sense and vdd3 that reads absent with vdd3 low, whatever sense holds. Both are off and draw no
* current with vdd3 in its range.
Xpdbp pdb pd vdd18 vdd18 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ pd inverted on vdd18, sink gates only
Xpdbn pdb pd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xvref vref vref vdd18 vdd18 sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ wide: drop near its threshold
Xvrefsink vref pdb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=8 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ about 2 uA
Xvrefkeep vref vdd18 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ matches Xvsensekeep
Xvsense sense vref vdd3 vdd3 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ narrow and long: sets the offset above vdd18
Xvsensesink sense pdb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=8 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ equal to the reference branch
Xvsensekeep sense vdd18 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ always on: sense never floats, in power-down too
Xv3lowp v3low vdd3 vdd18 vdd18 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ v3low = not vdd3, on vdd18
Xv3lown v3low vdd3 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xvsenselow sense v3low vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ short: drains the pumped charge, minimum: little load on sense
Xabsentp absent sense vdd18 vdd18 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ sense swings to vdd3, above this source
Xabsentq absent vdd3 vdd18 vdd18 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ absent while vdd3 is low
Xabsentn absent sense absentm vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum: sense is charged by a few uA
Xabsentm absentm vdd3 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ open while vdd3 is low

* hold = pd or absent, on vdd18
Xrunp1 runmid pd vdd18 vdd18 sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ run = NOR(pd, absent)
Xrunp2 run absent runmid vdd18 sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xrunn1 run pd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xrunn2 run absent vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xholdoutp hold run vdd18 vdd18 sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xholdoutn hold run vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* cascoded N master, always on
* iref keeps flowing in power-down, so the pin stays at its working voltage and the master needs no wake.
XMNM ng ng vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 nf=2 ad=2.32 as=2.32 pd=17.2 ps=17.2 $ two unit fingers at 20 uA
XMNC iref iref ng vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 nf=2 ad=2.32 as=2.32 pd=17.2 ps=17.2 $ cascode diode, unit density

* N lines: a follower matched to the cascode diode feeds a unit diode.
* Its source then settles where the master's lower diode sits; at wake its full gate drive charges the line.
XFNI fni iref vbni vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit finger: 10 uA at rest
XSNI fni pd3 vdd3 vdd3 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ supply switch, small drop at wake current
XDNI vbni vbni vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit diode of the convention
XCNI vbni pd3 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ power-down clamp

XFND fnd iref vbnd vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit finger: 10 uA at rest
XSND fnd pd3 vdd3 vdd3 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ supply switch, small drop at wake current
XDND vbnd vbnd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit diode of the convention
XCND vbnd pd3 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ power-down clamp

XFNG fng iref vbng vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit finger: 10 uA at rest
XSNG fng pd3 vdd3 vdd3 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ supply switch, small drop at wake current
XDNG vbng vbng vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit diode of the convention
XCNG vbng pd3 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ power-down clamp

* P line vbpi: cascoded N sink into P diode fingers
XOPI opi ng vss vss sky130_fd_pr__nfet_g5v0d10v5 w=12 l=1 nf=3 ad=2.9 as=2.9 pd=21.4 ps=21.4 $ three unit fingers: 30 uA for a faster final settle
XKPI kpi iref opi vss sky130_fd_pr__nfet_g5v0d10v5 w=12 l=1 nf=3 ad=2.9 as=2.9 pd=21.4 ps=21.4 $ cascode, matches the master
XWPI vbpi pdb3 kpi vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ branch switch
XDPI vbpi vbpi vdd3 vdd3 sky130_fd_pr__pfet_g5v0d10v5 w=24 l=1 nf=3 ad=5.8 as=5.8 pd=41.4 ps=41.4 $ three unit fingers at 30 uA
XCPI vbpi pdb3 vdd3 vdd3 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ power-down clamp
* wake booster: pulls vbpi down with 32 x (5 uA - sense current), off near the final value
XSEPI zpi vbpi vdd3 vdd3 sky130_fd_pr__pfet_g5v0d10v5 w=16 l=1 nf=2 ad=4.64 as=4.64 pd=33.2 ps=33.2 $ two unit fingers: trips at a quarter of its final current
XLPI lpi ng vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half finger: about 5 uA threshold
XLSPI zpi pdb3 lpi vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch
XZPI zpi zpi vdd3 vdd3 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ short: small node capacitance
XYPI wpi zpi vdd3 vdd3 sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ gain 4
XVPI wpi wpi vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ short: small node capacitance
XBPI vbpi wpi vss vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=0.5 nf=2 ad=4.64 as=4.64 pd=33.2 ps=33.2 $ gain 8
XRZPI zpi pdb3 vdd3 vdd3 sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ power-down clamp
XRWPI wpi pd3 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ power-down clamp

* P line vbpd: the same
XOPD opd ng vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 nf=2 ad=2.32 as=2.32 pd=17.2 ps=17.2 $ two unit fingers: 20 uA for a faster final settle
XKPD kpd iref opd vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 nf=2 ad=2.32 as=2.32 pd=17.2 ps=17.2 $ cascode, matches the master
XWPD vbpd pdb3 kpd vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ branch switch
XDPD vbpd vbpd vdd3 vdd3 sky130_fd_pr__pfet_g5v0d10v5 w=16 l=1 nf=2 ad=4.64 as=4.64 pd=33.2 ps=33.2 $ two unit fingers at 20 uA
XCPD vbpd pdb3 vdd3 vdd3 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ power-down clamp
XSEPD zpd vbpd vdd3 vdd3 sky130_fd_pr__pfet_g5v0d10v5 w=16 l=1 nf=2 ad=4.64 as=4.64 pd=33.2 ps=33.2 $ two unit fingers: trips at a quarter of its final current
XLPD lpd ng vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half finger: about 5 uA threshold
XLSPD zpd pdb3 lpd vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch
XZPD zpd zpd vdd3 vdd3 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ short: small node capacitance
XYPD wpd zpd vdd3 vdd3 sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ gain 4
XVPD wpd wpd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ short: small node capacitance
XBPD vbpd wpd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ gain 4: smaller line
XRZPD zpd pdb3 vdd3 vdd3 sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ power-down clamp
XRWPD wpd pd3 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ power-down clamp
.ends indrx130_bias
