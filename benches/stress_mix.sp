* indrx130 stress at the low end of vdd3: vdd3 ramps only to 3.0 V, vdd18 to the corner's value
.include ../rx/indrx130.sp
.include "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
.include stim/prbs300.inc

.param vdd3top=3.0
.include stress_body.inc
.end
