* R1 review: indrx130_shift alone, core input high level and s2 to out delay

* case: ss_cold (ss, -40 C, 3.0 V, 1.62 V). Other cases: sf_cold (sf, -40, 3.0, 1.62),
* fs_hot (fs, 100, 3.0, 1.62), fs_cold (fs, -40, 3.0, 1.62). Edit these three lines.
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" ss
.temp -40
.param vdd3v=3.0 vdd18v=1.62

.include "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
.include "../../rx/indrx130_shift.sp"

.param iedge=200u
.csparam half3={vdd3v/2}
.csparam half18={vdd18v/2}

* supplies
Vdd3 vdd3 0 {vdd3v}
Vdd18 vdd18 0 {vdd18v}
Vflop vflop 0 {vdd18v}
Vdrive vdrive 0 {vdd3v}
Vpd pd 0 0
Vpd3 pd3 0 0

* Stand-in for the gain stage's output: a PMOS and an NMOS mirror of 200 uA,
* switched in turn, slew s2 at about 0.5 ns for 0 to 100 %.
Vtoggle toggle 0 PWL(0 0 3n 0 3.05n 1 6.3333n 1 6.3833n 0 9.6667n 0 9.7167n 1 13n 1 13.05n 0)
Ireferencep biasp 0 {iedge}
Xdiodep biasp biasp vdrive vdrive sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
Ireferencen vdrive biasn {iedge}
Xdioden biasn biasn 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
Bgatep drivep 0 V=v(vdrive)-(v(vdrive)-v(biasp))*v(toggle)
Bgaten driven 0 V=v(biasn)*(1-v(toggle))
Rgatep drivep gatep 1k
Rgaten driven gaten 1k
Xsourcep s2 gatep vdrive vdrive sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xsourcen s2 gaten 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
Cs2 s2 0 10f

Xshift s2 pd pd3 out vdd3 vdd18 0 indrx130_shift

* load: flop D pin on its own supply, 20 um of wire
Cwire out 0 4f
Xflop 0 out 0 0 vflop vflop q sky130_fd_sc_hd__dfxtp_1

.options method=gear
.control
set num_threads=1
tran 2p 16.5n
let tpd_rise_ns = -1
let tpd_fall_ns = -1
let core_input_high_v = -1
let shifted_high_v = -1
let supply_current_ma = -1
meas tran trise trig v(s2) val=$&half3 rise=2 targ v(out) val=$&half18 rise=2
meas tran tfall trig v(s2) val=$&half3 fall=2 targ v(out) val=$&half18 fall=2
meas tran vhigh avg v(xshift.buffered) from=15.8n to=16.3n
meas tran vshifted avg v(xshift.shifted) from=12.5n to=12.9n
let isum = -(vdd3#branch + vdd18#branch)
meas tran isupply avg isum from=6.3333n to=13n
let tpd_rise_ns = trise*1e9
let tpd_fall_ns = tfall*1e9
let core_input_high_v = vhigh
let shifted_high_v = vshifted
let supply_current_ma = isupply*1e3
print tpd_rise_ns tpd_fall_ns core_input_high_v shifted_high_v supply_current_ma
.endc
.end
