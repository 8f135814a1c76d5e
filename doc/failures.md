# Design failures

Each failure met while building indrx130, with its cause and its fix. Figures are from the schematic at the corner named; the run that gave them is named beside them. Where a note gives no figure for what was seen, the failing run's figures were not kept.

## Circuits

### P bias lines woke too slowly
- Seen: in the wake bench, the P lines vbpi and vbpd settled after pd fell much later than the N lines (no figure kept). Each is a large PMOS diode charged from vdd3's side by a 20 to 30 uA branch, and the last part of the settle runs on a shrinking overdrive.
- Cause: a diode-connected line charged by its own final current slows down as it nears its value.
- Fix: a wake booster on each P line (`indrx130_bias`, devices XSEP*, XLP*, XZP*, XYP*, XVP*, XBP*): a sense finger compares the line's current with about 5 uA and, while it is below, pulls the line down through a gain of 32; near the final value it turns itself off. With it, wake reads 3.42 ns at tt (`signoff sim signoff/indrx130.toml wake --corner tt`, schematic).

### P lines: the wake boosters overshoot, and the lines settle slowly (pending)
- Seen: in the booster bench (bias cell with the extracted input stage and detector, `signoff sim signoff/indrx130.toml booster --corner C --out build/w/booster`) each P line passes its final value by 9.8 to 32.0 % of its wake step and then comes back slowly. To within 1 % of the wake step vbpi takes 18.04 to 25.63 ns after pd falls, worst at 0.05 V common mode and fs_hot, against 10 ns; vbpd takes 7.86 to 12.12 ns but overshoots most, 31.98 % at ff_hot. After a current pulse into the settled line vbpi takes 12.04 to 19.64 ns. No line rings: each passes through its band once.
- Cause, in five parts, each shown by a diagnostic change in a scratch copy of the bench, the bias cell or the input stage, at tt unless a corner is named (figures of the booster bench, none kept):
  1. The booster's gain against its lag. The booster keeps pulling after the sense current has passed its threshold, while its inner nodes zp* and wp* turn round, and at gain 32 (vbpi) or 16 (vbpd) that is enough to carry the line past its final value. With XBPI and XBPD half as wide the largest overshoot is 13.1 % (vbpd) and 6.1 % (vbpi), against 22.8 %; with XBPI twice as wide vbpi overshoots 31.7 %.
  2. The return is one-sided. The booster only pulls down, so the line comes back from below through its diode alone, and against the booster's leftover current: wp* discharges through its own diode XVP*, whose current fades as wp* nears threshold (wpi 0.90 V at 13 ns and 0.71 V at 20 ns), so XBP* keeps sinking a few uA for tens of ns. A 100 kohm bleed from each wp* to vss brings vbpi's wake at 2.35 V from 16.36 to 8.66 ns.
  3. At 0.05 V common mode the input stage's P tail drain icp swings between 0.95 and 2.85 V during the first 20 ns of the wake, as the stage and the detector come up, and couples into vbpi through the tail's gate-drain capacitance (xtp is 160 um wide): vbpi dips a second time, from 2.050 to 2.022 V between 18 and 24 ns. With icp held at its settled 1.637 V by an ideal source, vbpi's wake at 0.05 V settles in 18.36 against 20.54 ns, and in 10.48 ns with the half-width XBP* as well.
  4. The master's gates are kicked at wake. As the followers XFN* and the P branch cascodes XKP* come on, their sources rise and their gates give charge to iref: at tt iref rose from 2.29 to 3.17 V and ng from 1.00 to 1.35 V for about 2 ns, so every mirror on ng, the branch sinks XOP* and the threshold sinks XLP* included, carried several times its current just while the boosters should turn off. With ng of XOP* and XLP* held at its settled value by an ideal source, the wake overshoots fell to 6.0 to 7.8 %, and the booster took 5 ns to turn on, since its threshold sink alone then discharges zp*. With the kick left in, vbpd still overshot 10.6 % with its booster's gain cut to 4 and a bleed on wpd.
  5. The input stage's cascode bias wakes slowly. Its node vcas is charged only by xbp, two unit fingers on vbpi, and with the cascodes' gates it took about 40 ns to rise from 0.2 to 1.46 V at tt (attempt 1 below). Until it is up the P pair's drains have no path, so icp rises towards vdd3 and falls again as vcas arrives (part 3), and the keepers' drains move with it. With vcas held at its settled value by an ideal source in a scratch copy of the extracted input stage, attempt 3 below settled in 9.09 ns at tt, 7.38 ns at ff_hot and 11.27 ns at fs_hot, against 30.71, 31.77 and 36.49 ns. While vbpi is low xbp carries several times its current, so the large overshoot of the circuit as it stands charged vcas sooner. This is why every attempt that tidied vbpi settled later at 0.05 V.
- The wake bench's time to 95 % (5.10 to 12.62 ns in the last whole CI run) reads a band five times wider, 50 to 70 mV, so most of the slow return fell inside it.
- Attempts, three recorded, each on the bias cell alone:
  1. A charge return on iref, XQIREF (w = 4, l = 7 um, gate on iref, drain and source on pd3, so that its channel forms as pd3 falls and takes back the charge of part 4), threshold sinks XLP* of one unit finger (10 uA), XYP* of gain 2 (w = 4 um), XBPI of gain 4 (w = 8 um), XBPD of gain 2 (w = 4 um), and a 2.5 uA bleed from ng on each wp* (w = 1, l = 1 um). The booster bench's tt deck from `signoff sim signoff/indrx130.toml booster --corner tt --out build/w/booster_fix/base_tt`, rerun by ngspice with this bias cell in `build/w/booster_fix/attempt1/tt`, read booster_settle 32.57 ns (vbpi's wake at 0.05 V) and booster_overshoot 3.61 %. All other steps settled within 11.72 ns, the slowest vbpi's wake at 2.35 V, which came down from above its final value once the booster had tripped.
  2. As 1, with XLP* of 1.5 unit fingers (15 uA, three quarters of the sense current at the final value) so that the booster trips nearer the final value, and XBPD of gain 1.5 (w = 3 um). With `signoff sim signoff/indrx130.toml booster --corner C --out build/w/booster_fix/attempt2_C`, booster_settle read 29.12 ns at tt, 29.65 ns at ff_hot and 26.49 ns at ss_cold, each time vbpi's wake at 0.05 V. booster_overshoot read 8.70, 12.82 and 5.79 %, worst after vbpi's current pulse. The wake bench at tt (`--out build/w/booster_fix/attempt2_wake_tt`) read wake_ns 6.75 ns and pd_current 22.65 uA.
  3. As 2, with XBPI of gain 2.5 (w = 5 um, 75 uA at most). booster_overshoot is met at every corner, and every step but vbpi's wake settles within 8.03 ns. Single runs, `signoff sim signoff/indrx130.toml booster --corner C --out build/w/booster_fix/attempt3_C` and `wake --corner C --out build/w/booster_fix/attempt3_wake_C`:

     | Corner | booster_settle, ns | booster_overshoot, % | wake_ns | pd_current_ua |
     |---|---|---|---|---|
     | tt | 30.71 | 3.52 | 6.75 | 22.65 |
     | ss_cold | 27.78 | 2.60 | 6.75 | 21.59 |
     | ff_hot | 31.77 | 6.99 | 6.75 | 23.86 |
     | fs_hot | 36.49 | 4.44 | 16.75 | 21.49 |
     | sf_cold | 26.09 | 2.27 | 6.75 | 22.31 |

     booster_settle is vbpi's wake at 0.05 V at each corner; at 2.35 V that wake took 26.84 ns at ff_hot, 12.38 ns at fs_hot and 10.09 ns at tt. The wake at fs_hot came two bits later than the 10.09 ns of the circuit as it stands (`signoff sim signoff/indrx130.toml wake --corner fs_hot --out build/w/booster_fix/base_wake_fs_hot`): vbni took 7.44 against 1.92 ns to 95 %, because the charge return also removes the rise of iref that drove the followers at wake. The two higher thresholds add 20 uA to the awake current by design, which no run measured.
- prbs was not run for any attempt, and attempts 1 and 2 were not run at the other corners.
- Status: none was kept, since each made booster_settle worse at every corner run, and attempt 3 also delayed the wake at fs_hot. The bias cell is the one before the attempts, and the planted fault patch is unchanged. booster_settle and booster_overshoot stay in `signoff/pending`. booster_settle can't be met from the bias cell while vcas takes about 40 ns to wake. The next step is a faster wake of vcas in the input stage, after which attempt 3's bias cell is the candidate to run again.

### pd3 came from the weak side of the level-shifting latch
- Seen: the shifted power-down signal pd3 followed pd's fall slowly, so the bias branches were released late.
- Cause: pd3 was taken from the latch side pulled up by a weak PMOS (l = 2 um).
- Fix: pd3 and pdb3 are taken from side b, whose fall at wake is driven by the wide NMOS XMSB, through two sized inverters.

### Shunting iref in power-down kicked the lines at wake
- Seen: with a switch that shunted iref to vss in power-down and handed it back to the master at wake, the master's gate had to recharge from the shunt's level at every wake, and the N lines followed it.
- Cause: the master mirror was switched together with the branches.
- Fix: the cascoded N master (XMNM, XMNC) stays on in power-down; iref keeps flowing through it to vss, so its pin stays at its working voltage (iref_pd_v 2.291 V at tt, wake bench) and only the branches switch. The power-down current, 20.97 uA at tt, is iref itself.

### Systematic offset in the gain stage (first cut; the trim is replaced below)
- Seen: s2's balance point sat off the restoring inverter's trip, which moved the output edges apart (pulse-width distortion).
- Cause: in the symmetrical OTA the NMOS mirror's output device (XNPD) sits at a higher Vds than its diode, so it carries more current than the pull-up it fights.
- Fix: XNPD is 0.9 of its diode's width, which balances the two currents at the trip.

### Down-shift too slow at ss_cold
- Seen: a g5v0d10v5 inverter on vdd18 rises only on 1.62 V of gate drive at ss_cold, where the thick PMOS gives little current, and it set most of the shifter's delay.
- Cause: the thick PMOS's drive at 1.62 V and -40 C.
- Fix: an NMOS follower (Xfollow) driven by an in-phase copy of the restored signal on vdd3 lifts the shifted node to about 1.4 V on the full vdd3 gate swing, and the thick PMOS only finishes the high level. The design review's R1 run then gives 0.41 to 0.56 ns from s2 to out over ss_cold, fs_hot, sf_cold and the fs cold crossing (`benches/review/run_cases.sh`, shift block alone, schematic).

### core_stress at ff_hot: out rose with vdd3 gone, and buffered overshot (still pending)
- Seen, first cut: at ff_hot vdd18 is 1.98 V, the limit itself, so any excursion of a core device's terminal past a core rail that lasts 100 ps fails the row. The first cut's whole CI run read core_vmax 2.035 V, and the design review traced it to vdd3 collapsing under a live vdd18: at 391.0 ns, with vdd3 at 1.62 V, the restoring inverter tripped, shifted rose slowly and buffered was held at 2.035 V for 100 ps, then out rose to 1.98 V and stayed high with vdd3 at 0. pd rising (2.018 V), vdd3 ramping up under vdd18 (1.999 V) and each data edge (2.0015 V) also passed the limit.
- Why the first note was wrong: the stress figure named the instant of the worst pair's peak (a data edge at 339.8 ns) and not where its held level was, so the first cut's note blamed the data edge alone and its five sizing attempts (a thick buffer NMOS, a smaller down-shift NMOS, a larger follower and two others) aimed at that. They are not counted against the cause below. The measurement now prints every pair whose held level passes the limit, with its held window and its peak apart (design review B2).
- Fix of the cause: a vdd3-present flag made on vdd18 alone (`indrx130_bias`, Xvref and Xvsense: absent unless vdd3 is about 0.4 to 0.7 V above vdd18, a threshold that follows vdd18) is joined with pd into `hold`. While hold is up the down-shift stage's pull-up supply is off, Xshiftoff keeps shifted low, Xholdp holds buffered high and out low, and a make-before-break sequencer opens the buffer's pull-down (Xenable) only after Xholdp is on and closes it before Xholdp lets go. buffered has separate pull-up and pull-down drives. With it the vdd3 collapse, pd rise and vdd3 ramp events are gone, out_low_unpowered reads 0 ns at every corner, and core_vmax at ff_hot is 1.9928 V, stress_mix 1.9912 V (the whole CI run of `make test`, drawn blocks extracted, and the same in single runs of `signoff sim signoff/indrx130.toml stress --corner ff_hot`).
- Still over the limit: at each rise of buffered, inphase (a 3.6 V swing, through Xbuffern's channel charge and gate-drain capacitance) and shifted (through Xbufferp's) fall together while the pull-down turns off, and buffered dips under vss for about 100 ps while out is still high, so the pairs buffered to out and buffered to vdd18 hold just over 1.98 V (in the CI run, 1.99275 V across buffered and vdd18 of the second macro at 380.2 ns, and 1.9925 V across buffered and out of the first at 80.2 ns; the dip's peak reaches about -0.18 V). Other events near the limit come at the hold changes: pd rising at 250.4 ns (about 1.984 V), buffered to vss 0.7 ns after hold falls at 300.49 ns (1.9889 V), and the vdd3 ramp's hold edge of the second macro at 63.4 ns (1.9846 V). At ff_hot any overshoot that settles exponentially leaves a few uV above 1.98 V after 100 ps, so the row needs none at all.
- Before these three, thirteen scratch attempts were run on the shifter with the hold port (a core keeper from out, pull-downs gated from inphase in several forms, a latch on buffered, the series order of the pull-down stack, Xholdp 4 um wide, the shift pull-ups off in hold). Their figures and changes were not kept, so none of them counts as a recorded attempt.
- Attempts at the data-edge cause, each the stress bench at ff_hot with the drawn blocks extracted (`signoff sim signoff/indrx130.toml stress --corner ff_hot --out build/w/NAME`):
  1. A second pull-down NMOS gated by shifted, 1 um, into the foot: core_vmax 2.0075 V, and out_low_unpowered broke (0.39 ns). Not kept.
  2. A charge-cancelling NMOS on buffered, gate on restored (which moves opposite to inphase), drain and source both on buffered. In scratch runs of the stress bench whose decks were not kept, widths 0.42, 0.5, 1 and 2 um gave 1.9802, 1.9803, 1.9806 and 1.9815 V, and a gate delayed by an inverter 1.9933 V. At 0.5 um, half of Xbuffern, the whole run read core_vmax 1.98899 V and stress_mix 1.99013 V: the data-edge events were gone and those at the hold changes were left. It slowed the data path: prbs at ss_cold 1.5604 against 1.5337 ns, pulse-width distortion 132.9 against 111.2 ps; at tt 1.5629 against 1.5535 ns (`signoff sim signoff/indrx130.toml prbs --corner ss_cold`, and tt, drawn blocks extracted). Since it did not close the row and the repair may not slow the data path, it was not kept.
  3. The same with a PMOS of 0.5 or 1 um on buffered gated by releaseb, to cancel Xholdp's gate edge at the hold changes: 1.98901 and 1.98904 V, stress_mix 1.99006 and 1.9900 V: no change, so the event 0.7 ns after hold falls is not Xholdp's gate kick. Not kept.
- Status: the row and core_stress_mix stay in `signoff/pending` with the figure of the circuit as it stands until the whole specification is built. The cause of the events at the hold changes is not found yet. That shifter was replaced by the one of the next note, whose attempts count from one.

### The shifter rebuilt around one vdd18 gate (D1, D2): core_stress still over (pending)
- Seen: the design review of the drawn core traced the last core_stress events to buffered's pull-down, gated by inphase (a 3.6 V swing), letting go before the pull-up conducted (D1), and to Xholdp's slow gate, a contention window at hold entry and a floating foot (D2). The shifter was rebuilt so that buffered is driven by one static CMOS NAND2 on vdd18 of a down-shifted data signal and run (the inverse of hold), with no keeper, switched foot or sequencer. The attempts at that topology count from one; each is the shift bench at ff_hot (`signoff sim signoff/indrx130_shift.toml shift --corner ff_hot --out build/sd/NAME`, schematic), and the delays are the prbs bench (`signoff sim signoff/indrx130.toml prbs --corner C`, input stage and detector extracted) against the shifter before, 1.5123 ns at ss_cold and 1.4793 ns at sf_cold, with a budget of 100 ps.
- Cause, as far as found: at ff_hot vdd18 is 1.98 V, the limit itself, so a node that sits on a rail and is pushed past it by the gate charge of its gate's input must be back inside within 100 ps. It comes back only when that input crosses from its rail to the gate's threshold in well under 100 ps. In a scratch deck of the NAND alone at ff_hot (ideal input ramps), a NAND of 1.8 V core devices kept buffered past a rail for 36 to 100 ps with input edges of 20 to 200 ps, a NAND of thick devices for 51 ps at 20 ps edges and 105 ps at 100 ps edges: a thick PMOS on 1.98 V turns on only about 1 V below vdd18. So every thick gate on vdd18, every slow input and every ratioed fight that moves an input before its real edge (a follower against the pull-down) leaves a held excursion somewhere.
  1. NAND of thick devices fed by the down-shift directly, data device at the stack's foot: 2.0834 V. buffered dipped to -0.145 V at hold entry (run's fall) and -0.156 V at data edges (shifted's fall, driven by the 3.3 V gates).
  2. A thick vdd18 inverter for the data phase (dphase) between the down-shift and the NAND, NAND 2 um, a weak run inverter: 2.0736 V. run drooped to 1.4 V from the NAND's gate charge, and buffered overshot to 2.14 V.
  3. Data device at the top of the stack, dphase inverter 3/1.5 um: 2.0766 V; dphase's fast fall kicked buffered to -0.23 V for 130 ps.
  4. dphase inverter 1/0.5 um, NAND 3 um: 2.0684 V; buffered sat at -0.06 to -0.11 V for 200 ps while dphase fell slowly.
  5. NAND pull-ups 8 um, pull-downs 2 um: 2.0721 V; buffered rose only once dphase was under 0.97 V.
  6. As 5 with the dphase inverter 3/1.5 um: 2.0820 V.
  7. NAND, dphase and run inverters of core devices, shifted as a core gate: 2.1995 V. The NAND's middle node floated at -0.22 V in hold, and dphase was held 8 mV over vdd18 while shifted crept up in the follower's fight with the pull-down.
  8. A late follower (its gate one vdd3 inverter after inphase), run's device at the top of the stack and a tie from the middle node to vss gated by hold: 2.0525 V; inphase's 3.6 V fall kicked shifted to -0.18 V for 170 ps.
  9. As 8 with a thick dphase inverter (3/1.5 um) between shifted and the core NAND: 1.9951 V.
  10. As 9 resized (dphase inverter 3/3 um, run inverter 4/2 um, NAND run pull-up 4 um), found in a sweep of about twenty sizings in scratch copies: 1.9843 V, the best figure. Not kept: prbs at ss_cold read 1.7750 ns (+263 ps) and at sf_cold 1.6618 ns (+183 ps); the thick dphase inverter on 1.62 V alone took 214 ps.
  11. A NAND of thick devices on shifted, with shifted in phase with s2: in the shift bench at ss_cold, s2 to out took 688 and 682 ps against 499 and 451 ps before. Not kept.
  12. A cross-coupled NAND pair on vdd3 (up = NAND(restored, down), down = NAND(inphase, up)) whose outputs are both high for one gate delay at each edge, the down-shift follower on up and its pull-down on down, so that at each edge of shifted the device that turns on conducts before the other lets go; NAND and run inverter of core devices on shifted, run and hold: 1.9916 V, s2 to out at ss_cold 559 and 614 ps. What is left is shifted creeping during the overlap, which holds buffered a few mV over vdd18.
  13. As 12 with the NAND's data pull-up 2 um, the inphase inverter 3/1.5 um and the down pull-up 4 um: 1.9918 V; prbs at ss_cold 1.6049 ns (+92.6 ps) and at sf_cold 1.5466 ns (+67.3 ps). In the whole macro (`signoff sim signoff/indrx130.toml stress --corner ff_hot`, input stage and detector extracted) stress read 2.0410 V and stress_mix 2.0386 V: while vdd3 ramps with hold up, down rose slowly and pushed shifted, now a core gate, to 2.056 V, held only by Xshiftp. Xshiftp at 3 um gave 2.0255 and 2.0230 V but prbs at ss_cold 1.6147 ns (+102.4 ps), so it was not kept.
  14. As 13 with Xshiftoff, a thick NMOS gated by hold that pulls shifted to vss in hold: shift bench unchanged (1.9918 V), whole macro 2.0135 V in stress and in stress_mix, prbs at ss_cold 1.6066 ns. With vdd3 off, Xshiftoff and Xshiftp (gate on down, low) would fight.
  15. As 14 without Xshiftp: the follower alone makes shifted's high level. Shift bench 1.9921 V at ff_hot, whole macro 2.0135 V in stress and stress_mix, prbs at ss_cold 1.5996 ns (+87.3 ps). Kept: this is the shifter now.
  16. As 15, with the bias cell's hold inverter 3/3 um in place of 0.84/0.42 um, so that hold, which the shifter's Xshiftoff and Xnandtie now load with shifted's and nandmid's edges, is held more firmly: whole macro stress 2.0180 V at ff_hot (against 2.0127 V for 15 with all four blocks extracted), now at pd's fall. Not kept.
  17. As 15, with a local core inverter (held, from run) on the gates of Xshiftoff and Xnandtie in place of hold, so that hold drives only the run inverter: whole macro 2.0208 V in stress and stress_mix at ff_hot (shifter on the schematic), at pd's fall. Not kept.
- Status: shift_stress, core_stress and core_stress_mix stay in `signoff/pending` with the figures of attempt 15 (their figures in the last whole CI run are in the pending rows). In the whole macro the worst events are now on hold itself, which drives core gates in the shifter (the run inverter, the NAND's tie and Xshiftoff): with the shifter on the schematic, as pd falls at 300.2 ns the bias cell's thick hold inverter lets hold pass vdd18 by 33 mV for 100 ps (2.0135 V); with all four blocks extracted, shifted's edges through Xshiftoff push the weakly held hold under vss at data edges (2.0127 V). Attempts 16 and 17 moved these events but did not remove them. The bias cell and its hold output are rebuilt next. In the shift bench alone what is left is buffered and shifted a few mV past a rail for just over 100 ps at some data edges, from the overlap of up and down.

### out rose during a vdd18-first power-up at ff and -40 C
- Seen: the stress bench at ff, -40 C, vdd3 3.0 V and vdd18 1.62 V, a combination the five corners leave out (`signoff sim signoff/indrx130.toml stress --corner ff_hot --at vdd=3.0 --at vdd18=1.62 --at temp=-40`, drawn blocks extracted, design review C1), read out_high_vdd3_low_ns 3.64 ns against 0. In the macro whose vdd18 ramps from 5 to 25 ns while vdd3 stays at 0, hold fell at about 19.5 ns with vdd18 near 1.2 V and rose again only at 26.2 ns; buffered fell to 0.17 V and out followed vdd18 from about 22.5 to 26.5 ns.
- Cause: with vdd3 at 0, nothing on the flag's sense node conducts to vss while vdd18 ramps. Its two long NMOS sinks, Xvsensesink (gate pdb) and Xvsensekeep (gate vdd18), fill their channels as their gates rise, and at 0.42 by 8 and 0.42 by 20 um they draw that charge through sense far faster than they conduct. In the bias block alone at ff and -40 C, Xvsensekeep drove 0.46 uA into sense with vdd18 at 0.72 V, while its own current to vss was a few nA. sense climbs to 1.02 V, where the drain junction of Xvsense into its unpowered well holds it. That is over the threshold of Xabsentn, so absent reads vdd3 present, and hold drops as soon as the hold logic wakes near 1.2 V. The vdd3-domain nodes float near 1 V as well (inphase 0.93 V), so the fast Xbuffern pulls buffered down and out rises. The first reading of this note blamed gate coupling onto sinks still under threshold; current probes in the scratch deck below showed the channel charge instead.
- Evidence, from scratch copies of the failing run's own deck with that macro alone from 0 to 34 ns: the copy reproduces 3.62 ns. With a 100 kOhm resistor from sense to vss (a diagnostic, not a fix) sense stays under 0.18 V, hold follows vdd18 up and out stays low. With Xvsensekeep removed, sense still reaches 1.02 V as pdb rises and hold drops from 21.3 to 25.5 ns, so no single sink is the cause. At sf_cold, a locked corner, hold drops from 20.7 to 29.6 ns in the same way, and out stays low only because shifted falls to 0.1 V there and Xbufferp holds buffered high. In a scratch deck of the bias block alone (schematic, vdd18 ramped in 20 ns with vdd3 at 0) hold dropped to 0 at every kit section at -40, 27 and 100 C, with vdd18 1.62 or 1.98 V. In the crossings run the second macro's hold fell and rose again between 23.9 and 27.8 ns in all six cases, and out rose only at ff and -40 C.
- Fix: v3low, an inverter on vdd18 whose input is vdd3 itself (Xv3lowp, Xv3lown), turns on a short sink on sense (Xvsenselow, 0.42 by 0.5 um) while vdd3 is under about half of vdd18, and absent is now a NAND of sense and vdd3 (Xabsentq beside Xabsentp, Xabsentm under Xabsentn). The flag then reads absent with vdd3 low whatever sense holds, as soon as vdd18 turns the PMOS devices on, and v3low then pulls sense to vss. In the scratch deck of the bias block alone sense stays under 0.1 V once vdd18 passes 1.34 V, at every kit section and temperature. With vdd3 in its range both new paths are off and draw no current. In that deck hold now follows vdd18 at every section, temperature and vdd18 above, and also with a 5 ns ramp.
- Attempt 1, kept: the fix above. Every stress run below is `signoff sim signoff/indrx130.toml stress --corner CORNER -j 1 --out build/w/flag/a1_CORNER_stress`, and each crossing is its line of `benches/review/crossings.sh` run with `OUT=build/w/flag/a1_crossings BENCHES=stress` (the ff case by hand, in `build/w/flag/a1_ff_cold_stress`), drawn blocks extracted. The figures before the fix are those of the last whole CI run at the corners and of the crossings run (design review, C1 to C6).

| Case | out_high_vdd3_low_ns | core_vmax, V | Before: ns, V |
|---|---|---|---|
| ff, -40 C, vdd3 3.0 V, vdd18 1.62 V (C1) | 0 | 1.63038 | 3.64, 1.63038 |
| ff_hot | 0 | 1.99275 | 0, 1.99275 |
| tt | 0 | 1.81411 | 0, 1.814 |
| ss_cold | 0 | 1.65345 | 0, 1.653 |
| fs_hot | 0 | 1.65117 | 0, 1.651 |
| sf_cold | 0 | 1.65146 | 0, 1.652 |
| ss, 100 C, 3.6 V, 1.98 V (C2) | 0 | 2.0076 | 0, 2.0076 |
| tt, 3.0 V, 1.98 V (C3) | 0 | 1.99392 | 0, 1.99336 |
| tt, 3.6 V, 1.62 V (C4) | 0 | 1.65594 | 0, 1.65594 |
| fs, -40 C (C5) | 0 | 1.63498 | 0, 1.63497 |
| sf, 100 C (C6) | 0 | 1.67076 | 0, 1.67076 |

- In the same attempt the wake bench (`signoff sim signoff/indrx130.toml wake --corner ff_hot -j 1 --out build/w/flag/a1_ff_hot_wake`, and ss_cold) read wake_ns 10.088 and pd_current_ua 23.863 at ff_hot, 10.088 and 21.592 at ss_cold, as in the CI run (10.09 and 23.86, 10.09 and 21.59). No run shows hold moving while vdd18 ramps alone. The present threshold in a scratch DC sweep of the bias block alone (schematic, five sections, -40, 27 and 100 C, vdd18 1.62, 1.8 and 1.98 V) moved by 0 to 5.2 mV and is 2.01 to 2.69 V at the five corners. A scratch transient of the bias block alone, at eight corner and supply cases, read its supply currents in operation and in power-down unchanged to four digits.
- What moved: the load of the new devices on sense and absent makes the flag 0.1 to 0.4 ns slower each way (the same scratch transient). At the vdd3 collapse hold now rises at vdd3 1.436 against 1.467 V (ff, -40 C) and 2.083 against 2.112 V (tt, 3.0 V, 1.98 V). At tt with 3.0 V and 1.98 V, the second macro's hold falls 0.16 ns later at the end of its vdd3 ramp (66.72 against 66.56 ns), and the core_stress event there, buffered above vdd18 from 66.46 ns, reads 1.99392 against 1.99336 V, at the same time as before. That event belongs to the core_stress row, whose cause is not found yet.
- Not run with the fix: cmsweep at the crossings, the other benches and the whole CI run.
- Status: out_low_unpowered is met at the five corners and at all six crossings. The `crossings` row keeps the two core_vmax crossings.

### Input stage: delay grew with input amplitude
- Seen: at ±200 and ±450 mV the first stage's outputs ran to within 20 mV of vdd3, and the stage's delay at ss_cold grew from 418 ps at ±100 mV to 1116 ps at ±450 mV (CM 0.3 V), by up to 480 ps more after a long run (block deck `benches/review/b7_input_amplitude.sp`, first cut, schematic). In the whole chain the new amplitude bench read spread_amplitude 328.8 ps at ss_cold and 329.8 ps at sf_cold against 300 ps (`signoff sim signoff/indrx130.toml amplitude --corner ss_cold --schematic`, first cut).
- Cause: at a large input one PMOS diode load lost all its current, and the cross-coupled PMOS beside it pulled that s1 node to the rail; the P pair's NMOS mirror diodes also turned off. Recovery from there was slow and depended on how long the node had sat there.
- Fix: the cross-coupled pair is now NMOS on its own 60 uA tail, so it only sinks a bounded current, and a 40 uA PMOS keeper holds each mirror diode on. The s1 swing is bounded at 0.19 to 0.40 V at ss_cold over the three amplitudes (block deck). The stage's delay at ±450 mV is now 44 to 66 ps over its ±100 mV value (block deck, ss_cold, schematic), and the chain's amplitude spread at ss_cold is 252.8 ps with the drawn blocks extracted. Three recorded attempts at removing the rest, none kept, are listed in the design review table under B7; earlier scratch attempts kept figures but not their changes, so they are not counted.

### Input stage: mirror ratios moved with s1
- Seen: at ss_cold the NMOS mirrors of the P pair carried 1.345 times their diode's current at 0.05 V common mode and 1.64 times at 1.2 V (R3 deck, first cut).
- Cause: the mirror outputs sat at s1, about 1.7 V, and the diodes at their own Vgs, about 1 V.
- Fix: a wide-swing cascode puts diode and output at the same Vds. The ratios are now 1.006 to 1.049 over five corners and three common modes (`make review`, R3 deck). Adding the cascode and the keepers first left the P pair only 0.074 V of saturation margin at fs_hot; the mirror went from 80/8 to 100/10 um and the cascode bias diode from 4/2 to 2/2, which gives 0.120 V.

### Detector: compensating current lagged a common-mode ramp
- Seen: by the detect_settle definition the first cut settled 10.56 ns after the ramp at tt (`signoff sim signoff/indrx130_detect.toml detect --corner tt --schematic`, first cut).
- Cause: the remainder node started from zero current and was charged by 20 uA into about 64 um of mirror gate through a 15:1 mirror at L = 1 um.
- Fix: a 5:1 remainder mirror at L = 0.5 um with a 60 uA sink, a sense mirror of four times the replica current, and narrow sense fingers. A small standing current in each sense diode keeps the N-side current out of the overlap at sf_cold. Attempts and their figures (schematic, tt / fs_hot): ratio 5 with a 60 uA sink at L = 1, 8.88 / 9.30 ns; the same at L = 0.5, 5.06 / 7.10 ns; with the standing currents, 4.11 / 5.22 ns; with 2 um sense fingers, 3.59 / 4.52 ns; final, 3.45 / 4.37 ns. Extracted, the worst corner was fs_hot at 6.31 ns (whole `signoff run signoff/indrx130_detect.toml`), and is 6.65 ns since the P sense diode was widened (below).
- Still thin: the 60 uA sources' drains swing 0.8 to 1.1 V and kick the unit-diode bias lines through their gate-drain capacitance, and the remainder nodes pick up 40 to 50 fF of wiring in the layout, which adds 1.2 to 2.1 ns against the schematic.

### Detector: P replica drain under the 0.1 V margin at fs_hot
- Seen: rerunning the R3 headroom deck on the drawn detector's schematic, the P replica xrp2 had 0.090 V of Vds - Vdsat at 0.05 V common mode, fs_hot, under the 0.1 V asked of every pair device; the P input pair beside it had 0.125 V (`make review`, schematic).
- Cause: the replicas' drains sit on the sense diode xrpd, which ran at 5.9 uA/um (20 uA and the standing 3.5 uA in 4 um of 2 um fingers) against 2.4 uA/um in the P pair's mirror diodes, so its Vgs, and the replica's drain, stood higher.
- Fix: xrpd and its 4:1 mirror xrpm in 3 um fingers (6 and 24 um, the same finger counts), drawn in the same row. The replica now has 0.139 V; detect_settle on the extracted detector is 5.19 to 6.65 ns at the five corners, worst fs_hot, against 6.31 ns before (`signoff run signoff/indrx130_detect.toml`). 4 um fingers (8 and 32 um) gave 0.170 V but 5.00 against 4.37 ns of detect_settle at fs_hot on the schematic, too close to the 7 ns limit once extracted, so the smaller step was taken.

### Gain stage: the 0.9 width trim held at one level and corner
- Seen: the NMOS mirror's output ran 2.06 to 2.58 times its diode's current with s2 at a rail, and the systematic offset referred to s1 ranged from -8.4 mV (fs_hot) to +1.8 mV (ff_hot) against the restoring inverter's trip (scratch DC sweep of the gain stage and shifter, s1 common mode 1.5 to 2.1 V, schematic).
- Cause: the mirror output and the pull-up ran at the s2 level, the diode and the mirror feed at their own gate voltages, and only a width trim evened them at one point.
- Fix: all four mirror paths are cascoded from two 10 uA gate lines, so outputs and diodes run at equal Vds, and the trim is gone. The systematic offset is now 0.28 to 4.6 mV over the five corners. This costs delay: tt 1.41 against 1.16 ns on the schematic, and fs_hot 1.87 against 1.63 ns with the drawn blocks extracted (`signoff sim signoff/indrx130.toml prbs --corner fs_hot`). Cascoding only the NMOS mirror gave 1.74 ns and 163 ps of pulse-width distortion at fs_hot, and other cascode widths and gate-line voltages gave 1.39 to 1.70 ns at tt with no better matching, so the version kept is the one with the best matching.

### pd_current over 25 uA at ff_hot after the shifter was rebuilt
- Seen: the whole CI run of the rebuilt shifter read pd_current 25.292 uA at ff_hot against 25 uA (23.86 uA before).
- Cause: the rebuilt shifter had a 1 uA bleed (a 0.42 by 20 um NMOS gated by vdd18) on each of restored, inphase, up and down; in power-down s2 is held low, so restored and down are high and two bleeds drew their current, against one before, and the core run inverter's 4 um PMOS adds its leakage at 100 C.
- Fix: bleeds only on up and down, the gates of the vdd18 follower and pull-down, which would float with vdd3 off; restored and inphase gate only vdd3 devices. pd_current 24.118 uA at ff_hot (`signoff sim signoff/indrx130.toml wake --corner ff_hot`, input stage, detector and shifter extracted).

### Level shifter layout: twice as slow as its schematic, then 165 ps slower
- Seen: the first drawing of the rebuilt shifter passed drc, lvs and pex, but in the shift bench at tt (`signoff sim signoff/indrx130_shift.toml shift --corner tt`, s2 to out) the extracted block took 1005 and 978 ps against 509 and 479 ps on the schematic, and the whole macro's delay at tt rose to 2.37 ns.
- Cause: every net ran as a full-height metal-3 trunk in one channel, with metal-2 tracks at the least pitch, so each vdd3 stage's input and output ran side by side: restored to s2 3.76 fF, restored to inphase 6.14 fF, up to down 7.17 fF, against gate loads of 5 to 10 fF. With every wiring capacitance removed from the extracted netlist the block took 521 and 490 ps, so the devices themselves were not the cause.
- Fix: redrawn as single kit fingers in lines, each P finger over its N partner, short metal-2 stubs to metal-3 tracks placed so that no stage's input runs beside its output, and the four 20 um bleeds in a ring of their own. Signal-to-signal capacitance fell from 38.8 to 8.2 fF in all and the cell from 1812 to 1097 um2; the extracted block takes 674 and 637 ps at tt. About 74 ps of the remaining 165 ps is the kit cells' own capacitance (a hierarchical extraction with every top-level capacitance removed gave 583 and 550 ps), the rest is wiring spread over every node (10 to 45 ps each in a per-node removal at tt). Doubling the restoring inverter gained 71 ps in the shift bench at fs_hot, where s2 comes through 1 kohm, but nothing in the whole macro (prbs at fs_hot 2.2687 against 2.268 ns), where s2's slope from the gain stage sets the edge, so it was not kept.
- Met on the way: lvs found a ring joined to vss only through the substrate (the links sat off the rings) and a net split where a route's range was fixed by numbers instead of by its contacts; the sign-off's drc found thick-oxide marker spacing (hvi.2a, 0.66 um) between the bleed rows that Magic's own rules passed (row pitch now 1.6 um); and a metal-2 short between two stubs 0.19 um apart that no drc rule flagged was found by lvs.
- Also: the extraction made a port of every label inside the cell, so the benches could not probe inner nets by name without making them ports. `layout/extract.tcl` now makes ports only of the schematic's port names.

### Level shifter layout: a core tap too near the thick-oxide mark
- Seen: the kit's rule diff/tap.23 (diffusion or tap outside the thick-oxide mark at least 0.18 um from it) failed once in the shifter: the core N ring's tap stood 0.095 um from the mark round the vdd18 thick N ring, at (27.72, -1.21) um. signoff's drc passed it, since neither Magic's full rules nor the KLayout deck that it runs checks that rule.
- Cause: the two rings were placed 0.6 um apart on their centre lines, from the tap-to-tap spacing alone; the mark stands 0.275 um past the thick ring's tap.
- Fix: the core rings start 0.1 um further right, so the tap stands 0.195 um from the mark. Checked with the kit's older KLayout deck (`sky130A.lydrc`) with its front-end section turned on, in a copy outside the project, on the layouts of commit 2e0ab9f: no diff/tap.23 in any of the four drawn blocks. That deck also lists hvpoly.14 at gate pads, poly on field past the mark, which the kit's rule ((poly and diff) cannot straddle the mark) allows (a flat check of poly over diffusion found none straddling), and licon.12 on the whole diffusion of the kit's multi-finger device cells (that deck flags any gated diffusion over 5.7 um across; the kit's generator contacts every strip). The extracted shifter's wiring is 89.08 against 89.05 fF.

### Gain stage layout: 125 to 160 ps slower than its schematic, and the macro's delay over 2.2 ns
- Seen: the drawn gain stage meets gain_delay alone (0.880 ns at ff_hot against 0.9), but its gain bench at tt reads tplh 744 and tphl 811 ps extracted against 619 and 652 ps on the schematic, and with it and the drawn shifter both extracted the whole macro's prbs read 2.268 ns at fs_hot against the delay row's 2.2 ns (2.1107 ns with the gain stage on the schematic).
- Cause: the capacitance of its fast nodes, about 6 to 17 fF each (dp and dn 16.5 and 17.2 fF, mr 14.3 fF, s2 5.8 fF); with every wiring capacitance removed the bench reads 584 and 619 ps. Removing one node's capacitance at a time saves 8 to 55 ps each (s2, mr, dn, dp and ob the most). Most of it lies inside the device rows, with a gate pad at both ends of every finger, which the block script cannot move.
- Attempts, each in a scratch copy of `layout/indrx130_gain.tcl`, drc clean, judged on the same bench decks: (1) rows reordered so that each fast net lands only on neighbouring rows, short trunks in four columns beside the rows, 0.14 um fast tracks and gate tracks on the gate pads: 744 and 817 ps at tt, gain_delay 0.888 ns at ff_hot; (2) as 1 with s2, ob and mr nearest the rows: 741 and 817 ps, 0.888 ns; (3) as 2 with the cascodes back in rows of their own: 740 and 814 ps, 0.882 ns. None was kept. The next step is a row with one gate pad a finger in the shared drawing helpers, for every block.
- Status: the gain stage stays drawn and met alone, and the whole macro runs it as its schematic (pending row indrx130_gain_in_macro). With the 240 uA tail of the next note, the drawn gain stage in the macro meets the delay rows at the five corners but not at ss and 100 C.

### Delay over 2.2 ns at ss and 100 C, a case that no corner ran
- Seen: the locked corners pair slow devices only with -40 C. At ss, 100 C, vdd3 3.0 V and vdd18 1.62 V the cmsweep bench read tpd_max 2.214 ns at 1.0 V common mode (mean tPLH 2.210 ns) against the delay row's 2.2 ns, with the input stage, detector and shifter extracted and the gain stage on the schematic, and 2.379 ns with the drawn gain stage extracted as well (`signoff sim signoff/indrx130.toml cmsweep --corner ss_cold --at temp=100`). Errors stayed at 0.
- Cause: every bias current is set by iref and stays fixed, so each device loses gm as it heats, and every block is slower at ss and 100 C than at fs_hot, the slowest locked corner: at 1.0 V the input stage took 639 against 613 ps, the gain stage 736 against 708 ps, the shifter and out about 830 against 780 ps. The crossover of the N and P pairs adds about 35 ps at 1.0 V.
- Fix (the first attempt, kept): the gain stage's tail from 18 to 24 unit fingers, 180 to 240 uA, with its output currents in proportion. The same bench reads 2.137 ns, and 2.274 ns with the drawn gain stage extracted (pending row indrx130_gain_in_macro). Scratch variants of the bench, for the sensitivity and not kept: output mirrors at gain 2 with the 180 uA tail 2.182 ns; with 240 uA 2.110 ns, and a 300 uA tail 2.101 ns, each of these two gaining 27 to 36 ps for 60 uA or more of extra tail or output current.
- Cost: supply current at tt 1.989 against 1.886 mA, pwd at tt 22.2 against 5.3 ps and at fs_hot, the worst, 86.6 against 69.2 ps (the whole CI run of commit a820fd0). The drawn gain stage alone now reads gain_delay 0.752 ns at ff_hot against 0.880 ns, so its planted fault (0.788 ns) is no longer caught and is a listed miss. The own row delay_ss_hot now holds this case in CI.

## Benches

### Extracted blocks made every bench seven times slower
- Seen: with the drawn input stage and detector extracted, prbs at tt took about 160 s against 22 s on the schematic.
- Cause: Magic extracts every finger as its own device, 256 in the input stage and 86 in the detector, against 23 and 20 in the schematics.
- Fix: `make layout` runs its own capacitance-only Magic extraction with the same settings as the sign-off match and merges each group of parallel fingers into one instance with m and mult set to the finger count (`layout/merge_fingers.py`). The configurations name that netlist as `extracted`, and signoff matches it against the schematic. prbs at tt then takes 30 s. Run on the same deck, the merged and the per-finger netlists gave outputs within 5 uV of each other.

### Stress bench drove iref into an unpowered supply
- Seen: with a fixed 20 uA source from vdd3 to iref, iref sat about 2.3 V above vdd3 while vdd3 was still at 0 V, a state that no real reference on that supply can reach.
- Cause: an ideal current source keeps its current whatever its supply does.
- Fix: the reference ramps with the supply it hangs from (a PWL current in `benches/stress_body.inc`, the fixture that `stress.sp` and `stress_mix.sp` share).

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

### Offset bench: every DC point needed gmin stepping
- Seen: with the cascoded input mirrors, each point of the offset bench's DC sweeps needed dynamic gmin stepping in signoff's ngspice set-up, and one mismatch sample took 230 to 700 s (30 samples 150 to 240 CPU minutes, against 4 in the plan's run budget; eight samples were run before the run was stopped). `.option gminsteps=1` with the coarse and fine sweeps still took 286 s a sample.
- Cause: the set-up runs ngspice in its HSPICE compatibility mode (`ngbehavior=hsa`), in which the loop of each mirror diode through its cascode (xd1's gate on dp1, the drain of its cascode xcd1, and the same for xd2 and xcd2 in `indrx130_input`) does not converge from the previous point; without that mode only the first operating point steps. A small deck of the bias block and the input stage alone, 11 points, stepped at all 11; removing those cascodes, the diodes or the cascode bias device gave none, and no option tried (abstol, gmin, rshunt, reltol, vntol, itl2, noopiter) helped.
- Fix: the bench ramps the differential input in a transient, 4 us a direction over ±50 mV at the pins, from one operating point; the second direction re-reads the netlist with the ramp reversed. At mismatch sample 1, tt, the two methods agree within the DC sweep's 0.125 mV step: -9.64, -3.56 and 1.95 mV against -9.69, -3.56 and 1.94 mV. The 30 samples take 5.0 CPU minutes (`signoff sim signoff/indrx130.toml offset --corner tt`, drawn blocks extracted), and the sigmas read 4.22, 3.53 and 3.28 mV. The printed hysteresis now holds the ramp's lag, about 50 uV each way, which cancels in the offset.

### cmstep read pulse-width distortion as slow settling
- Seen: in the first whole CI run with the drawn blocks extracted, cmstep printed settle_ns 28.33 ns at ss_cold and sf_cold, the whole plateau, against 0 at the other corners, with no error.
- Cause: the measurement held every edge on a plateau against one final delay, the median of the plateau's last five edges of both directions. At ss_cold and sf_cold the rising and falling delays differ by 111 and 144 ps (prbs pwd), more than the 100 ps tolerance, so every edge of one direction read as unsettled.
- Fix: each edge is held against the final delay of its own direction, the delay of the plateau's last edge of that direction. The pytest cases `test_cmstep_pulse_width_distortion_is_not_settling` and `test_cmstep_settling_under_pulse_width_distortion` (rise 150 ps faster than fall, and the reverse) fail on the old measurement and pass on the new. Re-measured on that run's waveforms, and again in the next whole CI run, settle_ns is 0 at all five corners: every edge after a ramp, the first of them 1.7 and 5 ns after the two ramps end, is within 100 ps of its final delay.


### Datasheet tables: a configuration with no drawn cell stopped the plots
- Seen: `make plots` on the whole CI run of commit a451a90 stopped at the bias cell's configuration, first on a report item `bias_wake/schematic` that it did not know, then on an empty list of extracted cells.
- Cause: for a cell with no layout, signoff reports the row twice, as `bias_wake` and as `bias_wake/schematic`, and the table heading named the extracted cells without a case for none.
- Fix: the reader takes `NAME/schematic` as the row NAME's own item (a name with no row still fails, with or without the suffix; tests in both forms), and the heading says when no cell of a configuration is drawn. The same cause had failed the CI run before it: `signoff/pending` named `bias_wake` only, so the schematic item made the bias configuration FAIL; its row is now `bias_wake*`.

### Crossings report read one part of cmsweep
- Seen: the crossings report gave cmsweep tpd_max 2.119 ns for ss at 100 C, 3.0 V and 1.62 V, where `signoff sim signoff/indrx130.toml cmsweep --corner ss_cold --at temp=100` gave 2.137 ns.
- Cause: the report took the last matching line over the post.log files of the bench's four parts, so every cmsweep figure of the crossings was that of part 4 alone (1.8 to 2.35 V common mode).
- Fix: `benches/review/crossings.sh` takes the largest figure over the parts, and a part that printed none leaves the case with no figure, which fails it. The crossings table of the design review was read again this way.

### A renewed fault patch lost its second file
- Seen: the whole CI run of commit ec75362 failed at the detector's configuration: its planted fault was not caught, since the extracted detector no longer matched its schematic (xnad and xcompp at L = 2 um in the layout, 0.5 um in the schematic).
- Cause: when the detector's wiring moved into `layout/channel.tcl`, the fault patches were renewed for the new line numbers from their first file only; `detect_long_remainder_mirror.patch` changes the layout script and the schematic together, and its schematic half was dropped.
- Fix: the patch renewed from both files; the detector's configuration again catches it by detect_settle (`signoff run signoff/indrx130_detect.toml`). The other renewed patches each change one file.

### Model bench: 2.5 GB in one ngspice start, killed when CI shared the machine
- Seen: the design review of the drawn core (D6) found the model bench at 2.75 GB a run; measured here at tt, the model bench peaked at 2.52 GB, cmsweep at 1.53 GB and amplitude at 0.87 GB (`/usr/bin/time` around `signoff sim ... --corner tt -j 1`). With eight benches at once in CI the kernel killed one.
- Cause: two parts. The model deck kept every node of its many fixtures, and ngspice holds about 0.77 MB for each kit device instance at parse time, so a deck with every fixture and chain in one start needs GBs before the first time step.
- Fix: every bench saves only the vectors that its measurement reads, and the model bench runs as nine ngspice starts (front, amplitude and chain groups), cmsweep as four and amplitude as three (`at = {part = [...]}` in the configuration). At tt the model bench now peaks at 381 MB, cmsweep at 376 MB and amplitude at 290 MB, with the same figures (model_delay 1.33 %, cmsweep tpd 1.467 ns, amplitude delay 1.527 ns). `make memory` measures every bench.

### Model bench: .noise never reached an operating point
- Seen: the first model bench ran its sixteen `.noise` analyses in the deck that also holds the whole macros and their load flops. Each analysis solved its own operating point, none converged after hundreds of gmin steps ("Too many iterations without convergence"), and the run had spent 15 CPU minutes and 2.6 GB before it was stopped at tt. The same deck's `op`, for the transconductances, converged.
- Cause: every `noise` command solves the operating point of the whole deck again, load flops with no clock among it, and `.save` of a few vectors leaves the analysis nothing to write ("no data saved for Noise analysis").
- Fix: `.noise` runs in a second ngspice start that holds only the front-end fixtures at their balance points, at five of the sixteen common modes (0.05, 0.6, 1.2, 1.9, 2.35 V), about 26 s a corner. The bench also runs ngspice under `stdbuf -oL`, since a note on stderr had landed inside a printed transconductance and the log could not be read.
