# indrx130: LVDS receiver macro for SKY130

indrx130 is an LVDS receiver hard macro on the SKY130 kit. It takes ±100 mV of differential data at 300 Mb/s at any input common mode from 0.05 to 2.35 V, from a 50 ohm source into a 100 ohm termination, and drives full-swing 1.8 V data into the deserializer's sampling flop, with a propagation delay that stays nearly constant across that range. Its input stage is complementary (NMOS and PMOS pairs with mirror loads), and replica pairs sense the common mode and steer a compensating current into whichever pair is starved, so that gain, and with it delay, holds from one end of the range to the other. The analog path runs on vdd3 (3.0 to 3.6 V) with g5v0d10v5 devices; only the output stage is on vdd18 (1.62 to 1.98 V). A power-down pin stops every bias current.

Status: every block is a transistor circuit; four of the five blocks (the input stage, the detector, the gain stage and the level shifter) are drawn in Magic, extracted and signed off alone. Every row of the whole macro runs with the input stage, the detector and the shifter as their extracted netlists (capacitance only) and the gain stage and the bias cell as schematics: with the drawn gain stage as well the delay holds at the five corners, but reads 2.274 ns at slow devices, 100 C and both supplies at their minimum, over its 2.2 ns (`signoff/pending`). The whole macro is not yet drawn as one layout. The design is not signed off: only SIGNOFF PASS is signed off, by `signoff`, the project's sign-off command, which the project needs and does not contain. Of the block configurations, the input stage's and the detector's end in SIGNOFF PASS, the gain stage's, the shifter's and the bias cell's in SIGNOFF OPEN; the whole macro's ends in SIGNOFF OPEN, with its unmet rows in `signoff/pending`. The datasheet is `doc/datasheet.md`.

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

Pins: `inp`, `inn` (each leg 0 to 2.4 V; out is high when inp > inn), `out` (vdd18), `pd` (vdd18 logic, active high: out low, bias off, iref flows on through the master mirror to vss; out is also held low while vdd3 is absent), `iref` (20 uA drawn from vdd3 into the macro), `vdd3`, `vdd18`, `vss` (one ground for both domains).

## Results

Every figure below is from the whole CI run of commit 2e0ab9f, `make test` (`.ci/run` on a clean clone, empty HOME). Its `signoff run signoff/indrx130.toml` simulates the input stage, the detector and the level shifter as their extracted netlists (drawn in Magic, capacitance only, parallel fingers merged) and the bias cell and the gain stage as schematics; "extracted" in the Netlist column means that. The block rows come from `signoff run` of `signoff/indrx130_input.toml`, `indrx130_detect.toml`, `indrx130_gain.toml` and `indrx130_shift.toml` in the same run, each on its extracted block alone, and of `indrx130_bias.toml` on its schematic. Corners are those of the locked limits: tt (3.3 V, 1.8 V, 27 C), ss_cold (3.0 V, 1.62 V, -40 C), ff_hot (3.6 V, 1.98 V, 100 C), fs_hot (slow NMOS, fast PMOS, 3.0 V, 1.62 V, 100 C) and sf_cold (fast NMOS, slow PMOS, 3.0 V, 1.62 V, -40 C). "Worst" is the worst corner's figure and where it was found; every corner's figures are in the datasheet's generated tables (`doc/datasheet.md`). The run took 42.1 minutes of wall time and 253 CPU minutes on 8 cores, with nothing else on the machine but four KLayout runs of about half a minute each at its start. This machine ran slower than before: the prbs bench at tt alone took 158 s of CPU on this tree and 162 s on the tree of commit a5f206c, against 75 s in the design review's memory table.

| Row | Limit | Worst figure | Netlist | Run | Status |
|---|---|---|---|---|---|
| receive_tt: PRBS7, 127 bits at 300 Mb/s, CM 0.05, 1.2, 2.35 V, tt | 0 errors | 0 errors | extracted | prbs, tt | met |
| receive: the same at every corner | 0 errors | 0 errors at all five | extracted | prbs, 5 corners | met |
| delay: largest edge, any CM | 2.2 ns | 2.013 ns, fs_hot (tt 1.667) | extracted | prbs, 5 corners | met |
| delay_spread: spread of mean tPLH or tPHL over the CMs | 300 ps | 225.2 ps, fs_hot (tt 151.3) | extracted | prbs, 5 corners | met |
| pwd: \|mean tPLH - mean tPHL\|, worst CM | 250 ps | 86.6 ps, fs_hot (tt 22.2) | extracted | prbs, 5 corners | met |
| pwd_mismatch: every one of 10 mismatch samples, tt | 250 ps | 166.6 ps, sample 5 | extracted | edges, 10 samples | met |
| offset_cm005: offset sigma at CM 0.05 V, no trim | 8 mV | 5.24 mV | extracted | offset, 30 samples, tt | met |
| offset_cm120: offset sigma at CM 1.2 V | 8 mV | 4.19 mV | extracted | offset, 30 samples, tt | met |
| offset_cm235: offset sigma at CM 2.35 V | 8 mV | 3.46 mV | extracted | offset, 30 samples, tt | met |
| supply_current: both supplies at 300 Mb/s, worst CM, tt | 2.5 mA | 1.989 mA | extracted | prbs, tt | met |
| cm_step: errors through 5 ns CM ramps 0.05 to 2.35 V | 0 errors | 0 errors at all five | extracted | cmstep, 5 corners | met |
| wake: pd released to the first of 127 right bits | 100 ns | 10.09 ns at all five (read in whole bits of 3.33 ns) | extracted | wake, 5 corners | met |
| core_stress: largest voltage held 100 ps on a core device | 1.98 V | 2.0191 V, ff_hot (tt 1.839) | extracted | stress, 5 corners | pending |
| model_delay: model against transistors, worst CM | 15 % | 1.26 %, sf_cold (tt 0.80 %) | extracted | model, 5 corners | met |
| receive_500 (stretch): PRBS7 at 500 Mb/s | 0 errors | 0 errors at all five | extracted | prbs500, 5 corners | met |
| jitter_rj (stretch): rms, estimate from .noise | 10 ps | 1.168 ps, fs_hot | extracted | noise, 5 corners | met |
| input_gain (block): input stage gain at 150 MHz, CM 1.2 V | at least 2 | 2.78, fs_hot | extracted block | input, 5 corners | met |
| detect_settle (block): compensating currents settled after a 5 ns CM ramp | 7 ns | 5.66 ns, fs_hot | extracted block | detect, 5 corners | met |
| gain_delay (block): gain stage, s1p/s1n crossing to s2 at vdd3/2 | 0.9 ns | 0.752 ns, ff_hot | extracted block | gain, 5 corners | met |
| shift_stress (block): core_stress on the shifter alone | 1.98 V | 1.9899 V, ff_hot (tt 1.812) | extracted block | shift, 5 corners | pending |
| bias_wake (block): each bias line within 2 % 10 ns after pd falls | 10 ns | 16.65 ns, fs_hot (tt 12.86) | schematic block | bias, 5 corners | pending |
| receive_cmsweep (own row): short PRBS7 at 16 static CMs, 0.05 to 2.35 V | 0 errors | 0 errors at all five | extracted | cmsweep, 5 corners | met |
| delay_cmsweep (own row): largest edge at those CMs | 2.2 ns | 2.036 ns, fs_hot (tt 1.710) | extracted | cmsweep, 5 corners | met |
| delay_ss_hot (own row): largest edge at those CMs, ss at 100 C, 3.0 V, 1.62 V | 2.2 ns | 2.137 ns, 1.0 V CM | extracted | cmsweep, ss_cold at 100 C | met |
| receive_amplitude (own row): PRBS7 at ±100, ±200, ±450 mV, three CMs each | 0 errors | 0 errors at all five | extracted | amplitude, 5 corners | met |
| delay_amplitude (own row): largest edge at those amplitudes | 2.2 ns | 2.013 ns, fs_hot | extracted | amplitude, 5 corners | met |
| spread_amplitude (own row): spread over the CMs at each amplitude | 300 ps | 256.4 ps, sf_cold | extracted | amplitude, 5 corners | met |
| pd_current (own row): both supplies in power-down, iref included | 25 uA | 24.12 uA, ff_hot | extracted | wake, 5 corners | met |
| out_low_unpowered (own row): out high while vdd3 is under 1.9 V | 0 ns | 0 ns at all five | extracted | stress, 5 corners | met |
| core_stress_mix (own row): core_stress with vdd3 3.0 V, vdd18 1.98 V | 1.98 V | 2.0186 V, ff_hot | extracted | stress_mix, ff_hot | pending |
| out_low_unpowered_mix (own row): the same with vdd3 3.0 V | 0 ns | 0 ns, ff_hot | extracted | stress_mix, ff_hot | met |
| booster_settle (own row): each P bias line within 1 % of its wake step, after the wake and after a current pulse | 10 ns | 25.49 ns, fs_hot (tt 20.49) | extracted | booster, 5 corners | pending |
| booster_overshoot (own row): past the final value, in percent of the step | 10 % | 31.47 %, ff_hot (tt 22.46) | extracted | booster, 5 corners | pending |
| drc, lvs, pex of the input stage, detector, gain stage and shifter | no violation, match | pass, all four | layout | block configurations | met |
| planted layout faults: a pair's drains swapped; a dummy on the inputs; the shifter's NAND tie gated by run | caught | caught by lvs, each | layout | block configurations | met |
| planted fault: a detector mirror at long L | caught | by detect_settle (11.8 to 14.4 ns) | extracted block | detect, 5 corners | met |
| planted fault: the gain stage's cascodes drawn with end dummies | caught | not caught: gain_delay 0.788 ns at worst, 35 to 37 ps over the clean block | extracted block | gain, 5 corners | pending (listed miss) |
| planted fault: the detector's compensating currents crossed in the top cell | caught | caught by model_delay, 14.70 to 18.99 % at the five corners, over 15 % at three | extracted | model, 5 corners | met |

The drc row is signoff's: Magic's full rules and the kit's KLayout deck. Neither checks the kit's rule diff/tap.23 (diffusion or tap outside the thick-oxide mark at least 0.18 um from it). The four drawn blocks of commit 2e0ab9f were run through the kit's older KLayout deck (`sky130A.lydrc`) with its front-end section turned on, by hand and outside CI: no diff/tap.23 (`doc/failures.md`).

The own rows close gaps that the locked rows leave: a dead zone between the N and P pairs' ranges would pass every locked row, so `cmsweep` receives data at static common modes in 0.1 V steps from 0.9 to 1.9 V and coarser steps elsewhere; `delay_ss_hot` holds the delay at slow devices and 100 C with both supplies at their minimum, slower than every locked corner; `amplitude` checks that more overdrive never breaks or much slows an edge; `pd_current`, `out_low_unpowered` and the `_mix` rows check that power-down works and that out stays low without vdd3; `booster_settle` and `booster_overshoot` check that the wake boosters on the P bias lines, which are local feedback loops, settle and stay damped.

The Python model `indrx130.model` gives delay, pulse-width distortion, offset and jitter against common mode, amplitude and corner. The model bench (`python3 -m indrx130.characterise`, a command bench) characterises the blocks on their own fixtures at each corner, builds the model, and holds its delay to a run of the whole macro at the same sixteen common modes in the same ngspice start; a wiring slip in the top cell, which no block fixture can see, is the planted fault of that row. The datasheet, `doc/datasheet.md`, gives the pins, the operating conditions, every row with its figure, worst corner and run, the model's agreement and the main curves.

Every unmet figure is listed in `signoff/pending` with its reason and best figure. Of the parts built so far, each after three recorded attempts at its cause: core_stress, core_stress_mix and shift_stress at ff_hot (the shifter was rebuilt around one static vdd18 NAND on buffered; seventeen attempts at that topology are in `doc/failures.md`, and the worst events are now on the hold line from the bias cell), the crossings where core_vmax passes 1.98 V (`doc/design_review.rst`, crossings of the corners), the wake boosters' settling and overshoot (`doc/failures.md`), the input stage's residual growth of delay with amplitude (`doc/design_review.rst`, B7), and the gain stage's extracted netlist in the whole macro (with it delay_ss_hot reads 2.274 ns, while the five corners are met; `doc/failures.md`). The gain stage's planted layout fault is no longer caught by gain_delay, whose margin grew to about 150 ps with the 240 uA tail, and stays in as a listed miss. Not built yet: the bias cell's open-loop rebuild and layout (bias_wake, 16.65 ns on the schematic), and the whole macro as one layout (top_delay).

## Commands

    make sim     # the main job: the prbs bench at tt, printing its figures
    make layout  # draws the input stage and the detector with Magic, and extracts them, under build/layout
    make test    # pytest, then signoff run on each configuration in signoff/, then signoff/pending

`make pngs` draws the layout pictures in `doc/` from the GDS (KLayout's Python). `make plots RUN=build/signoff RUN_NAME="<run>"` draws the datasheet's plots and rewrites its generated tables from a finished sign-off folder; it needs matplotlib (`python3 -m pip install matplotlib`), which CI installs for the plots test. `make review` runs the design review's R1, R3, R5, R7 and B7 decks, `make crossings` runs cmsweep and stress at seven supply and temperature combinations that the corners leave out, and `make memory` measures every bench's peak resident memory and CPU time at tt (each must stay under 1 GB), all three outside CI (see `doc/design_review.rst`). `.ci/run` installs what the tests use and calls `make test`.

## Tools

- ngspice (45 here), one thread a run.
- The SKY130 kit (sky130A) under `$PDK_ROOT`: the g5v0d10v5 and 1.8 V device models, Magic's technology file and device generators, and the `sky130_fd_sc_hd__dfxtp_1` cell as the load.
- Magic (8.3 here), which draws the four layouts from short scripts and extracts them; KLayout's Python module, only for the PNG pictures.
- `signoff`, the sign-off command that the project needs and does not contain (`signoff help`). Its last line is the verdict, and only SIGNOFF PASS is signed off; SIGNOFF OPEN means that all that failed is listed in `signoff/pending`.
- Python 3 with NumPy and pytest, for the package `indrx130` (PRBS stimulus, figures from `wrdata` output, the model and its bench); matplotlib, only for `make plots`.

## Files

| Path | Holds |
|---|---|
| `rx/` | the five hand-written leaf subcircuits and the top cell `indrx130` |
| `layout/` | one Magic script a drawn block, the extraction script, the finger-merging script (`merge_fingers.py`, whose netlist the simulations use) and the PNG script |
| `benches/` | ngspice decks, one for each bench of the configuration; `benches/model/` the model bench's block fixtures; `benches/stim/` holds the PWL stimulus written by `python3 -m indrx130.prbs`, and `benches/review/` the design review's decks and the crossings script |
| `indrx130/` | `prbs` (PRBS7, PRBS15 and the PWL writer), `measure` (every figure, as `name = value` lines), `model` (the behavioural model), `characterise` (the model bench) and `runfolder` (reads a sign-off folder for the datasheet) |
| `tests/` | pytest cases on synthetic waveforms; `tests/cases/` holds inputs written here, `tests/faults/` the planted faults (deliberate test bugs, applied by signoff to a copy) |
| `signoff/` | the three configurations (the whole macro, the input stage, the detector), the unchanged copies of the locked limits, and `pending` |
| `doc/` | `design_review.rst`, `porting.md` (changes from the published receiver and from the first cut), `failures.md` (design failures, causes and fixes), `datasheet.md` with its PNG plots drawn by `plots.py`, and the two layout pictures |
