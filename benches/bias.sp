* indrx130 bias: wake of the bias cell alone, each line on the gate load that the blocks put on it

Vvdd3 vdd3 0 {vdd}
Vvdd18 vdd18 0 {vdd18}
Iref vdd3 iref 20u
* 250 ns of power-down, then released with a 100 ps edge
Vpd pd 0 pwl(0 {vdd18} 249.95n {vdd18} 250.05n 0)

Xbias iref pd pd3 hold vbni vbpi vbnd vbpd vbng vdd3 vdd18 0 indrx130_bias

* gate loads: N lines to vss, P lines to vdd3
Cvbni vbni 0 300f
Cvbpi vbpi vdd3 650f
Cvbnd vbnd 0 100f
Cvbpd vbpd vdd3 200f
Cvbng vbng 0 260f

.save v(pd) v(vdd3) v(vbni) v(vbpi) v(vbnd) v(vbpd) v(vbng)
.tran 20p 650n 0 100p

.control
run
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata bias.txt v(pd) v(vdd3) v(vbni) v(vbpi) v(vbnd) v(vbpd) v(vbng)
.endc
.end
