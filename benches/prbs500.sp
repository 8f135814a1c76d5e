* indrx130 prbs500: PRBS7 at 500 Mb/s at common modes 0.05, 1.2 and 2.35 V
.include ../rx/indrx130.sp
.include "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
.include three_macros.inc
.include stim/prbs500.inc

.tran 20p 293n 0 40p

.control
run
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata prbs500.txt v(inp_cm005) v(inn_cm005) v(out_cm005) i(vvdd3_cm005) i(vvdd18_cm005) v(inp_cm120) v(inn_cm120) v(out_cm120) i(vvdd3_cm120) i(vvdd18_cm120) v(inp_cm235) v(inn_cm235) v(out_cm235) i(vvdd3_cm235) i(vvdd18_cm235)
.endc
.end
