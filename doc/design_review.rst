Design review of indrx130
=========================

The plan was reviewed once before any circuit was designed, for ordinary operation, for limits
and mode changes, and for its budgets; the failing cases were hand estimates from the kit's
parameters, with nothing simulated. A second review read the plan and the specification later,
again without simulation. This table keeps each finding, its severity, the fix carried by the
design, and the test or run that covers it, with what that showed. Figures come from the
schematic (no block is drawn yet). "Not run yet" means what it says: those runs belong to the
work that closes the corners.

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
       review``), shift block alone, outside CI. The core input's high level is 1.620 V, the full
       vdd18, at ss_cold, sf_cold, fs_hot and fs at -40 C. Delay from s2 to out, rise/fall:
       ss_cold 0.514/0.496 ns, fs_hot 0.560/0.448 ns, sf_cold 0.407/0.498 ns, fs cold
       0.495/0.405 ns. prbs at all five corners: see the CI run below.
   * - R2
     - At ff_hot vdd18 is 1.98 V, the limit, so any sustained excursion past a core rail fails
       core_stress; a 3.3 V edge into a core gate would add 50 to 90 mV.
     - major
     - No core gate on a node that a 3.3 V edge reaches: two g5v0d10v5 inverters on vdd18 stand
       between the vdd3 signal and the core gates. core_vmax is the largest voltage held 100 ps
       or longer; core_vpeak is printed beside it.
     - Measurement cases ``test_plateau_caught_by_core_vmax`` and
       ``test_spike_caught_by_core_vpeak_only`` pass. Stress bench: tt core_vmax 1.851 V,
       core_vpeak 2.139 V; ff_hot core_vmax 2.035 V in the whole CI run, over the limit after five
       recorded attempts (``doc/failures.md``), so ``core_stress`` is pending.
   * - R3
     - The 0.05 V headroom was put on the wrong skewed corner: in this kit fs is the slow NMOS,
       fast PMOS case, where the P pair's N loads have about -0.05 V of margin at 100 C.
     - major
     - Skewed corners fs_hot and sf_cold; P pair and P replica wells on vdd3; 0.1 V saturation
       margin asked of every pair device.
     - ``benches/review/r3_input_headroom.sp``, input stage with detector, legs 0.0/0.1,
       1.15/1.25 and 2.3/2.4 V, outside CI. Smallest Vds - Vdsat of a pair device: fs_hot 0.134 V
       (P pair at 0.05 V), sf_cold 0.147 V (N pair at 2.35 V), ss_cold 0.288 V (N pair at
       2.35 V). Pair gm 1.89 to 2.64 mS and first-stage gain A1 2.27 to 6.96 over the three
       cases. prbs at fs_hot: see the CI run below.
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
     - Not run yet: block delays at all five corners against the plan's table, and the gain
       tail's Vds at ss_cold and fs_hot. The whole-chain delay at every corner is in the CI run.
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
     - Symmetrical OTA with rail-to-rail s2 about vdd3/2; its NMOS mirror output at 0.9 of its
       diode against the systematic offset.
     - edges with 10 mismatch samples at tt: pwd_max 22.9 to 97.1 ps (``signoff sim`` at tt).
       Not run yet: gain and shifter alone at all corners and at vdd3 of 3.0 and 3.6 V.
   * - R8
     - The CI budget left out half of what CI runs.
     - minor
     - Every item budgeted at 60 CPU minutes in all.
     - CPU time of each bench from the whole CI run: see the table below. Not run yet: the run
       with 2 workers.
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
       generator), ``stress.sp``, ``wake.sp``, ``cmstep.sp`` and ``noise.sp`` read: each output
       has the flop and the 4 fF wire.
   * - R12
     - Bias lines charged in series take 45 to 90 ns to wake at ss_cold.
     - minor
     - One branch per consumer (five lines), each switched off in power-down, P lines with a wake booster.
     - Wake at tt 3.42 ns. Not run yet: wake at ss_cold printing when each line reaches 95 %.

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
       rows ``receive_cmsweep`` (no error) and ``delay_cmsweep`` (2.2 ns) at every corner. The model, not built yet, must place its common-mode points as densely across the crossover; that rule stands in its pending row.
     - At tt, 0 errors and tpd_max 1.190 ns. At every corner: see the CI run below.

Corner results of the whole CI run
----------------------------------

The rows named "see the CI run below" above, from the whole CI run of ``make test``, schematic,
at the five corners of the locked limits (figures as the benches print them).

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

Run budget (R8)
---------------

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
coarse-then-fine sweep (``doc/failures.md``). The run with 2 workers has not been made.
