# indrx130 datasheet

indrx130 is an LVDS receiver hard macro on SKY130. It receives ±100 mV of differential data at 300 Mb/s at any input common mode from 0.05 to 2.35 V and drives full-swing 1.8 V data into the deserializer's sampling flop. The propagation delay stays nearly constant over that range. A complementary input stage (NMOS and PMOS pairs with mirror loads) is joined by replica pairs that sense the common mode and steer a compensating current into whichever pair is starved, so gain, and with it delay, holds from one end of the range to the other. The analog path runs on vdd3 with g5v0d10v5 devices, and only the output stage sits on vdd18. A power-down pin stops every bias current and holds out low.

The macro is not signed off. Only SIGNOFF PASS signs a design off, and the whole macro's configuration ends in SIGNOFF OPEN in the run given under Results, where the rows that are not met are listed with their reasons.

## Block diagram

```
                      vdd3 (3.3 V), g5v0d10v5 devices                              vdd18 (1.8 V)
  inp ──┬──► indrx130_input ──s1p,s1n──► indrx130_gain ──s2──► indrx130_shift ─────────────────► out
  inn ──┤    N pair + P pair              symmetrical OTA       restoring inverter and a cross-  flop D pin
        │    diode loads, cascoded mirrors (N pair, cascoded     coupled NAND pair on vdd3, thick + 20 um wire
        │       ▲ icn  ▲ icp              mirror loads)         down-shift on vdd18, core NAND
        │       │      │                                        with run and core output stage
        └──► indrx130_detect: N and P replica pairs, compensating mirrors
  iref ─┬──► indrx130_bias: cascoded N master (always on), one switched branch per bias line,
  pd ───┘    pd shifted up to vdd3 (pd3), vdd3-present flag on vdd18 ──► vbni vbpi vbnd vbpd vbng, pd3,
             hold = pd or vdd3 absent
```

The input stage, the detector, the gain stage and the level shifter are drawn in Magic. Every simulation of the whole macro uses the extracted netlists of the input stage, the detector and the shifter (capacitance only, each group of parallel fingers merged into one instance) and the schematics of the gain stage and the bias cell. With the drawn gain stage as well, the delay rows hold at the five corners (2.145 ns at fs_hot), but at slow devices, 100 C and both supplies at their minimum the delay is 2.274 ns, over the 2.2 ns limit, so that netlist stays pending. The wires between the blocks are in no netlist yet: they come with the layout of the whole macro.

## Pins

| Pin | Direction | Domain | Function |
|---|---|---|---|
| inp | in | vdd3 | LVDS input, true leg (0 to 2.4 V). out is high when inp > inn |
| inn | in | vdd3 | LVDS input, complement leg (0 to 2.4 V) |
| out | out | vdd18 | received data, full swing, for one flop D pin and 20 um of wire |
| pd | in | vdd18 | power-down, active high. out is held low, every bias branch stops, and iref flows on to vss through the master mirror |
| iref | in | vdd3 | 20 uA reference current, drawn from vdd3 into the macro |
| vdd3 | supply | | 3.3 V analog supply |
| vdd18 | supply | | 1.8 V core supply of the output stage |
| vss | supply | | ground of both domains |

Out is also held low while vdd3 is absent or under about 1.9 V with vdd18 up.

## Operating conditions

| Parameter | Minimum | Typical | Maximum | Unit |
|---|---|---|---|---|
| vdd3 | 3.0 | 3.3 | 3.6 | V |
| vdd18 | 1.62 | 1.8 | 1.98 | V |
| Temperature | -40 | 27 | 100 | C |
| Input common mode | 0.05 | 1.2 | 2.35 | V |
| Each input leg | 0 | | 2.4 | V |
| Differential input, at the pins | ±100 | ±100 | ±450 | mV |
| Data rate | | 300 | 500 (stretch) | Mb/s |
| iref | | 20 | | uA |

The source is 50 ohm per leg with 150 ps edges into a 100 ohm termination at the pins, which gives ±100 mV across the pins. The specification's rows are stated at ±100 mV, and the amplitude bench also runs ±200 and ±450 mV. The load is the D pin of one `sky130_fd_sc_hd__dfxtp_1` on vdd18 and 4 fF for 20 um of wire. Offset has no trim.

The corners are those of the locked limits.

| Corner | Process | vdd3 | vdd18 | Temperature |
|---|---|---|---|---|
| tt | typical | 3.3 V | 1.8 V | 27 C |
| ss_cold | slow NMOS, slow PMOS | 3.0 V | 1.62 V | -40 C |
| ff_hot | fast NMOS, fast PMOS | 3.6 V | 1.98 V | 100 C |
| fs_hot | slow NMOS, fast PMOS | 3.0 V | 1.62 V | 100 C |
| sf_cold | fast NMOS, slow PMOS | 3.0 V | 1.62 V | -40 C |

Resistors and capacitors are at their high values at ss_cold, fs_hot and sf_cold, and at their low values at ff_hot.

## Results

<!-- generated: run, begin (python3 doc/plots.py RUN --run NAME, or make plots) -->
Every figure, table and plot below is from the whole CI run of commit 2e0ab9f: `indrx130` SIGNOFF OPEN, `indrx130_bias` SIGNOFF OPEN, `indrx130_detect` SIGNOFF PASS, `indrx130_gain` SIGNOFF OPEN, `indrx130_input` SIGNOFF PASS, `indrx130_shift` SIGNOFF OPEN.
<!-- generated: run, end -->

The tables of this section are generated from the run's `report.json` and `spec/values.csv` by `make plots RUN=<sign-off folder> RUN_NAME="<run>"` (`python3 doc/plots.py`), which rewrites only the text between the `generated` markers and needs matplotlib. Each row is one row of a configuration in `signoff/`. A locked row comes unchanged from a locked limits file (`signoff/*.limits.toml`), which holds the specification's limits for the whole macro and the plan's budget for each drawn block. An own row is one that the project adds to close a gap that the locked rows leave. "Worst at" is where the worst figure was found. A row that fails is pending when it stands in `signoff/pending` with its reason, and missed when it does not. A stretch row is printed and gates nothing.

<!-- generated: rows, begin (python3 doc/plots.py RUN --run NAME, or make plots) -->
**indrx130**, SIGNOFF OPEN. In this table, extracted blocks means the input stage, detector and level shifter as extracted netlists with the bias, gain stage and load flop as schematics.

| Row | Kind | What | Limit | Figure | Worst at | Run | Netlist | Status |
|---|---|---|---|---|---|---|---|---|
| `receive_tt` | locked | PRBS7, 127 bits at 300 Mb/s, ±100 mV, common modes 0.05, 1.2 and 2.35 V, received with no error, typical corner | at most 0 bits | 0 bits | tt | prbs, tt | extracted blocks | met |
| `receive` | locked | PRBS7, 127 bits at 300 Mb/s, ±100 mV, common modes 0.05, 1.2 and 2.35 V, received with no error (extracted core) | at most 0 bits | 0 bits | all 5 alike | prbs, 5 corners | extracted blocks | met |
| `delay` | locked | propagation delay, largest edge at any common mode (extracted) | at most 2.2 ns | 2.013 ns | fs_hot | prbs, 5 corners | extracted blocks | met |
| `delay_spread` | locked | spread across the three common modes of the mean tPLH, or of the mean tPHL where that is larger (extracted) | at most 300 ps | 225.2 ps | fs_hot | prbs, 5 corners | extracted blocks | met |
| `pwd` | locked | pulse-width distortion, \|mean tPLH - mean tPHL\|, worst common mode (extracted) | at most 250 ps | 86.61 ps | fs_hot | prbs, 5 corners | extracted blocks | met |
| `pwd_mismatch` | locked | pulse-width distortion with mismatch, every sample, typical corner | at most 250 ps | 166.6 ps | tt sample 5 | edges, 10 samples at tt | extracted blocks | met |
| `offset_cm005` | locked | input offset sigma at 0.05 V common mode, no trim | at most 8 mV | 5.238 mV | tt, sigma of 30 samples | offset, 30 samples at tt | extracted blocks | met |
| `offset_cm120` | locked | input offset sigma at 1.2 V common mode, no trim | at most 8 mV | 4.186 mV | tt, sigma of 30 samples | offset, 30 samples at tt | extracted blocks | met |
| `offset_cm235` | locked | input offset sigma at 2.35 V common mode, no trim | at most 8 mV | 3.459 mV | tt, sigma of 30 samples | offset, 30 samples at tt | extracted blocks | met |
| `supply_current` | locked | total current from both supplies at 300 Mb/s, worst common mode, typical corner (extracted) | at most 2.5 mA | 1.989 mA | tt | prbs, tt | extracted blocks | met |
| `cm_step` | locked | bit errors at 300 Mb/s through common-mode ramps between 0.05 and 2.35 V in 5 ns, counting every bit that starts 10 ns or more after a ramp | at most 0 bits | 0 bits | all 5 alike | cmstep, 5 corners | extracted blocks | met |
| `wake` | locked | from power-down released to the first bit after which 127 bits in a row are received correctly, with a 1 at least every other bit for the first 120 ns | at most 100 ns | 10.09 ns | fs_hot | wake, 5 corners | extracted blocks | met |
| `core_stress` | locked | largest voltage held for 100 ps or longer across any two terminals, body included, of any 1.8 V core device of the macro, or between out and either core rail, over power-up, data and power-down | at most 1.98 V | 2.019 V | ff_hot | stress, 5 corners | extracted blocks | pending |
| `model_delay` | locked | model delay against the transistors, worst common mode | at most 15 % | 1.258 % | sf_cold | model, 5 corners | extracted blocks | met |
| `receive_500` | locked, stretch | PRBS7 at 500 Mb/s received with no error (extracted) | at most 0 bits | 0 bits | all 5 alike | prbs500, 5 corners | extracted blocks | met (stretch) |
| `jitter_rj` | locked, stretch | random jitter, rms, an estimate from .noise | at most 10 ps | 1.168 ps | fs_hot | noise, 5 corners | extracted blocks | met (stretch) |
| `out_low_unpowered` | own | longest time out is above vdd18/2 while vdd3 is under 1.9 V and vdd18 is up (over 90 % of its value), through both supply orders and a power-down pulse | at most 0 ns | 0 ns | all 5 alike | stress, 5 corners | extracted blocks | met |
| `core_stress_mix` | own | as core_stress, with vdd3 at 3.0 V and vdd18 at 1.98 V | at most 1.98 V | 2.019 V | ff_hot | stress_mix, ff_hot | extracted blocks | pending |
| `out_low_unpowered_mix` | own | as out_low_unpowered, with vdd3 at 3.0 V and vdd18 at 1.98 V | at most 0 ns | 0 ns | ff_hot | stress_mix, ff_hot | extracted blocks | met |
| `pd_current` | own | supply current of both supplies in power-down, iref included | at most 25 uA | 24.12 uA | ff_hot | wake, 5 corners | extracted blocks | met |
| `receive_cmsweep` | own | short PRBS7 at 300 Mb/s received with no error at static common modes 0.05, 0.3, 0.6, 0.9 to 1.9 in 0.1 V steps, 2.1 and 2.35 V | at most 0 bits | 0 bits | all 20 alike | cmsweep, 5 corners, 4 parts each | extracted blocks | met |
| `delay_cmsweep` | own | propagation delay, largest edge over the same common modes | at most 2.2 ns | 2.036 ns | fs_hot part=2 | cmsweep, 5 corners, 4 parts each | extracted blocks | met |
| `delay_ss_hot` | own | propagation delay, largest edge over the cmsweep bench's sixteen common modes, at slow devices, 100 C and both supplies at their minimum | at most 2.2 ns | 2.137 ns | ss_cold part=2 temp=100 | cmsweep, ss_cold temp=100, 4 parts | extracted blocks | met |
| `receive_amplitude` | own | PRBS7, 127 bits at 300 Mb/s, received with no error at ±100, ±200 and ±450 mV, each at the lowest, middle (1.2 V) and highest common mode that keeps both legs within 0 to 2.4 V | at most 0 bits | 0 bits | all 15 alike | amplitude, 5 corners, 3 parts each | extracted blocks | met |
| `delay_amplitude` | own | propagation delay, largest edge over the same amplitudes and common modes | at most 2.2 ns | 2.013 ns | fs_hot part=1 | amplitude, 5 corners, 3 parts each | extracted blocks | met |
| `spread_amplitude` | own | at each amplitude, the spread across its three common modes of the mean tPLH, or of the mean tPHL where that is larger | at most 300 ps | 256.4 ps | sf_cold part=3 | amplitude, 5 corners, 3 parts each | extracted blocks | met |
| `booster_settle` | own | vbpi and vbpd, bias cell with the extracted input stage and detector at 0.05 and 2.35 V common mode: time to stay within 1 % of the line's wake step of its final value, after pd falls and after a 2 ns current pulse that lifts the settled line by about a third of that step | at most 10 ns | 25.49 ns | fs_hot | booster, 5 corners | extracted blocks | pending |
| `booster_overshoot` | own | the same steps: largest excursion past the final value, in percent of the step (a second-order loop with 60 degrees of phase margin overshoots about 9 %) | at most 10 % | 31.47 % | ff_hot | booster, 5 corners | extracted blocks | pending |

Pending rows, with the reason recorded in the run:

- `core_stress`: ff_hot: core_vmax 2.0191 V against 1.98 V (stress bench, input stage, detector and shifter extracted, the whole CI run; `signoff sim signoff/indrx130.toml stress --corner ff_hot`): vdd18 is 1.98 V there, the limit itself, so no held excursion past a core rail may pass. The shifter was rebuilt (design review D1, D2): buffered is now driven by one static NAND2 of core devices on vdd18, of shifted and run, with no keeper, switched foot or sequencer. Seventeen recorded attempts at this topology in doc/failures.md did not close the row; the kept one (the fifteenth) costs 87 ps of delay at ss_cold on the schematic. The worst events are now on hold, which drives core gates in the shifter (the run inverter, the NAND's tie and Xshiftoff) and which the bias cell holds only through a 0.42 um NMOS: at data edges shifted's and nandmid's edges push hold under vss while run is kicked over vdd18, 2.0191 V across run and hold for 100 ps. The bias cell and its hold output are rebuilt next
- `core_stress_mix`: ff_hot: core_vmax 2.0186 V against 1.98 V (stress_mix bench, vdd3 3.0 V with vdd18 1.98 V, the same netlists, the whole CI run): the same events on hold as core_stress, with the same attempts in doc/failures.md
- `booster_settle`: 18.04 to 25.63 ns against 10 ns at the five corners, worst vbpi's wake at 0.05 V common mode and fs_hot (booster bench, input stage and detector extracted, bias cell schematic, `signoff sim signoff/indrx130.toml booster --corner fs_hot`). The input stage's cascode bias vcas takes about 40 ns to come up at wake, and the swings of icp and of the keepers' drains that it sets off move vbpi; the boosters' overshoot and slow return add to it. Three recorded attempts on the bias cell in doc/failures.md met booster_overshoot at every corner run except ff_hot in the second. They left this row worse, 26.09 to 36.49 ns for the third at five corners, since a line that overshoots less charges vcas later, and none was kept. With vcas held at its settled value the third settled in 7.38 to 11.27 ns (scratch, tt, ff_hot and fs_hot), so the row waits on a faster vcas wake in the input stage
- `booster_overshoot`: 14.37 to 31.98 % against 10 % at the five corners, worst vbpd's wake at ff_hot (booster bench, as booster_settle). The master's gates iref and ng are kicked at wake, so the branch and threshold sinks carry several times their current while the boosters turn off, and the boosters' gain of 32 (vbpi) or 16 (vbpd) carries the line on. The third recorded attempt in doc/failures.md (a charge return on iref, thresholds at three quarters of the final sense current, lower gain, bleeds on wp*) met this row at all five corners, 2.27 to 6.99 %, but was not kept, since booster_settle got worse and the wake at fs_hot came two bits later

**indrx130_bias**, SIGNOFF OPEN. The bias as schematics: no cell of it is drawn yet.

| Row | Kind | What | Limit | Figure | Worst at | Run | Netlist | Status |
|---|---|---|---|---|---|---|---|---|
| `bias_wake` | locked | after at least 200 ns of power-down, pd falls with a 100 ps edge | at most 10 ns | none |  | bias, 5 corners | schematic | pending |

Pending rows, with the reason recorded in the run:

- `bias_wake`: 16.65 ns against 10 ns at fs_hot, 9.51 to 16.65 ns over the five corners, four of them over (bias bench, schematic): the P lines wake through closed booster loops and vbpi settles late (design review D3). The bias cell is rebuilt open-loop next, with its layout

**indrx130_detect**, SIGNOFF PASS. The detector alone, as its extracted netlist.

| Row | Kind | What | Limit | Figure | Worst at | Run | Netlist | Status |
|---|---|---|---|---|---|---|---|---|
| `detect_settle` | locked | after a 5 ns common-mode ramp between 0.05 and 2.35 V, each way, with +100 mV differential held, the time from the ramp's end until each compensating current stays within a tenth of the full current of its final value, the full current being the larger of the two currents at the ends of the range, at that corner | at most 7 ns | 5.663 ns | fs_hot | detect, 5 corners | extracted | met |

**indrx130_gain**, SIGNOFF OPEN. The gain stage and load flop alone, as its extracted netlist.

| Row | Kind | What | Limit | Figure | Worst at | Run | Netlist | Status |
|---|---|---|---|---|---|---|---|---|
| `gain_delay` | locked | the gain stage's propagation delay, from the crossing of s1p and s1n to s2 crossing vdd3/2, the largest edge of a PRBS7 (x^7 + x^6 + 1), 127 bits at 300 Mb/s after 16 settling bits | at most 0.9 ns | 0.7515 ns | ff_hot | gain, 5 corners | extracted | met |

**indrx130_input**, SIGNOFF PASS. The input stage alone, as its extracted netlist.

| Row | Kind | What | Limit | Figure | Worst at | Run | Netlist | Status |
|---|---|---|---|---|---|---|---|---|
| `input_gain` | locked | differential gain from inp - inn to s1p - s1n at 150 MHz, the fundamental of 300 Mb/s, at common mode 1.2 V, where no compensating current flows | at least 2 V/V | 2.777 V/V | fs_hot | input, 5 corners | extracted | met |

**indrx130_shift**, SIGNOFF OPEN. The level shifter and load flop alone, as its extracted netlist.

| Row | Kind | What | Limit | Figure | Worst at | Run | Netlist | Status |
|---|---|---|---|---|---|---|---|---|
| `shift_stress` | locked | the largest voltage held for 100 ps or longer across any two terminals, body included, of any 1.8 V core device of the shifter, or between out and either core rail (the load's gates), with vdd3 and vdd18 at the corner's values | at most 1.98 V | 1.99 V | ff_hot | shift, 5 corners | extracted | pending |

Pending rows, with the reason recorded in the run:

- `shift_stress`: ff_hot: 1.9896 V against 1.98 V on the extracted shifter (shift bench): buffered and shifted a few mV past a rail for just over 100 ps at some data edges, from the overlap of up and down that keeps every edge of shifted make-before-break; met at the other four corners. The same seventeen recorded attempts as core_stress (doc/failures.md)
<!-- generated: rows, end -->

The layout checks and planted faults of the drawn blocks come from their own configurations, each on its extracted block alone.

<!-- generated: checks, begin (python3 doc/plots.py RUN --run NAME, or make plots) -->
| Check of `indrx130_bias` | Status | Result |
|---|---|---|

| Check of `indrx130_detect` | Status | Result |
|---|---|---|
| drc indrx130_detect | pass | no violation |
| lvs indrx130_detect | pass | 18 devices and 8 ports match |
| pex indrx130_detect | pass | 257 fF and 0 resistors of wiring |
| faults detect_long_remainder_mirror | pass | caught by spec:detect_settle |

| Check of `indrx130_gain` | Status | Result |
|---|---|---|
| drc indrx130_gain | pass | no violation |
| lvs indrx130_gain | pass | 17 devices and 6 ports match |
| pex indrx130_gain | pass | 229.7 fF and 0 resistors of wiring |
| faults gain_cascode_dummies | pending | no item of spec:gain_delay went from pass to fail; see build/signoff/indrx130_gain/faults/gain_cascode_dummies |

| Check of `indrx130_input` | Status | Result |
|---|---|---|
| drc indrx130_input | pass | no violation |
| lvs indrx130_input | pass | 23 devices and 10 ports match |
| pex indrx130_input | pass | 715.9 fF and 0 resistors of wiring |
| faults input_dummy_on_input | pass | caught by lvs:indrx130_input |
| faults input_pair_drain_swap | pass | caught by lvs:indrx130_input |

| Check of `indrx130_shift` | Status | Result |
|---|---|---|
| drc indrx130_shift | pass | no violation |
| lvs indrx130_shift | pass | 27 devices and 7 ports match |
| pex indrx130_shift | pass | 89.08 fF and 0 resistors of wiring |
| faults shift_tie_gate_on_run | pass | caught by lvs:indrx130_shift |
<!-- generated: checks, end -->

## Plots

The plots are drawn by `make plots` from the same run as the tables. The bottom line of each names its configuration, bench, corners and run, and says which blocks ran as extracted netlists. Every curve is from transistors (input stage, detector and level shifter extracted, the gain stage and the bias cell schematic) unless its panel is titled as the model's.

![Delay against common mode](delay_cm.png)

Mean tPLH (solid) and tPHL (dashed) against input common mode at the five corners, from the cmsweep bench: a short PRBS7 at ±100 mV and 300 Mb/s at 16 static common modes, in 0.1 V steps from 0.9 to 1.9 V. Each corner shows a small rise near 0.9 to 1.1 V, in the crossover of the N and P pairs. Towards the top of the range the delay falls, from 1.7 V up at the cold corners (ss_cold, sf_cold) and only between 2.1 and 2.35 V at tt and fs_hot, while ff_hot stays nearly flat. The locked delay_spread row is taken over the prbs bench's three common modes (0.05, 1.2 and 2.35 V), and the largest edge over all 16 is the delay_cmsweep row.

![Delay against input amplitude](delay_amplitude.png)

Mean tPLH and tPHL against differential amplitude (±100, ±200 and ±450 mV) from the amplitude bench, at the five corners. Each amplitude runs at the lowest and the highest common mode that keep both legs within 0 to 2.4 V, and at 1.2 V. The right-hand panel therefore moves in common mode as well (2.35, 2.3 and 2.175 V), so it also carries the fall of delay near the top of the range seen in the plot above.

![Eye of out](eye.png)

Eye of out at tt and 1.2 V common mode, from the prbs bench (PRBS7 at ±100 mV and 300 Mb/s, the 127 bits after the 16 settling bits), folded at two bit times and aligned on out's own crossings. The bench's eye_width_ps, the bit time less the spread of every edge's delay at the worst of the three common modes, is printed in the bottom line. Beside it is the model's eye at the same corner and common mode, from the model bench's PRBS15 (32767 bits, `spec/model/tt/model_eye.txt`), where out's edges are 100 ps linear ramps placed at the model's delay of each edge. Those traces fold onto a few dozen that differ at all, and the plot draws only these, as its bottom line says.

![Supply current](supply_current.png)

Total current of vdd3 and vdd18 at 300 Mb/s against common mode, iref included (prbs bench, mean over the 127 bits), and the power-down current at each corner (wake bench). At every corner the current is highest at 0.05 V. The dotted lines are the limits of supply_current, which the specification states at tt, and of pd_current.

![Offset distribution](offset.png)

Input offset of the 30 mismatch samples of the offset bench at tt, at each of the three common modes, with the sample sigma that the offset rows judge. The offset is the differential input at which out crosses vdd18/2, as the mean of an up and a down sweep. There is no trim.

## Model

The Python model `indrx130.model` gives the delay of every edge at one corner as a sum of block delays, each measured on its own fixture at that corner. An edge's delay is the front end's (input stage with the detector, from the pins to the crossing of s1p and s1n), plus the gain stage's (from that crossing to s2 at vdd3/2), plus an amplitude term, plus the shifter's (from s2 at vdd3/2 to out at vdd18/2) taken at the slope with which s2 moves at that common mode. The front end and the gain stage are characterised by edge direction and by how many bits the input sat still before the edge, and a run longer than three bits is held at the three-bit value. The amplitude term is the change of their delay from ±100 mV to the amplitude asked for. From these the model gives out's edges for any bit pattern, the eye of a PRBS15 and an error-rate estimate. Its offset is an estimate from the gm of each matched device and the kit's threshold mismatch, referred to the input, and its random jitter is the rms noise of s1p - s1n from .noise over the slope of s1p - s1n at its crossing.

The model bench (`[[bench]] model` in `signoff/indrx130.toml`, run by `python3 -m indrx130.characterise`) builds the model at each corner and holds it against the transistors. In its fixtures each bias line comes from an ideal 10 uA source into one unit diode, and each block is loaded by its next stage, so a fixture holds its block to the block's own interface and not to the bias block. The front-end fixtures run at the 16 common modes of the cmsweep bench at ±100 mV, three more at ±200, ±300 and ±450 mV at 1.2 V, and the shifter is driven by ramps of s2 of 0.25, 0.5 and 1 ns into the flop and its wire. The whole macro runs at the same 16 common modes in the same ngspice start, and the model_delay row takes the larger relative error of the mean tPLH and the mean tPHL at the worst of them. The .noise analyses run in a second ngspice start at five of the common modes (0.05, 0.6, 1.2, 1.9 and 2.35 V), because each solves its own operating point and the deck with the whole macros does not reach one. The bench also writes the model's PRBS15 at 1.2 V as a waveform and reads it back with the eye measurement of the prbs bench, and the two eye widths must agree to 1 ps. A planted fault in the top cell, the detector's compensating currents crossed, must fail the row, since no block fixture holds that wiring.

Because each front-end fixture sits at the same common mode as one run of the whole macro, the model follows the transistors' delay over the whole range, with the small rise in the crossover of the N and P pairs and the fall near the top. The tables below give the agreement at each corner, and the plot shows it at every common mode.

![Model delay against the transistors](model_delay.png)

Mean tPLH and tPHL of the model (circles) over those of the whole macro on transistors in the same bench (lines, input stage and detector extracted), against common mode at the five corners, and delay_error_pct at each common mode. The means are over the edges of the bench's 17-bit pattern from its fifth bit on, which puts runs of one, two and three bits before each kind of edge.

We leave these out of the model, and its figures say so. Mismatch is not sampled. The offset is an estimate from gm and the kit's mismatch coefficients over the input stage's and the gain stage's matched devices, and the offset rows are judged on the offset bench's 30 samples, not on it. Jitter comes from .noise, since ngspice's devices are silent in a transient, so the random jitter and the error rate built on it are small-signal estimates at the balance point. The amplitude dependence is taken at 1.2 V and applied unchanged at every common mode. The model also holds the common mode still, so it says nothing about a common-mode step or about waking from power-down.

<!-- generated: model, begin (python3 doc/plots.py RUN --run NAME, or make plots) -->
The model bench holds the model against the whole macro on transistors in the same ngspice start (input stage, detector and level shifter extracted, bias and gain stage schematic), at the 16 common modes of the cmsweep bench at ±100 mV. delay_error_pct is the larger relative error of the mean tPLH and the mean tPHL at the common mode where it is worst. The block delays are means over both edges and every common mode, and pwd is the largest over the common modes of the bench's short pattern.

| Corner | delay_error_pct | Worst at | Input stage with detector | Gain stage | Shifter | pwd, model | pwd, chain |
|---|---|---|---|---|---|---|---|
| tt | 0.80 % | 2.10 V | 485 ps | 562 ps | 604 ps | 31.8 ps | 27.4 ps |
| ss_cold | 0.73 % | 1.80 V | 398 ps | 511 ps | 680 ps | 18.8 ps | 9.8 ps |
| ff_hot | 1.07 % | 1.70 V | 562 ps | 629 ps | 574 ps | 65.1 ps | 60.5 ps |
| fs_hot | 0.61 % | 0.60 V | 565 ps | 598 ps | 772 ps | 88.0 ps | 92.9 ps |
| sf_cold | 1.26 % | 1.30 V | 377 ps | 519 ps | 613 ps | 44.1 ps | 50.1 ps |

Offset sigma is given at 0.05, 1.2 and 2.35 V, the estimate from each device's gm and the kit's mismatch beside the offset bench's sample sigma where that bench runs. The model's rj is the largest of its five .noise common modes, beside the noise bench's whole macro at 1.2 V. The eye is the model's PRBS15 at the worst of the 16 common modes.

| Corner | Offset sigma, estimate | Offset sigma, offset bench | rj, estimate | rj, noise bench | PRBS15 eye width | Width at 1e-12 | log10 error rate, estimate |
|---|---|---|---|---|---|---|---|
| tt | 5.17, 3.60, 3.87 mV | 5.24, 4.19, 3.46 mV (30 samples) | 1.03 ps | 0.96 ps | 3295 ps | 3282 ps | -560178 |
| ss_cold | 5.35, 3.67, 4.03 mV | not run at this corner | 0.91 ps | 0.83 ps | 3310 ps | 3299 ps | -719604 |
| ff_hot | 5.05, 3.63, 3.66 mV | not run at this corner | 1.24 ps | 1.17 ps | 3261 ps | 3245 ps | -374266 |
| fs_hot | 5.09, 3.69, 4.22 mV | not run at this corner | 1.28 ps | 1.17 ps | 3237 ps | 3219 ps | -349148 |
| sf_cold | 5.42, 3.61, 4.14 mV | not run at this corner | 0.93 ps | 0.81 ps | 3283 ps | 3272 ps | -670804 |

The error rate is a dual-Dirac estimate for a sampler at the eye's centre, with every edge at the worst end of its deterministic jitter and Gaussian random jitter of the rj from .noise. At every corner half the eye is at least 1268 rj wide, so the estimate only says that the eye is open by that many rj.

The model_delay row allows at most 15 % at every corner and common mode. The run's report gives 1.258 %, and the row is met.
<!-- generated: model, end -->

## Layout

The input stage and the detector are drawn in Magic from the kit's device generators, with common-centroid pairs and dummies inside guard rings. The pictures are drawn from the GDS by `make pngs`.

![indrx130_input layout](indrx130_input.png)

![indrx130_detect layout](indrx130_detect.png)

## Not done

Every row that is not met stands in `signoff/pending` with its reason and its best figure; each row of a part built so far, after three recorded attempts at its cause:

- core_stress and core_stress_mix miss their 1.98 V limit at ff_hot (2.0191 and 2.0186 V in the whole CI run of commit 2e0ab9f), and the shifter's own shift_stress by 10 mV (1.9899 V, extracted). The shifter was rebuilt around one static NAND of core devices on buffered; the worst events are now on hold, which the bias cell drives weakly and which the shifter's core gates now load (`doc/failures.md`). The bias cell, with its hold output, is rebuilt next.
- The same kind of events lift core_vmax past 1.98 V at two of the seven crossings of the corners, ss at 3.6 V, 1.98 V and 100 C and tt at 3.0 V with 1.98 V (design review, crossings of the corners; outside CI, `make crossings`).
- bias_wake, the bias cell's own row: 16.65 ns against 10 ns at fs_hot on the schematic. The cell is not drawn yet, and neither is the whole macro as one layout (top_delay is not run).
- The whole macro runs the gain stage as its schematic: with its extracted netlist as well the delay is 2.274 ns at ss, 100 C, 3.0 V and 1.62 V, over 2.2 ns (the own row delay_ss_hot; scratch run, not CI). The gain stage alone, drawn and extracted, meets its own row (gain_delay 0.752 ns against 0.9 ns), and with that margin its planted layout fault (cascode rows with end dummies, 0.788 ns) is no longer caught.
- booster_settle (18.04 to 25.63 ns against 10 ns) and booster_overshoot (14.37 to 31.98 % against 10 %). The P lines settle late mainly because the input stage's cascode bias vcas takes about 40 ns to come up at wake, and the boosters overshoot because the master's gates are kicked at wake (`doc/failures.md`). Wake itself, the row that the specification asks for, is met at 10.09 ns at every corner.
- The input stage's delay still grows by 44 to 66 ps from ±100 to ±450 mV at ss_cold in the block deck of the design review (B7, schematic), though the amplitude rows are met.
