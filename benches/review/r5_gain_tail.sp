* R5: gain stage tail headroom at the three common modes, input stage and detector ahead of it
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" ss
* corner ss_cold; run_cases.sh writes a copy per case
.param vsupply=3.0
.temp -40
.include ../../rx/indrx130_input.sp
.include ../../rx/indrx130_detect.sp
.include ../../rx/indrx130_gain.sp

vdd vdd3 0 {vsupply}
* unit bias diodes of the convention, 10 uA each
xbni vbni vbni 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
ibni vdd3 vbni 10u
xbnd vbnd vbnd 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
ibnd vdd3 vbnd 10u
xbng vbng vbng 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
ibng vdd3 vbng 10u
xbpi vbpi vbpi vdd3 vdd3 sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
ibpi vbpi 0 10u
xbpd vbpd vbpd vdd3 vdd3 sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
ibpd vbpd 0 10u

vinp inp 0 0.1
vinn inn 0 0.0
xinput inp inn s1p s1n icn icp vbni vbpi vdd3 0 indrx130_input
xdetect inp inn icn icp vbnd vbpd vdd3 0 indrx130_detect
xgain s1p s1n s2 vbng vdd3 0 indrx130_gain
cs2 s2 0 10f

.control
set num_threads=1
* Each common mode is taken with 0.1 V differential (d100, legs as in R3) and balanced (d000).
* tail_vds is the gain tail's drain, tail_margin its Vds - Vdsat, tail_ua its current; s1cm is
* the mean of s1p and s1n, and s1_rout_kohm the differential half-circuit's resistance at s1p:
* 1/(load gm + gds - cross-coupled gm + the gds of the N pair and mirror cascode drains on s1p).
foreach cmv 005 120 235
  foreach dmv 100 000
    let vp = $cmv / 100 + $dmv / 2000
    let vn = $cmv / 100 - $dmv / 2000
    alter vinp dc=$&vp
    alter vinn dc=$&vn
    let tail_vds = -1
    let tail_margin = -1
    let tail_ua = -1
    let s1cm = -1
    let s1_rout_kohm = -1
    op
    let tail_vds = @m.xgain.xtail.msky130_fd_pr__nfet_g5v0d10v5[vds]
    let tail_margin = tail_vds - @m.xgain.xtail.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
    let tail_ua = @m.xgain.xtail.msky130_fd_pr__nfet_g5v0d10v5[id] * 1e6
    let s1cm = (v(s1p) + v(s1n)) / 2
    let gload = @m.xinput.xl2.msky130_fd_pr__pfet_g5v0d10v5[gm] + @m.xinput.xl2.msky130_fd_pr__pfet_g5v0d10v5[gds]
    let gcross = @m.xinput.xx2.msky130_fd_pr__nfet_g5v0d10v5[gm] - @m.xinput.xx2.msky130_fd_pr__nfet_g5v0d10v5[gds]
    let gother = @m.xinput.xn2.msky130_fd_pr__nfet_g5v0d10v5[gds] + @m.xinput.xc1.msky130_fd_pr__nfet_g5v0d10v5[gds]
    let s1_rout_kohm = 1e-3 / (gload - gcross + gother)
    echo "cm{$cmv}_d{$dmv}_tail_vds = $&tail_vds"
    echo "cm{$cmv}_d{$dmv}_tail_margin = $&tail_margin"
    echo "cm{$cmv}_d{$dmv}_tail_ua = $&tail_ua"
    echo "cm{$cmv}_d{$dmv}_s1cm = $&s1cm"
    echo "cm{$cmv}_d{$dmv}_s1_rout_kohm = $&s1_rout_kohm"
  end
end
.endc
.end
