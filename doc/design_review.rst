Design review of indrx130
=========================

The plan was reviewed once before any circuit was designed, for ordinary operation, for limits
and mode changes, and for its budgets; the failing cases were hand estimates from the kit's
parameters, with nothing simulated. A second review read the plan and the specification later,
again without simulation. A third review read the first cut, the whole receiver working at five
corners on the schematic, with a few simulations of its own. Each table keeps each finding, its
severity, the fix carried by the design, and the test or run that covers it, with what that
showed. In the first two tables figures come from the first cut's schematic, before any block
was drawn, unless a cell says otherwise; in the third and fourth, each figure names its run and
netlist.
"Not run yet" means what it says.

Severity: *major* means a row of the specification could fail or pass wrongly; *minor* means a
margin or a budget.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 22 6 25 42

   * - ID
     - Failing case
     - Severity
     - Fix in the design
     - Test or run, and what it showed
   * - R1
     - A pass NMOS with its gate on vdd18 passes only about 0.5 V at 1.62 V and -40 C, under
       the core NMOS threshold.
     - major
     - No pass device. ``indrx130_shift``: a restoring inverter on vdd3, an in-phase copy
       driving an NMOS follower on vdd18, a g5v0d10v5 inverter on vdd18 that finishes the high
       level, a second g5v0d10v5 inverter, then the core output stage.
     - ``benches/review/r1_shift.sp`` through ``benches/review/run_cases.sh`` (``make
       review``), shift block alone, outside CI, rerun on this revision's shifter (hold port,
       split buffer drives). The core input's high level is 1.620 V, the full vdd18, at
       ss_cold, sf_cold, fs_hot and fs at -40 C. Delay from s2 to out, rise/fall: ss_cold
       0.386/0.480 ns, fs_hot 0.426/0.418 ns, sf_cold 0.335/0.476 ns, fs cold 0.356/0.379 ns
       (first cut: 0.514/0.496, 0.560/0.448, 0.407/0.498 and 0.495/0.405 ns). prbs at all five
       corners: see the CI runs below.
   * - R2
     - At ff_hot vdd18 is 1.98 V, the limit, so any sustained excursion past a core rail fails
       core_stress; a 3.3 V edge into a core gate would add 50 to 90 mV.
     - major
     - No core gate on a node that a 3.3 V edge reaches: two g5v0d10v5 inverters on vdd18 stand
       between the vdd3 signal and the core gates. core_vmax is the largest voltage held 100 ps
       or longer; core_vpeak is printed beside it.
     - Measurement cases ``test_plateau_caught_by_core_vmax`` and
       ``test_spike_caught_by_core_vpeak_only`` pass. Stress bench: tt core_vmax 1.851 V,
       core_vpeak 2.139 V; ff_hot core_vmax 2.035 V in the first cut's CI run, over the limit; its cause was
       another event than the one the first cut's attempts aimed at (B1 and B2 below), and
       ``core_stress`` is pending.
   * - R3
     - The 0.05 V headroom was put on the wrong skewed corner: in this kit fs is the slow NMOS,
       fast PMOS case, where the P pair's N loads have about -0.05 V of margin at 100 C.
     - major
     - Skewed corners fs_hot and sf_cold; P pair and P replica wells on vdd3; 0.1 V saturation
       margin asked of every pair device.
     - ``benches/review/r3_input_headroom.sp``, input stage with detector, legs 0.0/0.1,
       1.15/1.25 and 2.3/2.4 V, outside CI, rerun on this revision (``make review``, schematic).
       Smallest Vds - Vdsat of an input pair device: fs_hot 0.125 V (P pair at 0.05 V), sf_cold
       0.128 V (N pair at 2.35 V), ss_cold 0.277 V (N pair at 2.35 V); of a replica: fs_hot
       0.139 V (P replica at 0.05 V, which read 0.090 V before its sense diode was widened,
       ``doc/failures.md``). Input mirror ratios 1.006 to 1.049 (B4). Pair gm 1.75 to 2.63 mS
       and first-stage gain at balance 2.31 to 3.92 over five corners and the three cases. First
       cut: 0.134, 0.147 and 0.288 V, gm 1.89 to 2.64 mS, A1 2.27 to 6.96. prbs at fs_hot: see
       the CI runs below.
   * - R4
     - A spread of the mean of tPLH and tPHL reads 0 ps for tPLH +200 ps and tPHL -200 ps.
     - major
     - spread_ps is the larger of the spread of mean tPLH and that of mean tPHL.
     - ``test_opposite_edge_shifts_read_as_spread``, both orders, reads 200 ps. prbs spread at all
       corners: see the CI run below.
   * - R5
     - The delay budget summed to 1.9 ns against 1.6 ns, and a cascoded gain tail had no
       headroom at ss_cold.
     - major
     - Single-device gain tail; input-stage P loads at L of 0.5 to 0.8 um.
     - ``benches/review/r5_gain_tail.sp`` through ``benches/review/run_cases.sh`` (``make
       review``), input stage, detector and gain stage on the schematic with unit bias diodes
       from ideal 10 uA sources, an op at 0.05, 1.2 and 2.35 V common mode, each with 0.1 V
       differential (legs as in R3) and balanced, rerun on this revision's 240 uA tail. The gain
       tail's Vds is 0.394 to 0.488 V at ss_cold and 0.675 to 0.761 V at fs_hot, and its Vds -
       Vdsat 0.257 to 0.351 V and 0.467 to 0.553 V, least at 0.05 V balanced. At the other
       corners the least Vds - Vdsat is 0.378 V (sf_cold), 0.668 V (tt) and 1.103 V (ff_hot).
       The tail carries 220 to 245 uA, and s1 sits at 1.52 to 1.58 V at ss_cold, 1.80 to 1.87 V at fs_hot. Gain stage and
       shifter together: R7. Each block's own delay at the five corners comes from the model
       bench's fixtures (``indrx130/characterise.py``; table "Block delays of the model bench"
       below): against the plan's split of 0.45, 0.55 and 0.45 ns at ss_cold and fs_hot, the
       gain stage takes more and the shifter less, and the sum stays under the 2.2 ns row.
   * - R6
     - A wake ending in a zero run reads 20 ns early; an ideal iref into an opened path drives
       the pin far above vdd3.
     - major
     - 1010 for 120 ns after release, then PRBS7; wake is the first bit after which 127 bits in a
       row are right. In power-down iref flows on through the always-on master mirror to vss,
       and only the branches stop.
     - ``test_wake_after_zero_run`` reads 110 ns; ``test_never_waking_fails`` fails the
       measurement. Wake bench at tt: wake 3.42 ns, iref_pd_v 2.291 V, pd_current 20.97 uA. At
       every corner: see the CI run below.
   * - R7
     - A single-ended gain stage leaves 150 to 300 ps of pulse-width distortion.
     - major
     - Symmetrical OTA with rail-to-rail s2 about vdd3/2; its mirrors cascoded at equal Vds
       against the systematic offset (B4, in place of the first cut's 0.9 width trim).
     - edges with 10 mismatch samples at tt: pwd_max 22.9 to 97.1 ps (``signoff sim`` at tt).
       Gain and shifter alone: ``benches/review/r7_gain_shift.sp`` (``make review``),
       schematic, bias from unit diodes, s1p - s1n of ±0.25 V with 150 ps edges through
       1.1 kOhm a leg (the s1 node's resistance, 0.86 to 1.34 kOhm in the R5 deck), bits
       01010101 1100 111000, eight ones, eight zeros and 1010 at 300 Mb/s, out into the flop
       D pin and 4 fF. The s1 common mode is that of the input stage and detector at their
       operating point in the same deck, balanced at 1.2 V: 1.528 V (sf_cold) to 2.416 V (ff_hot). Mean
       tPLH / tPHL / tPLH - tPHL from the s1 crossing to out at vdd18/2, seven edges each, on
       this revision (rebuilt shifter, 240 uA gain tail): tt 922 / 959 / -37 ps, ss_cold
       927 / 982 / -55 ps, ff_hot 952 / 961 / -10 ps, fs_hot 1072 / 1069 / 2 ps, sf_cold
       878 / 960 / -82 ps, tt at vdd3 3.0 V 950 / 988 / -38 ps, tt at 3.6 V 905 / 941 / -35
       ps. The fall is the slower edge except at fs_hot, vdd3 moves the difference by 2 ps at
       tt, and the edges of each kind span at most 13.9 ps over the pattern. The mean of the
       two edges, 0.92 to 1.07 ns, is near the plan's 1.0 ns for the two blocks. The planted
       fault ``tests/faults/gain_weak_pulldown.patch`` (the NMOS mirror's output at half width,
       on a copy) reads tPHL 1294 ps and tPLH - tPHL -496 ps at tt.
   * - R8
     - The CI budget left out half of what CI runs.
     - minor
     - Every item budgeted at 60 CPU minutes in all.
     - CPU time of each bench from the whole CI run: see the table below (about 116 CPU
       minutes, 23.5 minutes of wall time on 6 cores). With 2 workers the whole of ``.ci/run``
       took 60.1 minutes of wall time (below the table).
   * - R9
     - A 10 ns detector settling budget equals the cm_step row's 10 ns guard.
     - minor
     - Budget 7 ns.
     - cmstep prints settle_ns: 5 ns at tt; at every corner, see the CI run below.
   * - R10
     - Pairing edges by nearness breaks at 500 Mb/s, where a delay can exceed a bit.
     - minor
     - Edges paired by bit index.
     - ``test_delay_longer_than_a_bit`` passes; prbs500 at every corner in CI.
   * - R11
     - The load left out the 20 um output wire.
     - minor
     - Load is the flop D pin plus 4 fF of wire.
     - ``benches/three_macros.inc``, ``stim/cmsweep300.inc`` (written by the stimulus
       generator), ``stress_body.inc``, ``wake.sp``, ``cmstep.sp`` and ``noise.sp`` read: each output
       has the flop and the 4 fF wire.
   * - R12
     - Bias lines charged in series take 45 to 90 ns to wake at ss_cold.
     - minor
     - One branch per consumer (five lines), each switched off in power-down, P lines with a wake booster.
     - Wake at tt 3.42 ns (first cut). The wake bench now prints each line's time to 95 % (B3):
       in the last whole CI run, at ss_cold vbni 1.37, vbpi 5.65, vbnd 2.88, vbpd 4.50 and vbng
       2.52 ns; the slowest line at any corner is vbpi at ff_hot, 12.62 ns.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 22 6 25 42

   * - ID
     - Failing case
     - Severity
     - Fix in the design
     - Test or run, and what it showed
   * - S1
     - A dead zone between the N and P pairs' ranges, just above 1.2 V, passes every row: prbs
       samples 0.05, 1.2 and 2.35 V only, and the cmstep ramp crosses the gap in well under a
       nanosecond, inside the bits that its row ignores.
     - major
     - Held for the plan. The project adds the cmsweep bench: short PRBS7 at sixteen static
       common modes (0.05, 0.3, 0.6, 0.9 to 1.9 V in 0.1 V steps, 2.1 and 2.35 V), with the own
       rows ``receive_cmsweep`` (no error) and ``delay_cmsweep`` (2.2 ns) at every corner. The model bench characterises the input stage with the detector, and runs the whole macro, at the same sixteen common modes, so that the model_delay row is held across the crossover too.
     - At tt, 0 errors and tpd_max 1.190 ns. At every corner: see the CI run below.

Review of the first cut
-----------------------

Each repair is at its cause; "CI run" is the whole CI run of ``make test`` of this revision,
with the input stage and the detector drawn and extracted (capacitance only) and the other
blocks on the schematic, whose figures are in the corner table below.

.. list-table::
   :header-rows: 1
   :widths: 5 22 6 25 42

   * - ID
     - Failing case
     - Severity
     - What was done
     - Test or run, and what it showed
   * - B1
     - core_stress came mainly from vdd3 collapsing under a live vdd18, and out went high and
       stayed high once vdd3 was gone; pd rising and vdd3 ramping also passed the limit.
     - major
     - A vdd3-present flag made on vdd18 alone, joined with pd into ``hold``
       (``indrx130_bias``). While hold is up the down-shift stage's pull-ups lose their supply,
       shifted is held low, Xholdp holds buffered high and out low, and a make-before-break
       sequencer opens the buffer's pull-down only after Xholdp is on. buffered has separate
       pull-up and pull-down drives.
     - out_low_unpowered (own row, out above vdd18/2 while vdd3 is under 1.9 V): 0 ns at all five corners, and 0 ns in stress_mix.
       core_stress at ff_hot: 1.99275 V (tt 1.814 V; 1.651 to 1.653 V at the 1.62 V corners), and stress_mix (vdd3 3.0 V, vdd18 1.98 V) 1.9912 V, still
       over 1.98 V: what is left comes at each rise of buffered and at the hold changes. Three
       recorded attempts at that cause (``doc/failures.md``) did not close it; the best, a
       charge-cancelling NMOS on buffered, gave 1.98899 V and slowed the data path, so it was not
       kept. Both rows stay pending.
   * - B2
     - The stress figure named the instant of the worst pair's peak, not the held level.
     - major
     - The measurement prints every pair whose held level passes the limit, with the start and
       end of its held window, and the peak apart.
     - ``test_plateau_and_peak_named_at_their_own_times`` (both orders),
       ``test_every_held_stretch_listed`` and ``test_pair_under_the_limit_not_listed`` pass.
   * - B3
     - The wake bench passed a macro whose power-down did nothing (pd disconnected: wake 3.42 ns,
       1060 uA in power-down, row met).
     - major
     - The wake measure fails unless out stays low while pd is high; the data toggle through
       power-down; the own row pd_current (25 uA, both supplies, iref included); each bias
       line's time to 95 % is printed (R12).
     - ``test_wake_fails_when_pd_is_ignored``, ``test_wake_fails_on_data_held_through_power_down``
       and ``test_wake_bias_lines_read_their_95_percent_time`` pass. CI run of commit a820fd0: wake 10.09 ns at all five corners (limit 100 ns), pd_current 21.54 to 24.12 uA (limit 25 uA), out low through every power-down; the slowest line to 95 % is vbpi, 5.09 to 14.21 ns (fs_hot).
   * - B4
     - Mirror outputs at another Vds than their diodes: the input stage's P-path mirrors carried
       1.345 to 1.64 times their diode's current at ss_cold; the gain stage's 0.9 width trim held
       at one level and corner.
     - major
     - Input stage: wide-swing cascoded NMOS mirrors, diode and output at the same Vds, and the
       mirror 100/10 um for the P pair's headroom. Gain stage: all four mirror paths cascoded
       from two 10 uA gate lines; the trim is gone.
     - Input mirror ratios 1.006 to 1.049 over five corners and three common modes (R3 deck,
       ``make review``, schematic). Gain stage systematic offset 0.28 to 4.6 mV over five
       corners (scratch DC sweep, schematic). The cascodes cost delay: fs_hot 1.87 against
       1.63 ns (``doc/failures.md``). Spread and pwd at five corners: CI run.
   * - B5
     - Finger counts that could not be drawn common-centroid, replicas that were no slice of
       their pair.
     - major
     - Every pair re-fingered from one unit with even counts (input stage: N pair 20 x 2.4 um,
       P pair 20 x 10 um; detector: replicas as fingers of their pair's own width); both blocks
       drawn common-centroid with a dummy at each end (``layout/``).
     - ``drc``, ``lvs`` and ``pex`` pass in both block configurations (CI run); the schematics
       that LVS matches are the ones the whole macro simulates, so the extracted figures differ
       from the schematic by parasitics only. The planted layout fault (a pair's drains swapped)
       is caught by ``lvs``.
   * - B6
     - The detector's compensating current settled 10.1 to 11.0 ns after a 5 ns common-mode
       ramp, against 7 ns.
     - major
     - A 5:1 remainder mirror at L = 0.5 um with a 60 uA sink, a sense mirror of four times the
       replica current, narrow sense fingers, and a small standing current in each sense diode;
       mid-range current and current budget kept.
     - detect_settle on the drawn detector: 5.19 to 6.65 ns at the five corners, worst fs_hot (CI run, ``signoff run signoff/indrx130_detect.toml``; 6.31 ns before the P sense diode was widened). Schematic, tt / fs_hot: 3.45 / 4.37 ns
       (``doc/failures.md``). cmstep at five corners: CI run. The planted fault (the P remainder
       mirror at a long L) is caught by detect_settle.
   * - B7
     - Delay grew with input amplitude: at ±450 mV a PMOS load lost all its current and the
       cross-coupled PMOS pulled s1 to vdd3; the input stage's delay at ss_cold grew from 418 to
       1116 ps (CM 0.3 V).
     - major
     - The cross-coupled pair is NMOS on its own 60 uA tail, so it only sinks a bounded current,
       and a 40 uA PMOS keeper holds each mirror diode on: the s1 swing is bounded, 0.19 to
       0.40 V at ss_cold over the three amplitudes (block deck below).
     - Amplitude bench (±100, ±200, ±450 mV, three common modes each) with the own rows
       receive_amplitude, delay_amplitude and spread_amplitude at five corners: 0 errors, delay at most 1.809 ns (fs_hot), spread at most 269.5 ps (sf_cold), all met (CI run). The
       stage alone still grows 44 to 66 ps from ±100 to ±450 mV at ss_cold (474 to 540 ps at CM
       0.3 V, 320 to 365 ps at 1.2 V, 209 to 253 ps at 2.1 V; ``benches/review/b7_input_amplitude.sp``,
       schematic), as the swing grows from 0.20 to 0.33 V and the starved load slows. Recorded
       attempts, same deck, scratch copies of the stage, none kept: (1) cross-coupled pair and
       its tail halved: 417 to 493, 282 to 328, 156 to 192 ps, growth 36 to 76 ps, and less
       first-stage gain; (2) its tail cut to a leak: 417 to 501, 287 to 340, 157 to 205 ps,
       growth 48 to 84 ps; (3) keepers 60 uA: 439 to 490, 300 to 339, 206 to 266 ps, growth 39
       to 59 ps. With ideal tail currents in place of both tail devices (a diagnostic, not a
       design) the growth stays 43 to 58 ps, so the tail nodes' capacitance is not its cause.
       ``amplitude_growth`` stays pending.

Review of the drawn core
------------------------

One round after the input stage and the detector were drawn and extracted and the model and
datasheet were built. "CI run" is the whole CI run of ``make test`` named in the corner table
below, with the input stage, the detector and the level shifter as their extracted netlists
(capacitance only) and the gain stage and the bias cell on the schematic; the gain stage is
drawn and extracted in its own configuration.

.. list-table::
   :header-rows: 1
   :widths: 5 22 6 25 42

   * - ID
     - Failing case
     - Severity
     - What was done
     - Test or run, and what it showed
   * - D1
     - core_stress at data edges: buffered's pull-down, gated by inphase (a 3.6 V edge), let
       go before the pull-up conducted, so buffered floated under vss while out was still high
       (1.99275 V at ff_hot).
     - major
     - The shifter rebuilt: buffered is one static NAND2 of core devices on vdd18, of shifted
       and run (the inverse of hold). shifted comes from a thick down-shift whose follower and
       pull-down are gated by a cross-coupled NAND pair on vdd3 (up, down), both high for one
       gate delay at each edge, so that every edge of shifted is make-before-break and the
       3.3 V gate edges push shifted only the way it is going. Seventeen recorded attempts at
       this topology, each with its figure and run, are in ``doc/failures.md``.
     - shift_stress on the extracted shifter (CI run): 1.812, 1.637, 1.9899, 1.635 and 1.634 V
       at tt, ss_cold, ff_hot, fs_hot and sf_cold; ff_hot is 10 mV over and pending. core_stress
       2.0191 V and core_stress_mix 2.0186 V at ff_hot (CI run), pending: the worst pairs are now
       on hold (run to hold at data edges); leaving hold aside, buffered still reaches 1.9899 V
       (against vss) and shifted 2.0126 V (stress_mix), both over the limit. prbs
       before and after (``signoff sim signoff/indrx130.toml prbs --corner C``): the shifter
       before, input stage and detector extracted, 1.5123 ns at ss_cold and 1.4793 ns at
       sf_cold; the rebuilt shifter on the same netlists 1.5996 ns (+87.3 ps) and 1.5462 ns
       (+66.9 ps); in the CI run, with the drawn shifter extracted, 1.7252 and 1.6609 ns, the
       extraction adding about 120 ps (``doc/failures.md``, level shifter layout).
   * - D2
     - The hold-change events: Xholdp's slow gate, a contention window at hold entry, a
       floating foot and a supply node under vss.
     - major
     - The sequencer, Xholdp, the switched foot and the switched down-shift supply are gone.
       hold drives a core run inverter, and run the NAND; the NAND's middle node is tied to vss
       in hold (Xnandtie) and Xshiftoff holds shifted at vss in hold, so no node floats in
       either domain with the other supply off.
     - The shift bench raises hold and pd3 four times while data flows (both together and
       hold alone, each with s2 high and low): out stays low through each, and in the whole macro
       out_low_unpowered reads 0 ns at all five corners and in stress_mix (CI run). No node of the
       shifter floats with either supply off: with vdd3 off up and down are held by bleeds and
       shifted by Xshiftoff; restored and inphase then gate only unpowered devices. The hold
       line itself, driven by the bias cell through a 0.42 um NMOS, now carries the worst
       core_stress events (D1); it is rebuilt with the bias cell.
   * - D3
     - The wake booster is a closed loop without compensation, and vcas wakes in 26 to 34 ns.
     - major
     - Not in this revision: the bias cell is rebuilt open-loop next. Its locked row bias_wake
       now runs on the schematic (``signoff/indrx130_bias.toml``, ``benches/bias.sp``).
     - bias_wake on the schematic (CI run): 12.84, 10.33, 16.59, 16.64 and 9.49 ns at tt,
       ss_cold, ff_hot, fs_hot and sf_cold against 10 ns; pending until the rebuild.
       booster_settle 18.02 to 25.49 ns and booster_overshoot 14.27 to 31.47 % (CI run),
       pending as before.
   * - D4
     - The drawn pairs' dummies were separate cells on their own diffusion, and both edge
       fingers of every row belonged to one half of its pair.
     - major
     - Every matched row of the input stage and the detector, tails and cascodes included,
       redrawn with dummy gates abutted at the finger pitch on the same diffusion and tied as
       shorted dummies, edge fingers shared between the halves (ABBA BAAB) and equal drain
       strips; the gain stage and the shifter drawn the same way; the four block scripts on one
       file of drawing helpers (``layout/draw.tcl``).
     - drc, lvs and pex pass for all four drawn blocks (CI run). input_gain 2.78 to 3.58
       (limit 2) and detect_settle 4.24 to 5.66 ns (limit 7 ns; 6.65 ns before the redraw) at the
       five corners. The planted fault that draws a pair's end fingers as live fingers on the
       inputs in place of tied dummies (``tests/faults/input_dummy_on_input.patch``) is caught
       by lvs, as are a pair's drains swapped and the shifter's NAND tie gated by run; the gain
       stage's cascodes drawn with end dummies were caught by gain_delay (0.925 ns at ff_hot)
       until the gain tail went to 240 uA, and read 0.788 ns since, a listed miss. Offset sigma
       5.24, 4.19 and 3.46 mV (30 samples, tt; limit 8 mV). The drawn gain stage meets
       gain_delay alone (0.752 ns at ff_hot) but the whole macro runs it as its schematic
       (pending, ``doc/failures.md``).
   * - D5
     - CI skipped a test: the plots test skipped without matplotlib.
     - minor
     - CI installs matplotlib.
     - pytest in the CI run: 212 passed, none skipped.
   * - D6
     - The model bench kept every node, 2.5 to 2.75 GB a run, and the kernel killed it when
       CI shared the machine.
     - major
     - Every bench saves only the vectors that it reads; the model bench runs as nine ngspice
       starts, cmsweep as four and amplitude as three (``doc/failures.md``).
     - Peak resident memory and CPU time of every bench at tt (``make memory``, table below):
       every bench under 1 GB. The CI run, eight benches at once on 8 cores, was green in 12.3
       minutes of wall time and 80 CPU minutes.
   * - D7
     - The shifter's core N ring had its tap 0.095 um from the thick-oxide mark round the vdd18
       thick N ring, against the kit's 0.18 um (diff/tap.23); signoff's drc does not check that
       rule.
     - major
     - The core rings placed 0.1 um further out (``layout/indrx130_shift.tcl``,
       ``doc/failures.md``).
     - The kit's older KLayout deck with its front-end section on, by hand outside CI, on the
       four drawn blocks of commit 2e0ab9f: no diff/tap.23. signoff's drc, lvs and pex of the
       shifter pass in the CI run of that commit (wiring 89.08 fF); no CI check covers the rule.

Crossings of the corners
------------------------

The five corners leave some supply and temperature combinations out. ``benches/review/crossings.sh``
(``make crossings``, outside CI) runs the two shortest whole-macro benches, cmsweep and stress,
at seven of them, each as ``signoff sim signoff/indrx130.toml BENCH --corner CORNER --at vdd=V3
--at vdd18=V18 --at temp=T -j 1 --out OUT/CASE_BENCH``: the corner brings its kit section and
its res and cap, and ``--at`` sets vdd3, vdd18 and the temperature. signoff reached every case.
The macro has no kit resistor or capacitor (its extracted wiring is plain capacitance), so the
res and cap settings move nothing, and passives against transistors need no case of their own.
The runs of this revision, of the tree of commit a820fd0 with ``OUT=build/crossings``, had the
input stage, the detector and the level shifter as their extracted netlists (capacitance only)
and the bias cell and the gain stage on the schematic, as the CI run. Each case is judged by the
rows these benches carry: receive_cmsweep (0 errors), delay_cmsweep (2.2 ns), out_low_unpowered
(0 ns) and core_stress (1.98 V). A cmsweep figure is the worst of the bench's four parts. core_stress binds only where vdd18 is 1.98 V; where it is
1.62 V, core_vmax is read against vdd18 itself, as how far anything is held past the core rail.
In every case cmsweep received with 0 errors and out stayed low while vdd3 was under 1.9 V.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 57

   * - ID
     - Case
     - Status
     - Run, and what it showed
   * - C1
     - ff (fast NMOS and PMOS, res and cap low) at -40 C, vdd3 3.0 V, vdd18 1.62 V.
     - met
     - ``--corner ff_hot --at vdd=3.0 --at vdd18=1.62 --at temp=-40``. cmsweep tpd_max 1.478 ns.
       core_vmax 1.6535 V, 34 mV past vdd18 (run to hold); core_vpeak 1.715 V. The flag repair
       of the first cut's review (vdd3-present sensed on vdd18 alone) holds: out_low_unpowered
       0 ns.
   * - C2
     - ss (slow NMOS and PMOS, res and cap high) at 100 C, vdd3 3.6 V, vdd18 1.98 V.
     - major, pending
     - ``--corner ss_cold --at vdd=3.6 --at vdd18=1.98 --at temp=100``. cmsweep tpd_max 1.980 ns.
       core_vmax 2.0248 V against 1.98 V, run to hold at a data edge (313.7 ns), the events of
       ``core_stress``; core_vpeak 2.072 V.
   * - C3
     - tt at 27 C, vdd3 3.0 V with vdd18 1.98 V: the lowest vdd3 under the highest vdd18.
     - major, pending
     - ``--corner tt --at vdd=3.0 --at vdd18=1.98``. cmsweep tpd_max 2.000 ns. core_vmax
       2.0187 V against 1.98 V, run to hold (81.3 ns), as C2 and ``core_stress_mix``;
       core_vpeak 2.073 V.
   * - C4
     - tt at 27 C, vdd3 3.6 V with vdd18 1.62 V: the highest vdd3 over the lowest vdd18.
     - met
     - ``--corner tt --at vdd=3.6 --at vdd18=1.62``. cmsweep tpd_max 1.927 ns. core_vmax
       1.6644 V, 44 mV past vdd18; core_vpeak 1.716 V.
   * - C5
     - fs (slow NMOS, fast PMOS) at -40 C, vdd3 3.0 V, vdd18 1.62 V.
     - met
     - ``--corner fs_hot --at temp=-40``. cmsweep tpd_max 1.573 ns. core_vmax 1.6632 V, 43 mV
       past vdd18; core_vpeak 1.733 V.
   * - C6
     - sf (fast NMOS, slow PMOS) at 100 C, vdd3 3.0 V, vdd18 1.62 V.
     - met
     - ``--corner sf_cold --at temp=100``. cmsweep tpd_max 2.015 ns. core_vmax 1.6631 V, 43 mV
       past vdd18; core_vpeak 1.699 V.
   * - C7
     - ss at 100 C, vdd3 3.0 V, vdd18 1.62 V.
     - major, met
     - ``--corner ss_cold --at temp=100``, as own row delay_ss_hot. cmsweep tpd_max 2.137 ns
       (2.214 before the 240 uA gain tail). core_vmax 1.6732 V, 53 mV past vdd18.

Stability of the wake boosters
------------------------------

The specification asks that each feedback loop's stability be shown. The wake booster on each P
bias line is one. Its figures come from single runs of the booster bench, one corner at a time
(``signoff sim signoff/indrx130.toml booster --corner C --out build/w/booster``), with the input
stage and the detector as their extracted netlists (capacitance only) and the bias cell on the
schematic. The bench has not yet been part of a whole CI run.

.. list-table::
   :header-rows: 1
   :widths: 5 22 6 25 42

   * - ID
     - Failing case
     - Severity
     - What was done
     - Test or run, and what it showed
   * - booster_stability
     - The wake booster on each P line is a local feedback loop (gain 32 on vbpi, 16 on vbpd)
       whose settling only the wake bench's time to 95 % showed; no step run of the booster
       alone had been made.
     - minor
     - The booster bench (``benches/booster.sp``): two bias cells, each loaded by the extracted
       input stage and detector, inputs static at ±100 mV and 0.05 or 2.35 V common mode. Each
       line gets the wake step and then a 2 ns current pulse (150 uA into vbpi, 70 uA into
       vbpd) that lifts it 0.42 to 0.57 V and turns its booster on. Own rows booster_settle
       (within 1 % of the wake step, 10 to 14 mV, at most 10 ns, after R12) and
       booster_overshoot (at most 10 %, about what a second-order loop with 60 degrees of phase
       margin gives). No loop-gain run: the loop cannot be broken without changing the bias
       cell, and at the settled point the booster is off, so a small-signal run shows the diode
       alone.
     - Both rows missed at all five corners (table below): booster_settle 18.04 to 25.63 ns,
       worst vbpi's wake at 0.05 V and fs_hot; booster_overshoot 14.37 to 31.98 %, worst
       vbpd's wake at ff_hot. Each line passes through its band once and does not ring; it
       overshoots and then returns slowly. Cause in ``doc/failures.md``; both rows are pending.
       Three recorded attempts on the bias cell are listed there, and none was kept. The third
       (a charge return on iref against the kick of the master's gates at wake, thresholds at
       three quarters of the final sense current, lower gain, bleeds on wp*) met
       booster_overshoot at all five corners, 2.27 to 6.99 % (single runs, ``signoff sim
       signoff/indrx130.toml booster --corner C --out build/w/booster_fix/attempt3_C``,
       schematic bias cell). It left booster_settle at 26.09 to 36.49 ns, vbpi's wake at 0.05 V,
       and delayed the wake at fs_hot from 10.09 to 16.75 ns. What limits booster_settle is the
       input stage's cascode bias vcas, which takes about 40 ns to come up at wake: with vcas
       held at its settled value in a scratch copy, the third attempt settled in 7.38 to
       11.27 ns at tt, ff_hot and fs_hot.
       ``tests/test_booster.py`` passes. The planted fault
       ``tests/faults/booster_threshold_at_final.patch`` (threshold sinks four times wider) was
       run by hand, not as a ``[[fault]]`` entry, on a copy of the project: ``rsync -a --exclude
       build/w --exclude .git ./ /tmp/booster-fault && cd /tmp/booster-fault && patch -p1 <
       tests/faults/booster_threshold_at_final.patch && signoff sim signoff/indrx130.toml
       booster --corner tt --out build/w/booster``. The lines never settle (a relaxation cycle
       of about 25 mV peak to peak every 15 to 22 ns), the measure stops with "not settled at
       60.0 ns" and both rows get no figure, against 20.54 ns and 22.82 % without the fault.
       The wake bench on the same copy at tt still met its rows (wake 10.09 ns, vbpi to 95 % in
       8.44 ns).

Each cell gives the settling time in ns and the overshoot in percent of the step, the worse of
the two common modes; a pulse is timed from its end.

.. list-table::
   :header-rows: 1

   * - Corner
     - vbpi wake
     - vbpi pulse
     - vbpd wake
     - vbpd pulse
     - Passes through the band, most
     - booster_settle, ns / booster_overshoot, %
   * - tt
     - 20.54 / 17.7
     - 15.99 / 11.5
     - 9.67 / 22.8
     - 10.86 / 3.8
     - 1
     - 20.54 / 22.82
   * - ss_cold
     - 19.24 / 10.5
     - 13.29 / 6.1
     - 8.47 / 15.0
     - 7.94 / 0.1
     - 1
     - 19.24 / 14.97
   * - ff_hot
     - 21.81 / 26.4
     - 19.64 / 17.3
     - 12.12 / 32.0
     - 12.72 / 9.8
     - 1
     - 21.81 / 31.98
   * - fs_hot
     - 25.63 / 21.5
     - 19.22 / 9.6
     - 12.10 / 25.9
     - 12.80 / 4.6
     - 1
     - 25.63 / 25.92
   * - sf_cold
     - 18.04 / 9.8
     - 12.04 / 7.9
     - 7.86 / 14.4
     - 6.60 / 1.3
     - 1
     - 18.04 / 14.37

Corner results of the whole CI run, drawn blocks extracted
----------------------------------------------------------

From the whole CI run of ``make test`` of commit a820fd0 (``.ci/run`` on a clean clone, empty
HOME), with the input stage, the detector and the level shifter as their extracted netlists
(capacitance only) and the bias cell and the gain stage on the schematic, at the five corners of
the locked limits. The last column comes from the block configurations, each on its extracted
block alone. The cells were copied from the run's ``spec/values.csv`` files and, for prbs500
and cmstep, from the figures in their run folders. Against the run of commit a451a90, before the
gain stage's tail went from 180 to 240 uA, the delay fell by 0.07 to 0.10 ns at every corner,
pwd rose (86.6 against 69.2 ps at worst) and the supply current at tt rose by 0.10 mA.

.. list-table::
   :header-rows: 1

   * - Corner
     - prbs errors / tpd_max, ns / spread, ps / pwd, ps
     - prbs500 errors / tpd_max, ns
     - cmsweep errors / tpd_max, ns
     - amplitude errors / tpd_max, ns / spread, ps
     - cmstep errors / settle, ns
     - wake, ns / pd current, uA
     - core_vmax, V
     - rj, ps
     - input_gain a1_cm120 / detect_settle, ns
   * - tt
     - 0 / 1.667 / 151.3 / 22.2
     - 0 / 1.666
     - 0 / 1.710
     - 0 / 1.713 / 151.3
     - 0 / 0
     - 10.09 / 22.65
     - 1.839
     - 0.955
     - 3.24 / 4.31
   * - ss_cold
     - 0 / 1.638 / 211.2 / 7.5
     - 0 / 1.631
     - 0 / 1.656
     - 0 / 1.699 / 253.6
     - 0 / 0
     - 10.09 / 21.59
     - 1.676
     - 0.828
     - 3.54 / 4.24
   * - ff_hot
     - 0 / 1.794 / 41.7 / 54.7
     - 0 / 1.786
     - 0 / 1.842
     - 0 / 1.794 / 58.5
     - 0 / 0
     - 10.09 / 24.12
     - 2.019 (over 1.98)
     - 1.165
     - 2.87 / 4.60
   * - fs_hot
     - 0 / 2.013 / 225.2 / 86.6
     - 0 / 2.008
     - 0 / 2.036
     - 0 / 2.013 / 234.2
     - 0 / 0
     - 10.09 / 21.54
     - 1.663
     - 1.168
     - 2.78 / 5.66
   * - sf_cold
     - 0 / 1.564 / 215.4 / 44.0
     - 0 / 1.563
     - 0 / 1.590
     - 0 / 1.654 / 256.4
     - 0 / 0
     - 10.09 / 22.31
     - 1.666
     - 0.807
     - 3.58 / 4.37

pwd_mismatch at tt: 28.1 to 166.6 ps over the 10 samples (limit 250 ps). Offset sigma over 30
samples at tt: 5.24, 4.19 and 3.46 mV at 0.05, 1.2 and 2.35 V common mode (limit 8 mV; a sigma
from 30 samples has a standard error of about 13 %). Supply current at tt 1.989 mA (limit
2.5 mA). stress_mix at ff_hot: core_vmax 2.0186 V. Wake is read in whole bits of 3.33 ns, and
reads 10.09 ns at all five corners (6.75 ns at sf_cold in the run of commit a451a90, one bit
earlier). The booster bench gave booster_settle 20.49, 19.21, 21.84, 25.49 and 18.02 ns and
booster_overshoot 22.46, 14.77, 31.47, 25.39 and 14.27 % at tt, ss_cold, ff_hot, fs_hot and
sf_cold, both rows pending. At the five corners the delay stays 0.16 ns or more under its 2.2 ns
limit (delay_cmsweep 0.164 ns), and at ss, 100 C, 3.0 V and 1.62 V the own row delay_ss_hot
reads 2.137 ns (crossing C7), with the gain stage on the schematic. With the drawn gain stage as
well, delay_ss_hot reads 2.274 ns (pending, a scratch run outside CI).

Block delays and the model, from the whole CI run of commit fb16b95
-------------------------------------------------------------------

This section is of the run of commit fb16b95, before the shifter was rebuilt and drawn; the
model bench's figures of the run of commit a451a90 are in the datasheet's generated model table.
The model bench (``python3 -m indrx130.characterise``) of that run, one run a corner.
Its fixtures hold each block alone: the input stage with the detector, loaded by the gain stage and
the shifter, its bias lines from ideal 10 uA sources into unit diodes, at the sixteen cmsweep
common modes with ±100 mV, and at 1.2 V with ±200, ±300 and ±450 mV; the shifter driven at s2 by
ramps of 0.25, 0.5 and 1 ns, loaded by the flop and the wire. The input stage and the detector
are extracted, the gain stage and the shifter schematic. Block delays are the means over both
edge directions and the sixteen common modes (the largest in brackets): input stage from the pins
to the s1p - s1n crossing, gain stage from there to s2 at vdd3/2, shifter from there to out at
vdd18/2 at the s2 slope of each fixture. The plan's split at ss_cold and fs_hot was 0.45, 0.55 and
0.45 ns (R5). delay_error_pct is the model's worst error in mean tPLH or tPHL against the whole
macro at the same sixteen common modes. Offset and rj are estimates: offset from each matched
pair's gm at the balance point and the kit's threshold mismatch (8.2 and 12 mV um), set beside the
offset bench's 30 samples at tt (3.31, 3.35 and 4.90 mV, pooled with the 30 of the run before
3.79, 3.44 and 4.17 mV); rj from .noise, beside the noise bench.

.. list-table::
   :header-rows: 1

   * - Corner
     - input / gain / shifter, ps
     - delay_error_pct (worst CM)
     - pwd model / chain, ps
     - offset estimate at 0.05 / 1.2 / 2.35 V, mV
     - rj estimate / noise bench, ps
     - PRBS15 eye, ps (at 1e-12)
   * - tt
     - 495 (545) / 681 (730) / 355 (378)
     - 1.28 (1.0 V)
     - 53.0 / 49.6
     - 5.22 / 3.65 / 3.94
     - 1.053 / 0.996
     - 3269.0 (3255.6)
   * - ss_cold
     - 407 (479) / 616 (655) / 420 (460)
     - 0.64 (2.35 V)
     - 110.6 / 113.2
     - 5.40 / 3.72 / 4.10
     - 0.922 / 0.869
     - 3215.4 (3202.9)
   * - ff_hot
     - 572 (622) / 759 (775) / 332 (340)
     - 1.52 (0.6 V)
     - 8.4 / 7.2
     - 5.10 / 3.69 / 3.71
     - 1.271 / 1.206
     - 3316.0 (3299.5)
   * - fs_hot
     - 578 (633) / 716 (784) / 437 (452)
     - 0.43 (1.1 V)
     - 28.8 / 31.6
     - 5.13 / 3.74 / 4.30
     - 1.306 / 1.216
     - 3293.5 (3276.2)
   * - sf_cold
     - 383 (469) / 635 (672) / 393 (455)
     - 1.91 (1.8 V)
     - 145.9 / 148.6
     - 5.48 / 3.67 / 4.22
     - 0.929 / 0.843
     - 3176.9 (3165.1)

Against the plan's split the gain stage takes 0.07 to 0.17 ns more at ss_cold and fs_hot, the
input stage 0.13 ns more at fs_hot, and the shifter 0.01 to 0.03 ns less; the whole chain stays
0.4 ns or more under its 2.2 ns row. Against the pooled 60 samples the offset estimate at tt is 1.4 mV high at
0.05 V and within 0.3 mV at 1.2 and 2.35 V, so the sum of the terms is pessimistic where the P
pair alone carries the signal. The planted fault of the row, the detector's currents
crossed in the top cell, leaves every block figure as it is and moves only the chain: in the same
whole CI run its faults check read model_delay 16.5 to 21.0 % at the five corners, worst at ff_hot.

Corner results of the first cut's CI run
----------------------------------------

The rows named "see the CI run below" in the first two tables, from the first cut's whole CI
run of ``make test``, schematic, at the five corners of the locked limits (figures as the
benches print them).

.. list-table::
   :header-rows: 1

   * - Corner
     - prbs errors (R1, R3)
     - tpd_max, ns
     - spread, ps (R4)
     - pwd, ps
     - wake, ns / iref_pd_v, V (R6)
     - cmstep errors / settle, ns (R9)
     - prbs500 errors (R10)
     - cmsweep errors / tpd_max, ns (S1)
   * - tt
     - 0
     - 1.161
     - 125.7
     - 23.1
     - 3.42 / 2.291
     - 0 / 5
     - 0
     - 0 / 1.190
   * - ss_cold
     - 0
     - 1.229
     - 229.8
     - 10.9
     - 3.42 / 2.477
     - 0 / 5
     - 0
     - 0 / 1.252
   * - ff_hot
     - 0
     - 1.207
     - 108.3
     - 47.5
     - 3.42 / 2.089
     - 0 / 5
     - 0
     - 0 / 1.211
   * - fs_hot
     - 0
     - 1.375
     - 216.6
     - 73.5
     - 3.42 / 2.347
     - 0 / 5
     - 0
     - 0 / 1.399
   * - sf_cold
     - 0
     - 1.184
     - 214.1
     - 71.0
     - 3.42 / 2.226
     - 0 / 5
     - 0
     - 0 / 1.205

wake and settle are read in whole bits (3.33 ns at 300 Mb/s): 3.42 ns means that the run of
127 right bits starts at the second bit after release, and 5 ns that the delay is settled within two bits of a
ramp's end, inside the 7 ns budget. In power-down the macro draws 20.6 to 21.4 uA over the
corners, iref itself.

Run budget of the whole CI run, drawn blocks extracted (R8)
-----------------------------------------------------------

CPU minutes of each item in the whole CI run of ``make test`` of commit a451a90 (``.ci/run`` on a
clean clone, empty HOME, 8 cores): each figure is the time from a run's deck (or a command
bench's start) to its log in its run folder, one ngspice thread a run. The whole run took 12.3
minutes of wall time and 80 CPU minutes (``/usr/bin/time`` around ``.ci/run``: 79.3 user, 0.7
system), inside the 30 minutes asked; the benches below take about 76 CPU minutes, against the
plan's 60. The block configurations' faults (three caught by lvs, two by their block rows at
five corners), drc, lvs and pex of the four drawn blocks take a few seconds each. The amplitude
bench is the largest item, stress and the model bench with its planted fault next.

.. list-table::
   :header-rows: 1

   * - Item
     - Runs
     - Measured, CPU min
     - Longest run, s
   * - prbs
     - 5
     - 5.4
     - 73
   * - prbs500
     - 5
     - 4.1
     - 55
   * - edges
     - 10
     - 3.3
     - 21
   * - offset (transient ramps)
     - 30
     - 5.5
     - 13
   * - cmstep
     - 5
     - 0.5
     - 6
   * - wake
     - 5
     - 1.4
     - 18
   * - stress
     - 5
     - 9.6
     - 125
   * - stress_mix
     - 1
     - 1.9
     - 111
   * - noise
     - 5
     - 0.2
     - 3
   * - cmsweep (four parts a corner)
     - 20
     - 8.1
     - 29
   * - amplitude (three parts a corner)
     - 15
     - 16.2
     - 71
   * - booster
     - 5
     - 0.2
     - 3
   * - model bench (nine ngspice starts and .noise, one after another)
     - 5
     - 8.4
     - 104
   * - block rows: input_gain, detect_settle, gain_delay, shift_stress, bias_wake
     - 25
     - 1.7
     - 11
   * - fault: the model bench again at five corners
     - 5
     - 9.1
     - 117

Peak resident memory and CPU time of every bench at tt, one at a time (``make memory``,
``benches/review/memory.sh``, outside CI, on the tree of commit a451a90; two mismatch samples
for edges and offset):

.. list-table::
   :header-rows: 1

   * - Configuration
     - Bench
     - Peak, MB
     - CPU, s
   * - indrx130
     - prbs
     - 332
     - 75.2
   * - indrx130
     - prbs500
     - 331
     - 65.5
   * - indrx130
     - edges
     - 329
     - 45.7
   * - indrx130
     - offset
     - 329
     - 26.7
   * - indrx130
     - cmstep
     - 126
     - 9.9
   * - indrx130
     - wake
     - 129
     - 21.4
   * - indrx130
     - stress
     - 245
     - 130.5
   * - indrx130
     - stress_mix
     - 244
     - 134.7
   * - indrx130
     - cmsweep
     - 431
     - 121.0
   * - indrx130
     - noise
     - 126
     - 7.0
   * - indrx130
     - amplitude
     - 330
     - 209.0
   * - indrx130
     - model
     - 435
     - 115.0
   * - indrx130
     - booster
     - 151
     - 6.4
   * - indrx130_bias
     - bias
     - 101
     - 3.4
   * - indrx130_detect
     - detect
     - 108
     - 2.3
   * - indrx130_gain
     - gain
     - 116
     - 9.1
   * - indrx130_input
     - input
     - 111
     - 2.6
   * - indrx130_shift
     - shift
     - 116
     - 13.1

Every peak is that of one ngspice start and is under 1 GB; the largest are the model bench
(435 MB) and cmsweep (431 MB). Before the benches saved only the vectors that they read and were
split into parts, the model bench peaked at 2.52 GB, cmsweep at 1.53 GB and amplitude at 0.87 GB
(``doc/failures.md``).

The run with 2 workers (R8) was last made on commit 06abc59, before the shifter was rebuilt:
``.ci/run`` on a clean clone held to two cores (``taskset -c 6,7``, empty HOME) was green in 60.1
minutes of wall time, inside the 120 minutes at which CI stops. It was not repeated for this
revision.

Run budget of the first cut (R8)
--------------------------------

CPU minutes of each bench in the whole CI run of ``make test`` on 8 cores, schematic, against
the plan's run budget. The report of ``signoff run`` gives only the spec check's total, 351 s of
wall time, so each figure here is the time from a run's deck to its log in its run folder; every
run is one ngspice thread, so that is its CPU time. The whole CI run took 6.0 minutes of wall
time and 39.9 CPU minutes (``time .ci/run``).

.. list-table::
   :header-rows: 1

   * - Item
     - Runs
     - Budget, CPU min
     - Measured, CPU min
     - Longest run, s
   * - prbs
     - 5
     - 12
     - 4.0
     - 55
   * - prbs500
     - 5
     - 8
     - 3.4
     - 48
   * - edges
     - 10
     - 4
     - 2.4
     - 19
   * - offset
     - 30
     - 4
     - 9.7
     - 30
   * - cmstep, wake, stress, noise
     - 20
     - 10
     - 9.6 (stress 7.8)
     - 99
   * - cmsweep (added for S1, not in the plan)
     - 5
     - none
     - 10.1
     - 135
   * - model bench
     - 5
     - 8
     - not built
     -
   * - faults
     - 3
     - 10
     - not built
     -
   * - DRC, LVS and extraction of two blocks
     - 2
     - 4
     - not built
     -

The built items take 39.3 CPU minutes against the 38 that the plan gave the same items, with
cmsweep added and offset over its line; with the unbuilt items at their budgets the whole would
be about 61 CPU minutes against 60. The offset bench was cut from 41.8 CPU minutes to 9.7 by a
coarse-then-fine sweep (``doc/failures.md``). The run with 2 workers had not been made then;
it is under the table of the whole CI run above.
