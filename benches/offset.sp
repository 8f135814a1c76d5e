* indrx130 offset: slow ramps of the differential input in both directions at common modes 0.05, 1.2 and 2.35 V
* A DC sweep is not used: in the ngspice mode of the sign-off runs (ngbehavior=hsa) every
* DC point of the cascoded input mirrors needs gmin stepping, 230 to 700 s a sample, where
* a transient from one operating point takes seconds. The figures of the two agree within
* the DC sweep's 0.125 mV step (sample 1 at tt: -9.69/-3.56/1.94 mV against -9.64/-3.56/1.95 mV).
.include ../rx/indrx130.sp
.include "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
.include three_macros.inc

* open-circuit legs: common mode plus and minus half the ramped difference. The ramp runs
* over +-100 mV at the source (+-50 mV at the pins, six times the 8 mV sigma limit) in 4 us:
* 25 uV/ns at the pins, so a 2 ns delay lags the trip by 50 uV, the same each way; the
* offset is the mean of both directions and the lag cancels, while the printed hysteresis
* holds it. A macro whose out never crosses fails its measure, which voids the run.
.param dir=1
Vdiff diff 0 pwl(0 {-0.1*dir} 4u {0.1*dir})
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
* which the operating point needs hundreds of gmin steppings (seen at seed 3 with the DC
* sweep of the first cut). A start value on the latch node puts it in a stable state.
.nodeset v(xflop_cm005.a_891_413#)=0 v(xflop_cm120.a_891_413#)=0 v(xflop_cm235.a_891_413#)=0
.save v(diff)
.control
set wr_singlescale
set wr_vecnames
* ten digits: the first time step moves the pins by under 1 uV, which seven digits at
* 1.2 V do not resolve, and the measure needs a strictly monotonic differential
option numdgt=10
* the step is held to 5 ns (125 uV at the pins) so that the crossing is interpolated finely;
* the second direction re-reads the netlist with the ramp reversed
tran 1n 4u 0 5n
wrdata offset_up.txt v(diff) v(inp_cm005) v(inn_cm005) v(out_cm005) v(inp_cm120) v(inn_cm120) v(out_cm120) v(inp_cm235) v(inn_cm235) v(out_cm235)
alterparam dir=-1
reset
tran 1n 4u 0 5n
wrdata offset_down.txt v(diff) v(inp_cm005) v(inn_cm005) v(out_cm005) v(inp_cm120) v(inn_cm120) v(out_cm120) v(inp_cm235) v(inn_cm235) v(out_cm235)
.endc
.end
