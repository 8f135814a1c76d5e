* indrx130 cmsweep: short PRBS7 at 300 Mb/s at sixteen static common modes from 0.05 to 2.35 V
.include ../rx/indrx130.sp
.include "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
.include stim/cmsweep300.inc

Vvdd18 vdd18 0 {vdd18}
Vload vload 0 {vdd18}
Vpd pd 0 0

.tran 20p 113n 0 50p

.control
run
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata cmsweep.txt v(inp_cm005) v(inn_cm005) v(out_cm005) v(inp_cm030) v(inn_cm030) v(out_cm030) v(inp_cm060) v(inn_cm060) v(out_cm060) v(inp_cm090) v(inn_cm090) v(out_cm090) v(inp_cm100) v(inn_cm100) v(out_cm100) v(inp_cm110) v(inn_cm110) v(out_cm110) v(inp_cm120) v(inn_cm120) v(out_cm120) v(inp_cm130) v(inn_cm130) v(out_cm130) v(inp_cm140) v(inn_cm140) v(out_cm140) v(inp_cm150) v(inn_cm150) v(out_cm150) v(inp_cm160) v(inn_cm160) v(out_cm160) v(inp_cm170) v(inn_cm170) v(out_cm170) v(inp_cm180) v(inn_cm180) v(out_cm180) v(inp_cm190) v(inn_cm190) v(out_cm190) v(inp_cm210) v(inn_cm210) v(out_cm210) v(inp_cm235) v(inn_cm235) v(out_cm235)
.endc
.end
