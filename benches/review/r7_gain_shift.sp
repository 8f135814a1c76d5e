* R7: gain stage and shifter alone, tPLH and tPHL from the s1 crossing to out
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
* corner tt; run_cases.sh writes a copy per case
.temp 27
.param vdd3v=3.3 vdd18v=1.8
.include "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
.include ../../rx/indrx130_input.sp
.include ../../rx/indrx130_detect.sp
.include ../../rx/indrx130_gain.sp
.include ../../rx/indrx130_shift.sp
.param amp=0.25 rsource=1.1k
.csparam half18={vdd18v/2}

* supplies
Vdd3 vdd3 0 {vdd3v}
Vdd18 vdd18 0 {vdd18v}
Vflop vflop 0 {vdd18v}

* unit bias diodes of the convention, 10 uA each
xbni vbni vbni 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
ibni vdd3 vbni 10u
xbnd vbnd vbnd 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
ibnd vdd3 vbnd 10u
xbng vbng vbng 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
ibng vdd3 vbng 10u
xbpi vbpi vbpi vdd3 vdd3 sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
ibpi vbpi 0 10u
xbpd vbpd vbpd vdd3 vdd3 sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
ibpd vbpd 0 10u

* s1 common mode: the input stage and detector at balance, 1.2 V at both pins, unloaded
vcm cm 0 1.2
xinput cm cm rs1p rs1n icn icp vbni vbpi vdd3 0 indrx130_input
xdetect cm cm icn icp vbnd vbpd vdd3 0 indrx130_detect
Bs1cm s1cm 0 V=(v(rs1p)+v(rs1n))/2

* s1p - s1n: bits 01010101 1100 111000 then eight ones, eight zeros and 1010 at 300 Mb/s,
* 150 ps edges, each leg through rsource, the s1 node resistance (0.86 to 1.34 kOhm in R5)
Vdiff diff 0 pwl(0.0000n {-amp} 5.0000n {-amp} 5.1500n {amp} 8.3333n {amp} 8.4833n {-amp} 11.6667n {-amp} 11.8167n {amp} 15.0000n {amp} 15.1500n {-amp} 18.3333n {-amp} 18.4833n {amp} 21.6667n {amp} 21.8167n {-amp} 25.0000n {-amp} 25.1500n {amp} 35.0000n {amp} 35.1500n {-amp} 41.6667n {-amp} 41.8167n {amp} 51.6667n {amp} 51.8167n {-amp} 61.6667n {-amp} 61.8167n {amp} 88.3333n {amp} 88.4833n {-amp} 115.0000n {-amp} 115.1500n {amp} 118.3333n {amp} 118.4833n {-amp} 121.6667n {-amp} 121.8167n {amp} 125.0000n {amp} 125.1500n {-amp} 133.3333n {-amp})
Bsrcp srcp 0 V=v(s1cm)+v(diff)/2
Bsrcn srcn 0 V=v(s1cm)-v(diff)/2
Rsp srcp s1p {rsource}
Rsn srcn s1n {rsource}

xgain s1p s1n s2 vbng vdd3 0 indrx130_gain
Cw_s2 s2 0 4f
Xshift s2 0 0 out vdd3 vdd18 0 indrx130_shift

* load: flop D pin on its own supply, 20 um of wire
Cwire out 0 4f
Xflop 0 out 0 0 vflop vflop q sky130_fd_sc_hd__dfxtp_1

.save v(s1p) v(s1n) v(out) v(s1cm) v(s2)
.tran 10p 133n 0 10p

.control
set num_threads=1
run
* Edges are paired by count: s1 and out must cross their levels equally often, eight rises
* and eight falls; the first of each, from the operating point, is left out.
let s1d = v(s1p) - v(s1n)
let vo = v(out) - $&half18
let n = length(s1d)
let s1high = s1d gt 0
let outhigh = vo gt 0
let s1edges = mean(abs(s1high[1,n-1] - s1high[0,n-2])) * (n - 1)
let outedges = mean(abs(outhigh[1,n-1] - outhigh[0,n-2])) * (n - 1)
let ok = 1
if s1edges ne 16
  echo "r7: s1 crosses $&s1edges times, not 16"
  let ok = 0
end
if outedges ne s1edges
  echo "r7: out crosses $&outedges times, s1 $&s1edges"
  let ok = 0
end
let bit = 10n / 3
let sumr = 0
let sumf = 0
let maxr = 0
let minr = 1
let maxf = 0
let minf = 1
let k = 2
while k le 8
  let tin = -1
  let tout = -1
  meas tran tin when s1d=0 rise=$&k
  meas tran tout when v(out)=$&half18 rise=$&k
  let d = tout - tin
  if tin lt 0 or tout lt 0 or d le 0 or d ge bit
    echo "r7: rise $&k reads $&d s"
    let ok = 0
  end
  let sumr = sumr + d
  let maxr = max(maxr, d)
  let minr = min(minr, d)
  let tin = -1
  let tout = -1
  meas tran tin when s1d=0 fall=$&k
  meas tran tout when v(out)=$&half18 fall=$&k
  let d = tout - tin
  if tin lt 0 or tout lt 0 or d le 0 or d ge bit
    echo "r7: fall $&k reads $&d s"
    let ok = 0
  end
  let sumf = sumf + d
  let maxf = max(maxf, d)
  let minf = min(minf, d)
  let k = k + 1
end
let s1cm_v = v(s1cm)[0]
let tplh_ps = sumr / 7 * 1e12
let tphl_ps = sumf / 7 * 1e12
let pwd_ps = tplh_ps - tphl_ps
let tplh_range_ps = (maxr - minr) * 1e12
let tphl_range_ps = (maxf - minf) * 1e12
if ok eq 1
  print s1cm_v tplh_ps tphl_ps pwd_ps tplh_range_ps tphl_range_ps
else
  echo "r7: no figure"
end
.endc
.end
