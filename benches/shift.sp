* indrx130 shift: the level shifter alone through data and hold edges, core device voltages
.include ../rx/indrx130_shift.sp
.include "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
.include stim/shift300.inc

Vvdd3 vdd3 0 {vdd}
Vvdd18 vdd18 0 {vdd18}

* s2 through 1 kohm from a source between vss and vdd3; hold on vdd18 and pd3 on vdd3, from the
* unit sources of the stimulus file
Esource source 0 data 0 {vdd}
Rsource source s2 1k
Ehold hold 0 holdunit 0 {vdd18}
Epd3 pd3 0 pd3unit 0 {vdd}

Xshift s2 hold pd3 out vdd3 vdd18 0 indrx130_shift

* load: a flop D pin on the same vdd18 and 20 um of wire
Xflop 0 out 0 0 vdd18 vdd18 q sky130_fd_sc_hd__dfxtp_1
Cwire out 0 4f

* every terminal of the core devices: the run inverter, the NAND, the output inverter, and the
* load flop through out
.save v(xshift.shifted) v(xshift.run) v(hold) v(xshift.nandmid) v(xshift.buffered) v(out) v(vdd18)
.tran 10p 426n 0 10p

.control
run
* out must follow the data and stay low in hold: a dead or stuck shifter writes no waveform,
* so the measurement fails
let high = v(out) gt v(vdd18) / 2
let n = length(high)
let edges = mean(abs(high[1,n-1] - high[0,n-2])) * (n - 1)
if abs(edges - $&out_edges) gt 0.5
  echo "shift: out makes $&edges edges, the data $&out_edges"
else
  set wr_singlescale
  set wr_vecnames
  option numdgt=7
  wrdata stress.txt v(xshift.shifted) v(xshift.run) v(hold) v(xshift.nandmid) v(xshift.buffered) v(out) v(vdd18)
end
.endc
.end
