* indrx130 noise: noise of s1p - s1n at the balance point, and its slope through an input edge
.include ../rx/indrx130.sp
.include "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

* legs at 1.2 V for the operating point; one rising edge at 1 ns for the slope
Vsrcp srcp 0 dc 1.2 ac 1 pwl(0 1.1 1n 1.1 1.15n 1.3)
Vsrcn srcn 0 dc 1.2 pwl(0 1.3 1n 1.3 1.15n 1.1)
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

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
noise v(xrx.s1p, xrx.s1n) Vsrcp dec 20 1k 10g
setplot noise2
wrdata noise_total.txt onoise_total
save v(xrx.s1p) v(xrx.s1n)
tran 2p 4n
wrdata noise_tran.txt v(xrx.s1p) v(xrx.s1n)
.endc
.end
