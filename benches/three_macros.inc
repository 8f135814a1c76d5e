* indrx130 testbench fixture: three macros at common modes 0.05, 1.2 and 2.35 V, with source and load

* source: 50 ohm a leg, 100 ohm across the pins
Rsp_cm005 srcp_cm005 inp_cm005 50
Rsn_cm005 srcn_cm005 inn_cm005 50
Rterm_cm005 inp_cm005 inn_cm005 100
Rsp_cm120 srcp_cm120 inp_cm120 50
Rsn_cm120 srcn_cm120 inn_cm120 50
Rterm_cm120 inp_cm120 inn_cm120 100
Rsp_cm235 srcp_cm235 inp_cm235 50
Rsn_cm235 srcn_cm235 inn_cm235 50
Rterm_cm235 inp_cm235 inn_cm235 100

* supplies of each macro, iref off its own vdd3
Vvdd3_cm005 vdd3_cm005 0 {vdd}
Vvdd18_cm005 vdd18_cm005 0 {vdd18}
Iref_cm005 vdd3_cm005 iref_cm005 20u
Vvdd3_cm120 vdd3_cm120 0 {vdd}
Vvdd18_cm120 vdd18_cm120 0 {vdd18}
Iref_cm120 vdd3_cm120 iref_cm120 20u
Vvdd3_cm235 vdd3_cm235 0 {vdd}
Vvdd18_cm235 vdd18_cm235 0 {vdd18}
Iref_cm235 vdd3_cm235 iref_cm235 20u
Vpd pd 0 0

Xrx_cm005 inp_cm005 inn_cm005 out_cm005 pd iref_cm005 vdd3_cm005 vdd18_cm005 0 indrx130
Xrx_cm120 inp_cm120 inn_cm120 out_cm120 pd iref_cm120 vdd3_cm120 vdd18_cm120 0 indrx130
Xrx_cm235 inp_cm235 inn_cm235 out_cm235 pd iref_cm235 vdd3_cm235 vdd18_cm235 0 indrx130

* load: flop D pin on its own supply, and 20 um of wire
Vload vload 0 {vdd18}
Xflop_cm005 0 out_cm005 0 0 vload vload q_cm005 sky130_fd_sc_hd__dfxtp_1
Xflop_cm120 0 out_cm120 0 0 vload vload q_cm120 sky130_fd_sc_hd__dfxtp_1
Xflop_cm235 0 out_cm235 0 0 vload vload q_cm235 sky130_fd_sc_hd__dfxtp_1
Cwire_cm005 out_cm005 0 4f
Cwire_cm120 out_cm120 0 4f
Cwire_cm235 out_cm235 0 4f

.save v(inp_cm005) v(inn_cm005) v(out_cm005) i(vvdd3_cm005) i(vvdd18_cm005)
.save v(inp_cm120) v(inn_cm120) v(out_cm120) i(vvdd3_cm120) i(vvdd18_cm120)
.save v(inp_cm235) v(inn_cm235) v(out_cm235) i(vvdd3_cm235) i(vvdd18_cm235)
