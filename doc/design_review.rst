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
       differential (legs as in R3) and balanced. The gain tail's Vds is 0.415 to 0.517 V at
       ss_cold and 0.703 to 0.798 V at fs_hot, and its Vds - Vdsat 0.278 to 0.381 V and 0.496
       to 0.591 V, least at 0.05 V balanced. At the other corners the least Vds - Vdsat is
       0.397 V (sf_cold), 0.692 V (tt) and 1.131 V (ff_hot). The tail carries 165 to 184 uA,
       and s1 sits at 1.52 to 1.58 V at ss_cold, 1.80 to 1.87 V at fs_hot. Gain stage and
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
       tPLH / tPHL / tPLH - tPHL from the s1 crossing to out at vdd18/2, seven edges each: tt
       907 / 986 / -79 ps, ss_cold 898 / 1036 / -137 ps, ff_hot 945 / 988 / -43 ps, fs_hot
       992 / 1055 / -63 ps, sf_cold 880 / 1055 / -174 ps, tt at vdd3 3.0 V 922 / 998 / -76
       ps, tt at 3.6 V 900 / 981 / -82 ps. The fall is the slower edge in every case, vdd3
       moves the difference by 6 ps at tt, and the edges of each kind span at most 10.1 ps
       over the pattern. The mean of the two edges, 0.94 to 1.02 ns, is near the plan's
       1.0 ns for the two blocks. The planted fault ``tests/faults/gain_weak_pulldown.patch``
       (the NMOS mirror's output at half width, on a copy) reads tPHL 1386 ps and tPLH - tPHL
       -616 ps at tt.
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
       and ``test_wake_bias_lines_read_their_95_percent_time`` pass. CI run: wake 6.75 to 10.09 ns (limit 100 ns), pd_current 21.49 to 23.86 uA (limit 25 uA), out low through every power-down; the slowest line to 95 % is vbpi, 5.10 to 12.62 ns (ff_hot).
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
     - TBD_D1
   * - D2
     - The hold-change events: Xholdp's slow gate, a contention window at hold entry, a
       floating foot and a supply node under vss.
     - major
     - The sequencer, Xholdp, the switched foot and the switched down-shift supply are gone.
       hold drives a core run inverter, and run the NAND; the NAND's middle node is tied to vss
       in hold (Xnandtie) and Xshiftoff holds shifted at vss in hold, so no node floats in
       either domain with the other supply off.
     - TBD_D2
   * - D3
     - The wake booster is a closed loop without compensation, and vcas wakes in 26 to 34 ns.
     - major
     - Not in this revision: the bias cell is rebuilt open-loop next. Its locked row bias_wake
       now runs on the schematic (``signoff/indrx130_bias.toml``, ``benches/bias.sp``).
     - TBD_D3
   * - D4
     - The drawn pairs' dummies were separate cells on their own diffusion, and both edge
       fingers of every row belonged to one half of its pair.
     - major
     - Every matched row of the input stage and the detector, tails and cascodes included,
       redrawn with dummy gates abutted at the finger pitch on the same diffusion and tied as
       shorted dummies, edge fingers shared between the halves (ABBA BAAB) and equal drain
       strips; the gain stage and the shifter drawn the same way; the four block scripts on one
       file of drawing helpers (``layout/draw.tcl``).
     - TBD_D4
   * - D5
     - CI skipped a test: the plots test skipped without matplotlib.
     - minor
     - CI installs matplotlib.
     - TBD_D5
   * - D6
     - The model bench kept every node, 2.5 to 2.75 GB a run, and the kernel killed it when
       CI shared the machine.
     - major
     - Every bench saves only the vectors that it reads; the model bench runs as nine ngspice
       starts, cmsweep as four and amplitude as three (``doc/failures.md``).
     - TBD_D6

Crossings of the corners
------------------------

The five corners leave some supply and temperature combinations out. ``benches/review/crossings.sh``
(``make crossings``, outside CI) runs the two shortest whole-macro benches, cmsweep and stress,
at six of them, each as ``signoff sim signoff/indrx130.toml BENCH --corner CORNER --at vdd=V3
--at vdd18=V18 --at temp=T -j 1 --out OUT/CASE_BENCH``: the corner brings its kit section and
its res and cap, and ``--at`` sets vdd3, vdd18 and the temperature. signoff reached every case.
The macro has no kit resistor or capacitor (its extracted wiring is plain capacitance), so the
res and cap settings move nothing, and passives against transistors need no case of their own.
The input stage and the detector run as their extracted netlists (capacitance only), the bias,
gain and shift blocks on the schematic. The runs of this revision were made with OUT set to
``build/w/crossings`` and took 35.8 CPU minutes (cmsweep 217 to 240 s a run, stress 113 to
139 s). After the flag repair of C1, stress alone was rerun in every case with
``OUT=build/w/flag/a1_crossings BENCHES=stress`` (``CASES`` narrows the cases in the same way);
cmsweep was not rerun. Each case is judged by the rows these benches carry: receive_cmsweep (0 errors),
delay_cmsweep (2.2 ns), out_low_unpowered (0 ns) and core_stress (1.98 V). core_stress binds only
where vdd18 is 1.98 V; where it is 1.62 V, core_vmax is read against vdd18 itself, as how far
anything is held past the core rail (1.651 to 1.653 V at the locked 1.62 V corners in the CI run).

.. list-table::
   :header-rows: 1
   :widths: 5 22 6 25 42

   * - ID
     - Case
     - Severity
     - What was done
     - Run, and what it showed
   * - C1
     - ff (fast NMOS and PMOS, res and cap low) at -40 C, vdd3 3.0 V, vdd18 1.62 V: fast and
       cold at the low supplies.
     - major, mended
     - The vdd3-present flag's long sinks filled their channels through sense as vdd18 rose
       and lifted it to 1.02 V, so the flag read vdd3 present (``doc/failures.md``). A short
       sink on sense, turned on by an inverter of vdd3 on vdd18, now holds sense at vss while
       vdd3 is low, and absent is a NAND of sense and vdd3, so it reads absent with vdd3 low
       whatever sense holds.
     - ``--corner ff_hot --at vdd=3.0 --at vdd18=1.62 --at temp=-40`` (ff_cold_cmsweep,
       ff_cold_stress). cmsweep 0 errors, tpd_max 1.402 ns (before the repair, not rerun).
       Before the repair, stress out_high_vdd3_low_ns read 3.64 ns, over its 0 ns: in the
       macro whose vdd18 comes up first, hold fell at vdd18 1.2 V with vdd3 still at 0 and rose
       again only at 26.2 ns, and out was high meanwhile. With it (``build/w/flag/a1_ff_cold_stress``)
       out_high_vdd3_low_ns reads 0 ns and hold stays up while vdd18 ramps; core_vmax 1.6304 V,
       10 mV past vdd18, as before; core_vpeak 1.809 V. Stress at the five corners gave
       out_high_vdd3_low_ns 0 ns and core_vmax no higher than in the CI run (ff_hot 1.99275 V,
       tt 1.8141 V), the other five cases 0 ns and the same core_vmax within 0.01 mV except
       C3, and wake at ff_hot and ss_cold the same wake and power-down current
       (``doc/failures.md``).
   * - C2
     - ss (slow NMOS and PMOS, res and cap high) at 100 C, vdd3 3.6 V, vdd18 1.98 V: slow and
       hot at the high supplies.
     - major
     - None new: the events are those of ``core_stress`` at ff_hot, pending with their
       attempts in ``doc/failures.md``.
     - ``--corner ss_cold --at vdd=3.6 --at vdd18=1.98 --at temp=100`` (ss_hot_cmsweep,
       ss_hot_stress). cmsweep 0 errors, tpd_max 1.815 ns. stress out_high_vdd3_low_ns 0 ns;
       core_vmax 2.0076 V against 1.98 V, buffered to vdd18 at each rise of buffered (its dip
       under vss, the highest at 380.3 ns in the second macro and 80.3 ns in the first);
       core_vpeak 2.175 V.
   * - C3
     - tt at 27 C, vdd3 3.0 V with vdd18 1.98 V: the lowest vdd3 under the highest vdd18.
     - major
     - None new: as C2, and as ``core_stress_mix`` at ff_hot (1.9912 V).
     - ``--corner tt --at vdd=3.0 --at vdd18=1.98`` (tt_3v0_1v98_cmsweep,
       tt_3v0_1v98_stress). cmsweep 0 errors, tpd_max 1.599 ns. stress
       out_high_vdd3_low_ns 0 ns; core_vmax 1.9934 V against 1.98 V, buffered above vdd18 at
       66.46 ns, as the second macro's hold falls at the end of its vdd3 ramp. With the flag of
       C1 mended the same event reads 1.9939 V at the same time, with hold falling 0.16 ns later
       (``build/w/flag/a1_crossings``). The other
       events over 1.985 V also come at the hold changes (1.9877 V 0.8 ns after hold falls at
       300.5 ns, 1.9873 V across out after pd rises), and those at the rises of buffered
       reach 1.9816 V. core_vpeak 2.176 V.
   * - C4
     - tt at 27 C, vdd3 3.6 V with vdd18 1.62 V: the highest vdd3 over the lowest vdd18.
     - none, met
     - None.
     - ``--corner tt --at vdd=3.6 --at vdd18=1.62`` (tt_3v6_1v62_cmsweep,
       tt_3v6_1v62_stress). cmsweep 0 errors, tpd_max 1.613 ns. stress
       out_high_vdd3_low_ns 0 ns; core_vmax 1.6559 V, 36 mV past vdd18; core_vpeak 1.826 V.
   * - C5
     - fs (slow NMOS, fast PMOS) at -40 C, vdd3 3.0 V, vdd18 1.62 V.
     - none, met
     - None.
     - ``--corner fs_hot --at temp=-40`` (fs_cold_cmsweep, fs_cold_stress). cmsweep 0
       errors, tpd_max 1.421 ns. stress out_high_vdd3_low_ns 0 ns; core_vmax 1.6350 V, 15 mV
       past vdd18; core_vpeak 1.810 V.
   * - C6
     - sf (fast NMOS, slow PMOS) at 100 C, vdd3 3.0 V, vdd18 1.62 V.
     - none, met
     - None.
     - ``--corner sf_cold --at temp=100`` (sf_hot_cmsweep, sf_hot_stress). cmsweep 0 errors,
       tpd_max 1.903 ns, the largest of the six cases and 0.30 ns under its limit. stress
       out_high_vdd3_low_ns 0 ns; core_vmax 1.6708 V, 51 mV past vdd18; core_vpeak 1.810 V.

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
---------------------------------------------------------

From the whole CI run of ``make test`` of commit fb16b95 (``.ci/run`` on a clean clone, empty
HOME), with the input stage and the detector as their extracted netlists (capacitance only)
and the bias, gain and shift blocks on the schematic, at the five corners of the locked limits.
The last column comes from the block configurations, each on its extracted block alone. The
whole CI run before it, of commit 7f94e0f, without the model, the booster bench and the
vdd3-present flag's repair, gave every figure of this table to the last printed digit. An
earlier run, before the P sense diode was widened and before the cmstep measurement was mended
(``doc/failures.md``), gave the same figures within 2.7 ps of delay and spread, detect_settle
6.31 ns at fs_hot, and a cmstep settle of 28.33 ns at ss_cold and sf_cold, where the old
measurement read the pulse-width distortion as settling.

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
     - 0 / 1.554 / 157.4 / 50.2
     - 0 / 1.549
     - 0 / 1.597
     - 0 / 1.632 / 160.7
     - 0 / 0
     - 10.09 / 22.65
     - 1.814
     - 0.996
     - 3.24 / 5.52
   * - ss_cold
     - 0 / 1.534 / 217.3 / 111.2
     - 0 / 1.536
     - 0 / 1.560
     - 0 / 1.608 / 253.8
     - 0 / 0
     - 10.09 / 21.59
     - 1.653
     - 0.869
     - 3.55 / 5.19
   * - ff_hot
     - 0 / 1.658 / 33.4 / 4.6
     - 0 / 1.656
     - 0 / 1.711
     - 0 / 1.694 / 49.9
     - 0 / 0
     - 10.09 / 23.86
     - 1.993 (over 1.98)
     - 1.206
     - 2.86 / 5.73
   * - fs_hot
     - 0 / 1.765 / 226.4 / 26.2
     - 0 / 1.763
     - 0 / 1.795
     - 0 / 1.809 / 243.0
     - 0 / 0
     - 10.09 / 21.49
     - 1.651
     - 1.216
     - 2.76 / 6.65
   * - sf_cold
     - 0 / 1.515 / 220.3 / 144.1
     - 0 / 1.510
     - 0 / 1.548
     - 0 / 1.603 / 269.5
     - 0 / 0
     - 6.75 / 22.31
     - 1.652
     - 0.843
     - 3.59 / 5.58

pwd_mismatch at tt: 36.9 to 150.7 ps over the 10 samples (limit 250 ps). Offset sigma over 30
samples at tt: 3.31, 3.35 and 4.90 mV at 0.05, 1.2 and 2.35 V common mode (limit 8 mV). These
two rows are the only ones that moved from the run of commit 7f94e0f (177.9 ps; 4.22, 3.53 and
3.28 mV): the five devices added to the vdd3-present flag come before the input stage in the
netlist and take their own mismatch draws, so every sample of a seed draws other values for the
input stage. With the old bias cell, sample 1 still reads -9.64, -3.56 and 1.95 mV; with the new
one 5.25, 1.36 and 10.20 mV (``signoff sim signoff/indrx130.toml offset --corner tt --samples 2``
on both). A sigma from 30 samples has a standard error of about 13 %, and the two sets of 30
pooled give 3.79, 3.44 and 4.17 mV. Supply
current at tt 1.858 mA (limit 2.5 mA). stress_mix at ff_hot: core_vmax 1.9912 V. Wake is read in
whole bits of 3.33 ns, so 10.09 ns and 6.75 ns are one bit apart. The booster bench gave booster_settle 20.54, 19.24,
21.81, 25.63 and 18.04 ns and booster_overshoot 22.82, 14.97, 31.98, 25.92 and 14.37 % at tt,
ss_cold, ff_hot, fs_hot and sf_cold, both rows pending; the model bench's figures are in the next
table. Against the first cut the delay
grew by 0.31 to 0.45 ns, mostly from the gain stage's cascodes (``doc/failures.md``), and stays
0.39 ns or more under its 2.2 ns limit.

Block delays and the model, from the whole CI run
-------------------------------------------------

The model bench (``python3 -m indrx130.characterise``) of the same whole CI run, one run a corner.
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
---------------------------------------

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

CPU minutes of each bench in the whole CI run of ``make test`` of commit fb16b95 (``.ci/run`` on a
clean clone, empty HOME), held to 6 cores with ``taskset -c 0-5``, as in the first cut's table
below: each figure is the time from a run's deck (or a command bench's start) to its log in its
run folder, one ngspice thread a run. The whole CI run took 23.5 minutes of wall time, inside the
30 minutes asked; the benches below take about 116 CPU minutes. The run before this revision's
model, booster bench and planted model fault took 15.4 minutes on 8 cores and 86.7 CPU minutes
of benches; the figures of the benches that both runs hold are the same to the last printed digit,
except those of the two mismatch benches (offset and edges), whose samples now draw other values
(corner results above).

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
     - 5.4
     - 68
   * - prbs500
     - 5
     - 8
     - 3.7
     - 48
   * - edges
     - 10
     - 4
     - 3.1
     - 26
   * - offset (transient ramps)
     - 30
     - 4
     - 4.6
     - 11
   * - cmstep, wake, stress, noise
     - 20
     - 10
     - 10.8 (stress 8.8)
     - 107
   * - stress_mix (added for B1, not in the plan)
     - 1
     - none
     - 1.8
     - 106
   * - cmsweep (added for S1, not in the plan)
     - 5
     - none
     - 13.5
     - 176
   * - amplitude (added for B7, not in the plan)
     - 5
     - none
     - 25.8
     - 323
   * - booster (added for the boosters' stability, not in the plan)
     - 5
     - none
     - 0.2
     - 3
   * - model bench, its characterisations and the whole macro in one ngspice start, .noise in a second
     - 5
     - 8
     - 22.5
     - 295
   * - block rows input_gain and detect_settle
     - 10
     - none
     - 0.1
     - 1
   * - faults: one in each block configuration
     - 2
     - 10
     - 0.0 (lvs, and detect_settle at five corners)
     - 1
   * - faults: the model's, the model bench again at five corners
     - 5
     - (in the 10 above)
     - 24.3
     - 320
   * - DRC, LVS and extraction of two blocks
     - 2
     - 4
     - 0.3 (signoff's own checks, wall time)
     - 5

The items of the plan take 74.6 CPU minutes against the 52 it gave them, most of the excess the
model bench and its planted fault, which runs that bench again at every corner (each about
4.5 CPU minutes a corner, against 1.6 in the plan); the items added since (cmsweep, amplitude,
stress_mix, booster, the block rows) take 41.4 more, so the whole is about 116 CPU minutes
against the plan's 60. The amplitude bench is still the largest item, the model bench and its
fault next.

With 2 workers, ``.ci/run`` on a clean clone of commit 06abc59 (this revision less the
vdd3-present flag's five devices) held to two cores (``taskset -c 6,7 bash .ci/run``, empty HOME,
so that signoff's own worker count is 2) was green in 60.1 minutes of wall time: the whole
macro's benches 46.6 minutes, its planted fault 12.3, the block configurations under a minute
each, and pytest, stimulus and layout the rest. That is inside the 120 minutes at which CI stops,
and twice the 30 that it aims at.

The last whole CI run, of commit b5c2beb on all 8 cores, was green in 18.7 minutes of wall time
with about 107 CPU minutes of benches, and gave every figure of the report as above.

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
