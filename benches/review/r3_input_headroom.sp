* R3: input stage and detector headroom at the three common modes
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" fs
* corner fs_hot; for sf_cold or ss_cold change the section above, vsupply to 3.0 and .temp to -40
.param vsupply=3.0
.temp 100
.include ../../rx/indrx130_input.sp
.include ../../rx/indrx130_detect.sp

vdd vdd3 0 {vsupply}
* unit bias diodes of the convention, 10 uA each
xbni vbni vbni 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
ibni vdd3 vbni 10u
xbnd vbnd vbnd 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
ibnd vdd3 vbnd 10u
xbpi vbpi vbpi vdd3 vdd3 sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
ibpi vbpi 0 10u
xbpd vbpd vbpd vdd3 vdd3 sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
ibpd vbpd 0 10u

vinp inp 0 0.1
vinn inn 0 0.0
xinput inp inn s1p s1n icn icp vbni vbpi vdd3 0 indrx130_input
xdetect inp inn icn icp vbnd vbpd vdd3 0 indrx130_detect

.control
set num_threads=1
* saturation margin is |vds| - |vdsat|; a1 is d(s1p-s1n)/d(inp-inn); gm is the pairs' transconductance;
* ratio is a mirror's output current over its diode's (xm1/xd1, xm2/xd2); a1 is taken at the
* 0.1 V differential of the headroom case, a1_balanced with both legs at the common mode
alter vinp dc=0.1
alter vinn dc=0.0
op
let cm005_xn1_margin = abs(@m.xinput.xn1.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.xinput.xn1.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
let cm005_xn2_margin = abs(@m.xinput.xn2.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.xinput.xn2.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
let cm005_xp1_margin = abs(@m.xinput.xp1.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xinput.xp1.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
let cm005_xp2_margin = abs(@m.xinput.xp2.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xinput.xp2.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
let cm005_xrn1_margin = abs(@m.xdetect.xrn1.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.xdetect.xrn1.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
let cm005_xrn2_margin = abs(@m.xdetect.xrn2.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.xdetect.xrn2.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
let cm005_xrp1_margin = abs(@m.xdetect.xrp1.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xdetect.xrp1.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
let cm005_xrp2_margin = abs(@m.xdetect.xrp2.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xdetect.xrp2.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
let cm005_gm = (@m.xinput.xn1.msky130_fd_pr__nfet_g5v0d10v5[gm] + @m.xinput.xn2.msky130_fd_pr__nfet_g5v0d10v5[gm] + @m.xinput.xp1.msky130_fd_pr__pfet_g5v0d10v5[gm] + @m.xinput.xp2.msky130_fd_pr__pfet_g5v0d10v5[gm])/2
let cm005_icompp = abs(@m.xdetect.xcompp.msky130_fd_pr__pfet_g5v0d10v5[id])
let cm005_icompn = abs(@m.xdetect.xcompn.msky130_fd_pr__nfet_g5v0d10v5[id])
let cm005_ratio1 = @m.xinput.xm1.msky130_fd_pr__nfet_g5v0d10v5[id] / @m.xinput.xd1.msky130_fd_pr__nfet_g5v0d10v5[id]
let cm005_ratio2 = @m.xinput.xm2.msky130_fd_pr__nfet_g5v0d10v5[id] / @m.xinput.xd2.msky130_fd_pr__nfet_g5v0d10v5[id]
let cm005_xd1_ua = @m.xinput.xd1.msky130_fd_pr__nfet_g5v0d10v5[id] * 1e6
let cm005_xd2_ua = @m.xinput.xd2.msky130_fd_pr__nfet_g5v0d10v5[id] * 1e6
print cm005_ratio1 cm005_ratio2 cm005_xd1_ua cm005_xd2_ua
print cm005_xn1_margin cm005_xn2_margin cm005_xp1_margin cm005_xp2_margin cm005_xrn1_margin cm005_xrn2_margin cm005_xrp1_margin cm005_xrp2_margin cm005_gm cm005_icompp cm005_icompn
dc vinp 0.1 0.10200000000000001 0.002
let cm005_a1 = (v(s1p)[1] - v(s1n)[1] - v(s1p)[0] + v(s1n)[0])/0.002
print cm005_a1
alter vinn dc=0.05
dc vinp 0.05 0.052 0.002
let cm005_a1_balanced = (v(s1p)[1] - v(s1n)[1] - v(s1p)[0] + v(s1n)[0])/0.002
print cm005_a1_balanced
alter vinp dc=1.25
alter vinn dc=1.15
op
let cm120_xn1_margin = abs(@m.xinput.xn1.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.xinput.xn1.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
let cm120_xn2_margin = abs(@m.xinput.xn2.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.xinput.xn2.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
let cm120_xp1_margin = abs(@m.xinput.xp1.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xinput.xp1.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
let cm120_xp2_margin = abs(@m.xinput.xp2.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xinput.xp2.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
let cm120_xrn1_margin = abs(@m.xdetect.xrn1.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.xdetect.xrn1.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
let cm120_xrn2_margin = abs(@m.xdetect.xrn2.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.xdetect.xrn2.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
let cm120_xrp1_margin = abs(@m.xdetect.xrp1.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xdetect.xrp1.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
let cm120_xrp2_margin = abs(@m.xdetect.xrp2.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xdetect.xrp2.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
let cm120_gm = (@m.xinput.xn1.msky130_fd_pr__nfet_g5v0d10v5[gm] + @m.xinput.xn2.msky130_fd_pr__nfet_g5v0d10v5[gm] + @m.xinput.xp1.msky130_fd_pr__pfet_g5v0d10v5[gm] + @m.xinput.xp2.msky130_fd_pr__pfet_g5v0d10v5[gm])/2
let cm120_icompp = abs(@m.xdetect.xcompp.msky130_fd_pr__pfet_g5v0d10v5[id])
let cm120_icompn = abs(@m.xdetect.xcompn.msky130_fd_pr__nfet_g5v0d10v5[id])
let cm120_ratio1 = @m.xinput.xm1.msky130_fd_pr__nfet_g5v0d10v5[id] / @m.xinput.xd1.msky130_fd_pr__nfet_g5v0d10v5[id]
let cm120_ratio2 = @m.xinput.xm2.msky130_fd_pr__nfet_g5v0d10v5[id] / @m.xinput.xd2.msky130_fd_pr__nfet_g5v0d10v5[id]
let cm120_xd1_ua = @m.xinput.xd1.msky130_fd_pr__nfet_g5v0d10v5[id] * 1e6
let cm120_xd2_ua = @m.xinput.xd2.msky130_fd_pr__nfet_g5v0d10v5[id] * 1e6
print cm120_ratio1 cm120_ratio2 cm120_xd1_ua cm120_xd2_ua
print cm120_xn1_margin cm120_xn2_margin cm120_xp1_margin cm120_xp2_margin cm120_xrn1_margin cm120_xrn2_margin cm120_xrp1_margin cm120_xrp2_margin cm120_gm cm120_icompp cm120_icompn
dc vinp 1.25 1.252 0.002
let cm120_a1 = (v(s1p)[1] - v(s1n)[1] - v(s1p)[0] + v(s1n)[0])/0.002
print cm120_a1
alter vinn dc=1.2
dc vinp 1.2 1.202 0.002
let cm120_a1_balanced = (v(s1p)[1] - v(s1n)[1] - v(s1p)[0] + v(s1n)[0])/0.002
print cm120_a1_balanced
alter vinp dc=2.4
alter vinn dc=2.3
op
let cm235_xn1_margin = abs(@m.xinput.xn1.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.xinput.xn1.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
let cm235_xn2_margin = abs(@m.xinput.xn2.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.xinput.xn2.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
let cm235_xp1_margin = abs(@m.xinput.xp1.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xinput.xp1.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
let cm235_xp2_margin = abs(@m.xinput.xp2.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xinput.xp2.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
let cm235_xrn1_margin = abs(@m.xdetect.xrn1.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.xdetect.xrn1.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
let cm235_xrn2_margin = abs(@m.xdetect.xrn2.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.xdetect.xrn2.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
let cm235_xrp1_margin = abs(@m.xdetect.xrp1.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xdetect.xrp1.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
let cm235_xrp2_margin = abs(@m.xdetect.xrp2.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xdetect.xrp2.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
let cm235_gm = (@m.xinput.xn1.msky130_fd_pr__nfet_g5v0d10v5[gm] + @m.xinput.xn2.msky130_fd_pr__nfet_g5v0d10v5[gm] + @m.xinput.xp1.msky130_fd_pr__pfet_g5v0d10v5[gm] + @m.xinput.xp2.msky130_fd_pr__pfet_g5v0d10v5[gm])/2
let cm235_icompp = abs(@m.xdetect.xcompp.msky130_fd_pr__pfet_g5v0d10v5[id])
let cm235_icompn = abs(@m.xdetect.xcompn.msky130_fd_pr__nfet_g5v0d10v5[id])
let cm235_ratio1 = @m.xinput.xm1.msky130_fd_pr__nfet_g5v0d10v5[id] / @m.xinput.xd1.msky130_fd_pr__nfet_g5v0d10v5[id]
let cm235_ratio2 = @m.xinput.xm2.msky130_fd_pr__nfet_g5v0d10v5[id] / @m.xinput.xd2.msky130_fd_pr__nfet_g5v0d10v5[id]
let cm235_xd1_ua = @m.xinput.xd1.msky130_fd_pr__nfet_g5v0d10v5[id] * 1e6
let cm235_xd2_ua = @m.xinput.xd2.msky130_fd_pr__nfet_g5v0d10v5[id] * 1e6
print cm235_ratio1 cm235_ratio2 cm235_xd1_ua cm235_xd2_ua
print cm235_xn1_margin cm235_xn2_margin cm235_xp1_margin cm235_xp2_margin cm235_xrn1_margin cm235_xrn2_margin cm235_xrp1_margin cm235_xrp2_margin cm235_gm cm235_icompp cm235_icompn
dc vinp 2.4 2.4019999999999997 0.002
let cm235_a1 = (v(s1p)[1] - v(s1n)[1] - v(s1p)[0] + v(s1n)[0])/0.002
print cm235_a1
alter vinn dc=2.35
dc vinp 2.35 2.352 0.002
let cm235_a1_balanced = (v(s1p)[1] - v(s1n)[1] - v(s1p)[0] + v(s1n)[0])/0.002
print cm235_a1_balanced
.endc
.end
