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

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
dc Vdiff -0.12 0.12 0.0002
wrdata offset_up.txt v(inp_cm005) v(inn_cm005) v(out_cm005) v(inp_cm120) v(inn_cm120) v(out_cm120) v(inp_cm235) v(inn_cm235) v(out_cm235)
dc Vdiff 0.12 -0.12 -0.0002
wrdata offset_down.txt v(inp_cm005) v(inn_cm005) v(out_cm005) v(inp_cm120) v(inn_cm120) v(out_cm120) v(inp_cm235) v(inn_cm235) v(out_cm235)
.endc
.end
