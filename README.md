# indrx130: LVDS receiver macro for SKY130

indrx130 is an LVDS receiver hard macro on the SKY130 kit. It takes ±100 mV of differential data at 300 Mb/s at any input common mode from 0.05 to 2.35 V, from a 50 ohm source into a 100 ohm termination, and drives full-swing 1.8 V data into the deserializer's sampling flop, with a propagation delay that stays nearly constant across that range. Its input stage is complementary (NMOS and PMOS pairs with mirror loads), and replica pairs sense the common mode and steer a compensating current into whichever pair is starved, so that gain, and with it delay, holds from one end of the range to the other. The analog path runs on vdd3 (3.0 to 3.6 V) with g5v0d10v5 devices; only the output stage is on vdd18 (1.62 to 1.98 V). A power-down pin stops every bias current.

Status: every block is a first-cut transistor circuit; nothing is drawn yet, so every figure below is from the schematic. The design is not signed off: only SIGNOFF PASS is signed off, and `signoff run` ends in SIGNOFF OPEN, with what is still missing in `signoff/pending`.

## Block diagram

```
                      vdd3 (3.3 V), g5v0d10v5 devices                              vdd18 (1.8 V)
  inp ──┬──► indrx130_input ──s1p,s1n──► indrx130_gain ──s2──► indrx130_shift ─────────────────► out
  inn ──┤    N pair + P pair              symmetrical OTA       restoring inverter on vdd3,      flop D pin
        │    mirror loads                 (N pair, mirror       follower and two thick inverters  + 20 um wire
        │       ▲ icn  ▲ icp              loads)                on vdd18, core output stage
        │       │      │                                        gated by pd
        └──► indrx130_detect: N and P replica pairs, compensating mirrors
  iref ─┬──► indrx130_bias: cascoded N master (always on), one switched branch per bias line,
  pd ───┘    pd shifted up to vdd3 (pd3) ──► vbni vbpi vbnd vbpd vbng, pd3
```

Pins: `inp`, `inn` (each leg 0 to 2.4 V; out is high when inp > inn), `out` (vdd18), `pd` (vdd18 logic, active high: out low, bias off, iref flows on through the master mirror to vss), `iref` (20 uA drawn from vdd3 into the macro), `vdd3`, `vdd18`, `vss` (one ground for both domains).

## Results

Every figure is from the schematic (no block is extracted yet), from the whole CI run, `make test` (its `signoff run signoff/indrx130.toml`), of this revision, at the corners of `signoff/indrx130.limits.toml`: tt (3.3 V, 1.8 V, 27 C), ss_cold (3.0 V, 1.62 V, -40 C), ff_hot (3.6 V, 1.98 V, 100 C), fs_hot (slow NMOS, fast PMOS, 3.0 V, 1.62 V, 100 C) and sf_cold (fast NMOS, slow PMOS, 3.0 V, 1.62 V, -40 C). "Worst" is the worst corner's figure and where it was found. The specification asks the rows marked "(extracted)" of the extracted core; they are met only on the schematic until the input stage and detector are drawn.

| Row | Limit | Worst figure | Netlist | Run | Status |
|---|---|---|---|---|---|
| receive_tt: PRBS7, 127 bits at 300 Mb/s, CM 0.05, 1.2, 2.35 V, tt | 0 errors | 0 errors | schematic | prbs, tt | met |
| receive: the same at every corner (extracted core) | 0 errors | 0 errors at all five | schematic | prbs, 5 corners | met on the schematic |
| delay: largest edge, any CM (extracted) | 2.2 ns | 1.375 ns, fs_hot (tt 1.161) | schematic | prbs, 5 corners | met on the schematic |
| delay_spread: spread of mean tPLH or tPHL over the CMs (extracted) | 300 ps | 229.8 ps, ss_cold (tt 125.7) | schematic | prbs, 5 corners | met on the schematic |
| pwd: \|mean tPLH - mean tPHL\|, worst CM (extracted) | 250 ps | 73.5 ps, fs_hot (tt 23.1) | schematic | prbs, 5 corners | met on the schematic |
| pwd_mismatch: every one of 10 mismatch samples, tt | 250 ps | 97.1 ps, sample 5 | schematic | edges, 10 samples | met |
| offset_cm005: offset sigma at CM 0.05 V, no trim | 8 mV | 5.02 mV | schematic | offset, 30 samples, tt | met |
| offset_cm120: offset sigma at CM 1.2 V | 8 mV | 3.52 mV | schematic | offset, 30 samples, tt | met |
| offset_cm235: offset sigma at CM 2.35 V | 8 mV | 3.22 mV | schematic | offset, 30 samples, tt | met |
| supply_current: both supplies at 300 Mb/s, worst CM, tt (extracted) | 2.5 mA | 1.784 mA, CM 0.05 V | schematic | prbs, tt | met on the schematic |
| cm_step: errors through 5 ns CM ramps 0.05 to 2.35 V | 0 errors | 0 errors at all five | schematic | cmstep, 5 corners | met |
| wake: pd released to the first of 127 right bits | 100 ns | 3.42 ns at every corner (read in whole bits of 3.33 ns) | schematic | wake, 5 corners | met |
| core_stress: largest voltage held 100 ps on a core device | 1.98 V | 2.035 V, ff_hot (tt 1.851) | schematic | stress, 5 corners | pending |
| model_delay: model against transistors | 15 % | no figure: the model is not built | none | none | pending |
| receive_500 (stretch): PRBS7 at 500 Mb/s (extracted) | 0 errors | 0 errors at all five | schematic | prbs500, 5 corners | met on the schematic |
| jitter_rj (stretch): rms, estimate from .noise | 10 ps | 0.835 ps, fs_hot | schematic | noise, 5 corners | met |
| receive_cmsweep (own row): short PRBS7 at 16 static CMs, 0.05 to 2.35 V | 0 errors | 0 errors at all five | schematic | cmsweep, 5 corners | met |
| delay_cmsweep (own row): largest edge at those CMs | 2.2 ns | 1.399 ns, fs_hot (tt 1.190) | schematic | cmsweep, 5 corners | met |

The two own rows close a gap between the three common modes of the prbs rows: a dead zone between the N and P pairs' ranges would pass every locked row, so `cmsweep` receives data at static common modes in 0.1 V steps from 0.9 to 1.9 V and coarser steps elsewhere.

What is not built yet, and every unmet figure, is listed in `signoff/pending`: the layouts of indrx130_input and indrx130_detect, the Python model and its row, the datasheet, the planted faults, the crossings run, and core_stress at ff_hot.

## Commands

    make sim     # the main job: the prbs bench at tt, printing its figures
    make test    # pytest, then signoff run on each configuration in signoff/, then signoff/pending

`make review` runs the design review's R1 and R3 decks outside CI (see `doc/design_review.rst`). `.ci/run` installs what the tests use and calls `make test`.

## Tools

- ngspice (45 here), one thread a run.
- The SKY130 kit (sky130A) under `$PDK_ROOT`: the g5v0d10v5 and 1.8 V device models, and the `sky130_fd_sc_hd__dfxtp_1` cell as the load.
- `signoff`, the sign-off command that the project needs and does not contain (`signoff help`). Its last line is the verdict, and only SIGNOFF PASS is signed off; SIGNOFF OPEN means that all that failed is listed in `signoff/pending`.
- Python 3 with NumPy and pytest, for the measurement package `indrx130` (PRBS stimulus, figures from `wrdata` output).

## Files

| Path | Holds |
|---|---|
| `rx/` | the five hand-written leaf subcircuits and the top cell `indrx130` |
| `benches/` | ngspice decks, one for each bench of the configuration; `benches/stim/` holds the PWL stimulus written by `python3 -m indrx130.prbs`, and `benches/review/` the design review's decks |
| `indrx130/` | `prbs` (PRBS7 and the PWL writer) and `measure` (every figure, as `name = value` lines) |
| `tests/` | pytest cases on synthetic waveforms; `tests/cases/` holds inputs written here |
| `signoff/` | the configuration, the unchanged copy of the locked limits, and `pending` |
| `doc/` | `design_review.rst`, `porting.md` (changes from the published receiver), `failures.md` (design failures, causes and fixes) |
