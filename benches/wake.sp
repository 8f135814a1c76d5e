* indrx130 wake: 1010 through power-down and for 120 ns after its release, then PRBS7
.include ../rx/indrx130.sp
.include "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
.include stim/wake300.inc

Rsp srcp inp 50
Rsn srcn inn 50
Rterm inp inn 100

Vvdd3 vdd3 0 {vdd}
Vvdd18 vdd18 0 {vdd18}
Iref vdd3 iref 20u
* released at 20 ns with a 100 ps edge
Vpd pd 0 pwl(0 {vdd18} 19.95n {vdd18} 20.05n 0)

Xrx inp inn out pd iref vdd3 vdd18 0 indrx130
Vload vload 0 {vdd18}
Xflop 0 out 0 0 vload vload q sky130_fd_sc_hd__dfxtp_1
Cwire out 0 4f

.save v(inp) v(inn) v(out) v(pd) v(iref) i(vvdd3) i(vvdd18)
.save v(xrx.vbni) v(xrx.vbpi) v(xrx.vbnd) v(xrx.vbpd) v(xrx.vbng)
.tran 20p 574n 0 50p

.control
run
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata wake.txt v(inp) v(inn) v(out) v(pd) v(iref) i(vvdd3) i(vvdd18) v(xrx.vbni) v(xrx.vbpi) v(xrx.vbnd) v(xrx.vbpd) v(xrx.vbng)
.endc
.end
