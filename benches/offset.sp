* indrx130 offset: DC sweep of the differential input in both directions at common modes 0.05, 1.2 and 2.35 V
.include ../rx/indrx130.sp
.include "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
.include three_macros.inc

* open-circuit legs: common mode plus and minus half the swept difference
Vdiff diff 0 0
Vcm_cm005 cm_cm005 0 0.05
Vcm_cm120 cm_cm120 0 1.2
Vcm_cm235 cm_cm235 0 2.35
Esp_cm005 srcp_cm005 cm_cm005 diff 0 0.5
Esn_cm005 srcn_cm005 cm_cm005 diff 0 -0.5
Esp_cm120 srcp_cm120 cm_cm120 diff 0 0.5
Esn_cm120 srcn_cm120 cm_cm120 diff 0 -0.5
Esp_cm235 srcp_cm235 cm_cm235 diff 0 0.5
Esn_cm235 srcn_cm235 cm_cm235 diff 0 -0.5

* The load flop's slave latch holds with CLK low and has no input in this bench. Left
* without a start value, the operating point can put it at its metastable point, after
* which every sweep point needs gmin stepping (seen at seed 3: hundreds of steppings;
* the sweep had not finished when stopped). A start value on the latch node puts it in a stable state.
.nodeset v(xflop_cm005.a_891_413#)=0 v(xflop_cm120.a_891_413#)=0 v(xflop_cm235.a_891_413#)=0

* mid-level of out, for the coarse sweeps' crossings
Vth th 0 {vdd18/2}
.save v(th)

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
* Each direction runs twice: a coarse sweep over +-100 mV at the source (+-50 mV at the
* pins, six times the 8 mV sigma limit) finds where each macro's out crosses mid-level,
* then a fine sweep in 0.25 mV steps (0.125 mV at the pins) spans those crossings with
* 4 mV to spare each side, and its crossings are the figures. A macro that never crosses
* fails its measure, which voids the run.
dc Vdiff -0.1 0.1 0.002
meas dc up005 when v(out_cm005)=v(th) rise=1
meas dc up120 when v(out_cm120)=v(th) rise=1
meas dc up235 when v(out_cm235)=v(th) rise=1
let upx = vector(3)
let upx[0] = up005
let upx[1] = up120
let upx[2] = up235
let uplo = vecmin(upx) - 0.004
let uphi = vecmax(upx) + 0.004
dc Vdiff $&uplo $&uphi 0.00025
wrdata offset_up.txt v(inp_cm005) v(inn_cm005) v(out_cm005) v(inp_cm120) v(inn_cm120) v(out_cm120) v(inp_cm235) v(inn_cm235) v(out_cm235)
dc Vdiff 0.1 -0.1 -0.002
meas dc dn005 when v(out_cm005)=v(th) fall=1
meas dc dn120 when v(out_cm120)=v(th) fall=1
meas dc dn235 when v(out_cm235)=v(th) fall=1
let dnx = vector(3)
let dnx[0] = dn005
let dnx[1] = dn120
let dnx[2] = dn235
let dnlo = vecmin(dnx) - 0.004
let dnhi = vecmax(dnx) + 0.004
dc Vdiff $&dnhi $&dnlo -0.00025
wrdata offset_down.txt v(inp_cm005) v(inn_cm005) v(out_cm005) v(inp_cm120) v(inn_cm120) v(out_cm120) v(inp_cm235) v(inn_cm235) v(out_cm235)
.endc
.end
