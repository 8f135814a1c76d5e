# Porting from the published receiver

indrx130 starts from the receiver of "Design of LVDS Transceiver for Network Communication" (Yin and Li, written in Chinese), sections 2.1 and 2.2. That design is a 0.35 um, 3.3 V receiver for 200 Mb/s: complementary NMOS and PMOS input pairs with current-mirror loads, replica pairs that sense the input common mode, and a current mirror that feeds a compensating current back into the input stage so that the output swing holds as the common mode moves. A differential amplifier follows it to restore the swing. We keep that structure and change the following.

| Change | Reason |
|---|---|
| Devices are SKY130 g5v0d10v5 on a 3.0 to 3.6 V supply (vdd3) | the kit's 3.3 V devices. Their thresholds (about 0.8 V N, 0.75 to 1.05 V P) are higher than a 0.35 um process's, so the N and P pair overlap near 1.2 V had to be designed for, not assumed |
| The P pair and the P replicas sit in wells tied to vdd3, not to their sources | body effect adds about 0.3 V to the P threshold at 0.05 V common mode, which buys the headroom of the P pair's NMOS loads with the low leg at 0.0 V |
| The compensating current is made without a reference voltage: a constant current less the mirrored replica current, with only the positive remainder mirrored into the starved pair's tail | the published circuit's replica pairs drive a mirror directly; here the subtraction makes exactly one compensating current flow at each end of the range and none in the middle |
| The second stage is a symmetrical OTA (NMOS pair, PMOS diode loads mirrored to one output, one side through an NMOS mirror) with a single-device tail | the published "differential amplifier after the receiver" gives a single-ended output whose midpoint moves with corner; the symmetrical OTA swings rail to rail about vdd3/2, which keeps the pulse-width distortion low. The tail is a single device because the pair's gates sit only 1.5 to 1.8 V above ground at ss_cold |
| A level shifter to the 1.8 V core (vdd18): a restoring inverter on vdd3, then a g5v0d10v5 down-shift stage on vdd18 whose gates take the 0 to vdd3 swing, then a core NAND with run and a core inverter | the deserializer's flop is a 1.8 V core cell. A pass NMOS with its gate on vdd18 cannot pass a valid high at 1.62 V and -40 C, and no core gate may see a 3.3 V edge |
| Bias from a 20 uA reference current with cascoded mirrors, one branch a bias line | the published design's bias is not described in detail; separate branches charge the lines in parallel, so the macro wakes within 100 ns |
| Power-down pin pd (1.8 V logic) | an integrated macro must stop its current; out is held low, every bias branch stops, and iref flows on through the always-on master mirror to vss, so that its pin stays at its working voltage (2.29 V at tt, wake bench) and the master needs no wake |
| 300 Mb/s instead of 200 Mb/s | the specification's data rate |

## Port changes against the plan

The plan's bias block had one N and one P line plus their cascode lines for every block. The block has instead one line a consumer (vbni and vbpi for the input stage, vbnd and vbpd for the detector, vbng for the gain stage), so that each line is charged by its own branch, and the cascode lines stay inside the bias block because every tail outside it is a single device. The bias block also hands the shifted power-down signal pd3 (0 or vdd3) to the shift block, which uses it to hold s2 low while the gain stage has no bias.

The shift block's ports are `s2 hold pd3 out vdd3 vdd18 vss` in place of the plan's `s2 pd out vdd3 vdd18 vss`, and the bias block gains the output `hold`. pd alone could not keep out low when vdd3 is missing or collapses under a live vdd18: the bias block makes a vdd3-present flag on vdd18 alone (a PMOS reference drop under vdd18 against a narrow copy whose source is vdd3) and joins it with pd, and `hold` stops the shifter's vdd18 side with out low while vdd3 is out of its range or pd is high. pd3, on vdd3, still holds s2 low while the gain stage has no bias.

## Changes against the first cut

| Block | Change | Reason |
|---|---|---|
| indrx130_input | NMOS mirrors of the P pair cascoded (wide swing), diode and output at equal Vds; mirror 100/10 um | the mirror ratio moved with s1 (1.345 to 1.64 at ss_cold); now 1.006 to 1.049 |
| indrx130_input | cross-coupled pair NMOS on its own 60 uA tail in place of cross-coupled PMOS; a 40 uA PMOS keeper on each mirror diode | a large input pulled an s1 node to vdd3 and turned a diode off, and delay grew by hundreds of ps with amplitude |
| indrx130_input, indrx130_detect | every pair re-fingered from one unit with even counts, replicas as fingers of their pair's width | common-centroid layout with dummies at the ends |
| indrx130_detect | 5:1 remainder mirror at L = 0.5 um with a 60 uA sink, four times the replica current in the sense mirror, standing currents in the sense diodes | the compensating current settled 10 to 11 ns after a common-mode ramp, against 7 ns |
| indrx130_detect | the P sense diode and its mirror in 3 um fingers | the P replica's drain margin was 0.090 V at fs_hot, under the 0.1 V asked |
| indrx130_gain | all four mirror paths cascoded from two 10 uA gate lines, and the 0.9 width trim removed | the trim matched the mirror at one s2 level and corner only |
| indrx130_bias, indrx130_shift | the hold port above; buffered with separate pull-up and pull-down drives and a make-before-break hold sequencer | out rose and stayed high with vdd3 gone (core_stress) |
| indrx130_shift | rebuilt: a cross-coupled NAND pair on vdd3 gates the down-shift's follower and pull-down so that each edge of shifted is make-before-break, and buffered is one static NAND of core devices of shifted and run (the inverse of hold), with no keeper, switched foot or sequencer; Xshiftoff holds shifted at vss in hold | the pull-down of buffered, gated by a 3.6 V edge, let go before the pull-up conducted, and the hold sequencer's slow gates, contention and floating foot passed the core-stress limit (design review of the drawn core, D1 and D2) |
| indrx130_input, indrx130_detect, indrx130_gain | every matched row, tails and cascodes included, drawn with dummy gates abutted on the same diffusion and edge fingers shared between a pair's halves; the four block scripts on one file of drawing helpers | the dummies were separate cells on their own diffusion, and both edge fingers of every row belonged to one half of its pair (D4) |

