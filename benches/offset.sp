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

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
* +-100 mV at the source is +-50 mV at the pins, six times the 8 mV sigma limit;
* 0.25 mV steps are 0.125 mV at the pins, and the crossing is interpolated
dc Vdiff -0.1 0.1 0.00025
wrdata offset_up.txt v(inp_cm005) v(inn_cm005) v(out_cm005) v(inp_cm120) v(inn_cm120) v(out_cm120) v(inp_cm235) v(inn_cm235) v(out_cm235)
dc Vdiff 0.1 -0.1 -0.00025
wrdata offset_down.txt v(inp_cm005) v(inn_cm005) v(out_cm005) v(inp_cm120) v(inn_cm120) v(out_cm120) v(inp_cm235) v(inn_cm235) v(out_cm235)
.endc
.end
