# Design failures

Each failure met while building indrx130, with its cause and its fix. Figures are from the schematic at the corner named; the run that gave them is named beside them. Where a note gives no figure for what was seen, the failing run's figures were not kept.

## Circuits

### P bias lines woke too slowly
- Seen: in the wake bench, the P lines vbpi and vbpd settled after pd fell much later than the N lines (no figure kept). Each is a large PMOS diode charged from vdd3's side by a 20 to 30 uA branch, and the last part of the settle runs on a shrinking overdrive.
- Cause: a diode-connected line charged by its own final current slows down as it nears its value.
- Fix: a wake booster on each P line (`indrx130_bias`, devices XSEP*, XLP*, XZP*, XYP*, XVP*, XBP*): a sense finger compares the line's current with about 5 uA and, while it is below, pulls the line down through a gain of 32; near the final value it turns itself off. With it, wake reads 3.42 ns at tt (`signoff sim signoff/indrx130.toml wake --corner tt`, schematic).

### pd3 came from the weak side of the level-shifting latch
- Seen: the shifted power-down signal pd3 followed pd's fall slowly, so the bias branches were released late.
- Cause: pd3 was taken from the latch side pulled up by a weak PMOS (l = 2 um).
- Fix: pd3 and pdb3 are taken from side b, whose fall at wake is driven by the wide NMOS XMSB, through two sized inverters.

### Shunting iref in power-down kicked the lines at wake
- Seen: with a switch that shunted iref to vss in power-down and handed it back to the master at wake, the master's gate had to recharge from the shunt's level at every wake, and the N lines followed it.
- Cause: the master mirror was switched together with the branches.
- Fix: the cascoded N master (XMNM, XMNC) stays on in power-down; iref keeps flowing through it to vss, so its pin stays at its working voltage (iref_pd_v 2.291 V at tt, wake bench) and only the branches switch. The power-down current, 20.97 uA at tt, is iref itself.

### Systematic offset in the gain stage
- Seen: s2's balance point sat off the restoring inverter's trip, which moved the output edges apart (pulse-width distortion).
- Cause: in the symmetrical OTA the NMOS mirror's output device (XNPD) sits at a higher Vds than its diode, so it carries more current than the pull-up it fights.
- Fix: XNPD is 0.9 of its diode's width, which balances the two currents at the trip.

### Down-shift too slow at ss_cold
- Seen: a g5v0d10v5 inverter on vdd18 rises only on 1.62 V of gate drive at ss_cold, where the thick PMOS gives little current, and it set most of the shifter's delay.
- Cause: the thick PMOS's drive at 1.62 V and -40 C.
- Fix: an NMOS follower (Xfollow) driven by an in-phase copy of the restored signal on vdd3 lifts the shifted node to about 1.4 V on the full vdd3 gate swing, and the thick PMOS only finishes the high level. The design review's R1 run then gives 0.41 to 0.56 ns from s2 to out over ss_cold, fs_hot, sf_cold and the fs cold crossing (`benches/review/run_cases.sh`, shift block alone, schematic).

### core_stress at ff_hot: 2.035 V against 1.98 V (still pending)
- Seen: at ff_hot vdd18 is 1.98 V, the limit itself, so any excursion of a core device's terminal past a core rail that lasts 100 ps fails the row. In the whole CI run the stress bench reads core_vmax 2.035 V at ff_hot, between `buffered` and pd of the macro whose vdd18 rises first, at 339.8 ns: as `shifted` rises with data, its coupling through the buffer's gate-drain capacitance lifts `buffered` from 1.98 V to a peak of 2.26 V (core_vpeak) for about 100 ps, before the buffer's thick NMOS pulls it down. At tt the bench reads 1.851 V.
- Cause: `buffered` carries only two small core gates, so the thick buffer's own gate-drain capacitance dominates it, and `shifted` rises fast on the follower's full vdd3 gate drive.
- Attempts, each the stress bench at ff_hot (`signoff sim signoff/indrx130.toml stress --corner ff_hot`, schematic), made before the CI run above: the first, whose change was not written down, 2.000 V; a thick NMOS in the buffer, 2.0015 V; a smaller down-shift NMOS, 2.0031 V; a larger follower, 1.999 V; the last two together, 2.0014 V. None reached the limit, and the circuit kept its first form.
- Status: the row stays in `signoff/pending` with the figure of the whole CI run until the whole specification is built. The next attempts aim at the kick itself: the ratio of the buffer's gate-drain capacitance to the load on `buffered`, and the rise rate of `shifted`.

## Benches

### Stress bench drove iref into an unpowered supply
- Seen: with a fixed 20 uA source from vdd3 to iref, iref sat about 2.3 V above vdd3 while vdd3 was still at 0 V, a state that no real reference on that supply can reach.
- Cause: an ideal current source keeps its current whatever its supply does.
- Fix: the reference ramps with the supply it hangs from (a PWL current in `benches/stress.sp`).

### Stress bench stalled on a data breakpoint
- Seen: with a 20 ps step limit the transient stopped making progress near 98.67 ns, at a data breakpoint.
- Fix: a 10 ps step limit (`.tran 10p 460n 0 10p`); the run then ends, at all five corners of the whole CI run.

### Offset sweep never ended at one mismatch sample
- Seen: at mismatch seed 3 the offset bench's downward DC sweep needed dynamic gmin stepping at almost every point (hundreds of times) and had not finished when stopped; the upward sweep and the other samples ended. Alone, one macro with its load converged; so did the three macros without their load flops.
- Cause: the load flop's slave latch holds, with CLK low, and has no input in a DC bench. The starting operating point could leave it at its metastable point, where Newton's method fails at each new sweep point. The sweep in signoff's ngspice set-up (HSPICE compatibility mode) is more sensitive to it than the default mode.
- Fix: a `.nodeset` on each flop's slave latch node puts it in a stable state; the sweep at seed 3 then runs with no gmin stepping. One other sample, seed 12, still needs gmin stepping at some points (10 times in its four sweeps) and ends.

### Offset bench took 42 CPU minutes
- Seen: the whole CI run spent 41.8 CPU minutes on the 30 offset samples, against 4 in the plan's run budget; each sample swept 801 points a direction in 0.25 mV steps, and in signoff's ngspice set-up each point took about 22 Newton iterations.
- Fix: each direction now runs a coarse sweep in 2 mV steps over ±100 mV at the source, then a fine sweep in 0.25 mV steps only across the three macros' crossings, 4 mV to spare each side. The 30 samples take 8.1 CPU minutes (`signoff sim signoff/indrx130.toml offset --corner tt`), and the three sigmas are unchanged to the last digit: 5.016, 3.515 and 3.221 mV.
