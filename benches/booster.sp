* indrx130 booster: the wake boosters of the P bias lines, bias cell with the loads it drives
* Two copies of the bias cell, each loaded by an input stage and a detector, with the inputs held
* at the ends of the common-mode range. At 0.05 V the P pair carries the whole tail, the detector
* feeds its largest current into the P tail, and the tail's drain icp swings about 2 V while the
* stage and the detector wake, which couples into vbpi. At 2.35 V the P tail sits in triode with
* icp near vdd3, so its gate load is largest. Events, the same in both copies:
*   pd falls at 10 ns (wake step of both lines)
*   vbpi: a 150 uA, 2 ns current pulse into the line from 60 ns
*   vbpd: a 70 uA, 2 ns current pulse into the line from 100 ns
* Each pulse lifts its line by 0.42 to 0.57 V, about a third of its wake step, and turns its
* booster on: the sense node zp* falls 0.74 to 1.24 V.
.include ../rx/indrx130_bias.sp
.include ../rx/indrx130_input.sp
.include ../rx/indrx130_detect.sp

Vvdd3 vdd3 0 {vdd}
Vvdd18 vdd18 0 {vdd18}
Vpd pd 0 pwl(0 {vdd18} 9.95n {vdd18} 10.05n 0)

* inputs static, ±100 mV
Vinp_cm005 inp_cm005 0 0.10
Vinn_cm005 inn_cm005 0 0.00
Vinp_cm235 inp_cm235 0 2.40
Vinn_cm235 inn_cm235 0 2.30

* bias cell and its loads, iref off vdd3
Iref_cm005 vdd3 iref_cm005 20u
Xbias_cm005 iref_cm005 pd pd3_cm005 hold_cm005 vbni_cm005 vbpi_cm005 vbnd_cm005 vbpd_cm005 vbng_cm005 vdd3 vdd18 0 indrx130_bias
Xinput_cm005 inp_cm005 inn_cm005 s1p_cm005 s1n_cm005 icn_cm005 icp_cm005 vbni_cm005 vbpi_cm005 vdd3 0 indrx130_input
Xdetect_cm005 inp_cm005 inn_cm005 icn_cm005 icp_cm005 vbnd_cm005 vbpd_cm005 vdd3 0 indrx130_detect
Iref_cm235 vdd3 iref_cm235 20u
Xbias_cm235 iref_cm235 pd pd3_cm235 hold_cm235 vbni_cm235 vbpi_cm235 vbnd_cm235 vbpd_cm235 vbng_cm235 vdd3 vdd18 0 indrx130_bias
Xinput_cm235 inp_cm235 inn_cm235 s1p_cm235 s1n_cm235 icn_cm235 icp_cm235 vbni_cm235 vbpi_cm235 vdd3 0 indrx130_input
Xdetect_cm235 inp_cm235 inn_cm235 icn_cm235 icp_cm235 vbnd_cm235 vbpd_cm235 vdd3 0 indrx130_detect

* the lines that leave for the gain stage and shifter, which this bench leaves out, carry a wire's load
Cw_vbng_cm005 vbng_cm005 0 10f
Cw_pd3_cm005 pd3_cm005 0 8f
Cw_vbng_cm235 vbng_cm235 0 10f
Cw_pd3_cm235 pd3_cm235 0 8f

* disturbances: current pulled out of vdd3 into each settled line
Ipi_cm005 vdd3 vbpi_cm005 pwl(0 0 60n 0 60.1n 150u 62n 150u 62.1n 0)
Ipi_cm235 vdd3 vbpi_cm235 pwl(0 0 60n 0 60.1n 150u 62n 150u 62.1n 0)
Ipd_cm005 vdd3 vbpd_cm005 pwl(0 0 100n 0 100.1n 70u 102n 70u 102.1n 0)
Ipd_cm235 vdd3 vbpd_cm235 pwl(0 0 100n 0 100.1n 70u 102n 70u 102.1n 0)

.save v(pd) v(vbpi_cm005) v(vbpd_cm005) v(vbpi_cm235) v(vbpd_cm235)
.save v(xbias_cm005.zpi) v(xbias_cm005.zpd) v(xbias_cm235.zpi) v(xbias_cm235.zpd)
.tran 100p 140n 0 100p

.control
run
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata booster.txt v(pd) v(vbpi_cm005) v(vbpd_cm005) v(vbpi_cm235) v(vbpd_cm235) v(xbias_cm005.zpi) v(xbias_cm005.zpd) v(xbias_cm235.zpi) v(xbias_cm235.zpd)
.endc
.end
