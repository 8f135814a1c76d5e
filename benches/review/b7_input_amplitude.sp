* B7: input stage alone against input amplitude, delay from the pins to s1p - s1n
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" ss
* corner ss_cold; run_cases.sh writes a copy per case
.param vsupply=3.0
.temp -40
.include ../../rx/indrx130_input.sp
.param cm=1.2 amp=0.1

vdd vdd3 0 {vsupply}
* unit bias diodes of the convention, 10 uA each
xbni vbni vbni 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
ibni vdd3 vbni 10u
xbpi vbpi vbpi vdd3 vdd3 sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
ibpi vbpi 0 10u

* isolated bits and runs of up to eight bits at 300 Mb/s, 150 ps edges; amp is the
* differential amplitude at the pins, through 50 ohm a leg into 100 ohm
Vsrcp srcp 0 pwl(0.0000n {cm+amp*-1} 10.0000n {cm+amp*-1} 10.1500n {cm+amp*1} 13.3333n {cm+amp*1} 13.4833n {cm+amp*-1} 16.6667n {cm+amp*-1} 16.8167n {cm+amp*1} 40.0000n {cm+amp*1} 40.1500n {cm+amp*-1} 43.3333n {cm+amp*-1} 43.4833n {cm+amp*1} 46.6667n {cm+amp*1} 46.8167n {cm+amp*-1} 70.0000n {cm+amp*-1} 70.1500n {cm+amp*1} 76.6667n {cm+amp*1} 76.8167n {cm+amp*-1} 83.3333n {cm+amp*-1} 83.4833n {cm+amp*1} 86.6667n {cm+amp*1} 86.8167n {cm+amp*-1} 90.0000n {cm+amp*-1})
Vsrcn srcn 0 pwl(0.0000n {cm-amp*-1} 10.0000n {cm-amp*-1} 10.1500n {cm-amp*1} 13.3333n {cm-amp*1} 13.4833n {cm-amp*-1} 16.6667n {cm-amp*-1} 16.8167n {cm-amp*1} 40.0000n {cm-amp*1} 40.1500n {cm-amp*-1} 43.3333n {cm-amp*-1} 43.4833n {cm-amp*1} 46.6667n {cm-amp*1} 46.8167n {cm-amp*-1} 70.0000n {cm-amp*-1} 70.1500n {cm-amp*1} 76.6667n {cm-amp*1} 76.8167n {cm-amp*-1} 83.3333n {cm-amp*-1} 83.4833n {cm-amp*1} 86.6667n {cm-amp*1} 86.8167n {cm-amp*-1} 90.0000n {cm-amp*-1})
rsp srcp inp 50
rsn srcn inn 50
rt inp inn 100
xinput inp inn s1p s1n icn icp vbni vbpi vdd3 0 indrx130_input
cs1p s1p 0 30f
cs1n s1n 0 30f

.tran 10p 90n 0 10p

.control
set num_threads=1
* legs stay within 0 to 2.4 V at every amplitude; the first edge, from the operating point, is left out
foreach cmv 030 120 210
 foreach ampv 100 200 450
  let cmnum = $cmv / 100
  let ampnum = $ampv / 1000
  alterparam cm=$&cmnum
  alterparam amp=$&ampnum
  reset
  run
  let vd = v(inp) - v(inn)
  let vs = v(s1p) - v(s1n)
  let dmax = 0
  let dmin = 1e9
  let k = 2
  while k le 10
    meas tran tin when vd=0 cross=$&k
    meas tran tout when vs=0 cross=$&k
    let d = (tout - tin) * 1e12
    if d gt dmax
      let dmax = d
    end
    if d lt dmin
      let dmin = d
    end
    let k = k + 1
  end
  let swing = vecmax(abs(vs))
  echo "cm{$cmv}_amp{$ampv}_tpd_min_ps = $&dmin"
  echo "cm{$cmv}_amp{$ampv}_tpd_max_ps = $&dmax"
  echo "cm{$cmv}_amp{$ampv}_swing_v = $&swing"
  destroy all
 end
end
.endc
.end
