* indrx130 amplitude: PRBS7 at 300 Mb/s at +-100, +-200 and +-450 mV, each at three common modes
.include ../rx/indrx130.sp
.include "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
.include stim/amplitude300.inc

Vvdd18 vdd18 0 {vdd18}
Vload vload 0 {vdd18}
Vpd pd 0 0

.tran 20p 483n 0 50p

.control
run
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata amplitude.txt v(inp_a100_cm0050) v(inn_a100_cm0050) v(out_a100_cm0050) v(inp_a100_cm1200) v(inn_a100_cm1200) v(out_a100_cm1200) v(inp_a100_cm2350) v(inn_a100_cm2350) v(out_a100_cm2350) v(inp_a200_cm0100) v(inn_a200_cm0100) v(out_a200_cm0100) v(inp_a200_cm1200) v(inn_a200_cm1200) v(out_a200_cm1200) v(inp_a200_cm2300) v(inn_a200_cm2300) v(out_a200_cm2300) v(inp_a450_cm0225) v(inn_a450_cm0225) v(out_a450_cm0225) v(inp_a450_cm1200) v(inn_a450_cm1200) v(out_a450_cm1200) v(inp_a450_cm2175) v(inn_a450_cm2175) v(out_a450_cm2175)
.endc
.end
