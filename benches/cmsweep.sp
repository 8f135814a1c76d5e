* indrx130 cmsweep: short PRBS7 at 300 Mb/s at sixteen static common modes from 0.05 to 2.35 V
.include ../rx/indrx130.sp
.include "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

* four common modes a run, chosen by the part that signoff sets
.param run_part = {part}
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
wrdata cmsweep.txt v(inp_slot1) v(inn_slot1) v(out_slot1) v(inp_slot2) v(inn_slot2) v(out_slot2) v(inp_slot3) v(inn_slot3) v(out_slot3) v(inp_slot4) v(inn_slot4) v(out_slot4)
.endc
.end
