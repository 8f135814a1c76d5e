* indrx130 stress: both supply orders, data and a power-down pulse, core device voltages
.include ../rx/indrx130.sp
.include "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
.include stim/prbs300.inc

* vdd3 ramps to the corner's value
.param vdd3top={vdd}
.include stress_body.inc
.end
