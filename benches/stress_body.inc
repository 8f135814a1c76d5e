* indrx130 stress fixture: two macros through both supply orders, data and a power-down pulse;
* the including deck sets vdd3top, the level vdd3 ramps to

* data at 1.2 V common mode to both macros
Rsp_a srcp_cm120 inp_a 50
Rsn_a srcn_cm120 inn_a 50
Rterm_a inp_a inn_a 100
Rsp_b srcp_cm120 inp_b 50
Rsn_b srcn_cm120 inn_b 50
Rterm_b inp_b inn_b 100

* macro a: vdd3 up first and down last
Vvdd3_a vdd3_a 0 pwl(0 0 5n 0 25n {vdd3top} 420n {vdd3top} 440n 0)
Vvdd18_a vdd18_a 0 pwl(0 0 45n 0 65n {vdd18} 380n {vdd18} 400n 0)
Vpd_a pd_a 0 pwl(0 0 250n 0 250.1n {vdd18} 300n {vdd18} 300.1n 0)
* the reference is an ideal 20 uA source that ramps with the supply it hangs from: a fixed
* source would drive iref 2.3 V above an unpowered vdd3
Iref_a vdd3_a iref_a pwl(0 0 5n 0 25n 20u 420n 20u 440n 0)
Xa inp_a inn_a out_a pd_a iref_a vdd3_a vdd18_a 0 indrx130
Xflop_a 0 out_a 0 0 vdd18_a vdd18_a q_a sky130_fd_sc_hd__dfxtp_1
Cwire_a out_a 0 4f

* macro b: vdd18 up first and down last
Vvdd3_b vdd3_b 0 pwl(0 0 45n 0 65n {vdd3top} 380n {vdd3top} 400n 0)
Vvdd18_b vdd18_b 0 pwl(0 0 5n 0 25n {vdd18} 420n {vdd18} 440n 0)
Vpd_b pd_b 0 pwl(0 0 250n 0 250.1n {vdd18} 300n {vdd18} 300.1n 0)
Iref_b vdd3_b iref_b pwl(0 0 45n 0 65n 20u 380n 20u 400n 0)
Xb inp_b inn_b out_b pd_b iref_b vdd3_b vdd18_b 0 indrx130
Xflop_b 0 out_b 0 0 vdd18_b vdd18_b q_b sky130_fd_sc_hd__dfxtp_1
Cwire_b out_b 0 4f

* every terminal of the core devices (the shifter's run inverter, NAND and output
* inverter, and the load flop through out), the supplies, and the hold flag
.save v(xa.xshift.shifted) v(xa.xshift.run) v(xa.xshift.nandmid) v(xa.xshift.buffered) v(out_a) v(vdd18_a) v(vdd3_a) v(xa.hold)
.save v(xb.xshift.shifted) v(xb.xshift.run) v(xb.xshift.nandmid) v(xb.xshift.buffered) v(out_b) v(vdd18_b) v(vdd3_b) v(xb.hold)
* 10 ps steps: at 20 ps the solver stalled on a data breakpoint at 98.67 ns
.tran 10p 460n 0 10p

.control
run
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata stress.txt v(xa.xshift.shifted) v(xa.xshift.run) v(xa.xshift.nandmid) v(xa.xshift.buffered) v(out_a) v(vdd18_a) v(vdd3_a) v(xa.hold) v(xb.xshift.shifted) v(xb.xshift.run) v(xb.xshift.nandmid) v(xb.xshift.buffered) v(out_b) v(vdd18_b) v(vdd3_b) v(xb.hold)
.endc
