* indrx130 cmstep: 300 Mb/s data while the common mode ramps 0.05 to 2.35 V and back in 5 ns
.include ../rx/indrx130.sp
.include "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
.include stim/cmstep300.inc

Rsp srcp inp 50
Rsn srcn inn 50
Rterm inp inn 100

Vvdd3 vdd3 0 {vdd}
Vvdd18 vdd18 0 {vdd18}
Iref vdd3 iref 20u
Vpd pd 0 0

Xrx inp inn out pd iref vdd3 vdd18 0 indrx130
Vload vload 0 {vdd18}
Xflop 0 out 0 0 vload vload q sky130_fd_sc_hd__dfxtp_1
Cwire out 0 4f

.save v(inp) v(inn) v(out)
.tran 10p 104n 0 25p

.control
run
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata cmstep.txt v(inp) v(inn) v(out)
.endc
.end
