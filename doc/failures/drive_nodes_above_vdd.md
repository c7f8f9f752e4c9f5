# Drive nodes above vdd at ff

The powerup bench holds the highest voltage on any terminal of a 1.8 V device to 1.98 V while the supplies ramp and the driver starts. At ff_1v98_85C vdd is 1.98 V itself, and every node that a switching edge lifts above its rail fails the row. The drive inverter read 2.097 V with vdd first and 2.098 V with vanode first, against 1.890 V at tt_1v80_27C and 1.734 V at ss_1v62_0C (`signoff sim signoff/blue_ladder.toml powerup --corner CORNER --at vanode_first=N`, extracted core).

## Cause

The peak was on drive_b, the gate of the lvt pull-up and of the sink switch. On a turn-on the modulation gate jumps from 0 to vdrv (1.25 V during start-up, 0.74 V in operation at ff) while drive_b is held high by one NAND pfet. The sink switch is on at that moment, so its whole channel rides up with the gate and couples into drive_b, and the pull-up adds its gate-drain overlap. The delay line lifted nw1 the same way, since the first stage drove only one minimum inverter and its output rose in about 20 ps.

The kick of a node that an inverter holds high while its input rises is set by the input's slew and the charge that the turning-off pfet releases into its drain. A wider pfet releases more charge in proportion to its strength, which is why the earlier attempts with larger pfets and MOS capacitors moved the peak little.

Run at ff with the drive nodes saved, the slice_edges bench shows the same kicks at each edge. The turn-on kicks (drive_b, nw1, nor_mid, drive_s, nh1) are the ones that start-up sees. xon, nw0, nw2 and drive_h are lifted at each turn-off, which the powerup bench does not exercise.

## Recorded attempts

Each figure is v18_max_v of `signoff sim signoff/blue_ladder.toml powerup --corner ff_1v98_85C --at vanode_first=0` on the extracted core. Attempts 1 to 5 ran in scratch copies of that run folder with drive_inv replaced (`ngspice -b run.sp`, nodes read as the post script reads them), and none of them is kept.

1. The NAND's two pfets from 6 to 12 um: 2.0534 V, now on nw1, with drive_b at 2.0524 V.
2. As 1, with the delay-line pfets from 2 to 4 um and the NOR's pfets from 8 to 16 um: 2.0541 V on nw1.
3. As 1, with MOS capacitors of about 9 fF on nw1 and 17 fF on drive_b: 2.0468 V on drive_b.
4. The sink switch moved below its current source, the NOR supplied from vdrv, MOS loads of about 9 fF on nw0 and nw1, and the NAND's nw2 pfet at 12 um: 2.0179 V on nw1, drive_b 2.0162 V. Not adopted. The NOR from vdrv raised drive_s 800 ps after a turn-off at ff instead of 300 ps, and the slice skew rose to 18.70 ps at ff and 17.32 ps at ss (slice_edges bench in the same kind of scratch copy).
5. The delay line as one inverter into a MOS load, the NOR pulled up through an lvt nfet follower from nh1, the sink switch below its current source, and the NAND's nw2 pfet at 12 um: 1.9976 V on drive_b. Not adopted. The skew rose to 18.20 ps at ff and 17.09 ps at ss, and at ss drive_s stayed under 0.15 V for the 1.6 ns from the X turn-off to the end of the slice_edges run, so the strong pull-down never engaged. The switch move alone raised the skew at ff from 17.58 to 18.20 ps, since the gate then rises faster without the sink node on it.
6. Adopted, as described under Fix: 2.0042 V on nor_mid of the Z drive.

## Share of each block

In the run of the adopted design with vdd first, 46 nodes are above 1.98 V. The drive inverters own the highest of them, nor_mid (2.003 to 2.004 V), drive_b (2.002 V), drive_s (1.998 to 1.999 V) and nh1 (1.992 V), and drive_h and nw2 reach 1.984 and 1.981 V. The drain nodes of bias_dac's mirror legs reach 1.9946 V during the vanode ramp, and the remaining nodes follow vdd within 0.7 mV.

The turn-off kick on xon comes partly from the converter's edge. In a scratch copy of the slice_edges bench at ff, ideal buffers with the converters' crossings and a 40 ps RC edge stood in for the converter outputs. xon fell from 2.060 to 2.045 V and nor_mid from 2.059 to 2.040 V.

## Fix

| Device | Before | After | Reason |
|---|---|---|---|
| Msinksw | 8 um, nf 2 | 1 um | it passes 50 uA, and its channel charge was the larger part of the coupling into drive_b |
| delay | three minimum inverters (nw0, nw1, nw2) | one inverter, 2.5 and 2 um, from nh1 into a 4 by 0.5 um MOS load | no fast intermediate edge, and nw2 rises slowly into the NAND |
| Mnandpb | 6 um | 24 um | holds drive_b at vdd while xon and the gate rise |

The slice_edges bench prints drive_max_v, the highest internal node of the three drive inverters over its run. Each figure comes from `signoff sim signoff/blue_ladder.toml BENCH --corner CORNER`.

| Figure | Before | After |
|---|---|---|
| powerup v18_max_v at ff, vdd first | 2.0972 V (drive_b) | 2.0042 V (nor_mid) |
| powerup v18_max_v at ff, vanode first | 2.098 V (not rerun here) | 2.0077 V (nor_mid) |
| slice_edges drive_max_v at ff | 2.0619 V (nor_mid) | 2.0614 V (xon) |
| slice_edges on_off_ps, tt / ss / ff | 2.716 / 11.291 / 3.533 | 2.687 / 9.751 / 3.832 |
| slice_edges skew_ps, tt / ss / ff | 16.512 / 16.720 / 17.582 | 16.489 / 16.589 / 17.611 |
| prbs eyes at ss, lower / middle / upper | 0.6425 / 0.705 / 0.61 UI | 0.6175 / 0.70 / 0.61 UI |

The before figures of the eyes come from a scratch copy of the prbs run folder with the original drive_inv, and they match the figures of the last sign-off. In scratch copies of slice_edges at ff with every drive node saved, drive_b falls from 2.050 to 2.004 V and nw1 and nw0 are gone, while nw2 rises from 2.022 to 2.034 V at turn-off. xon and nor_mid stay at 2.06 V.

The single delay inverter costs 0.025 UI of the lower eye at ss, and the smallest eye stays at 0.61 UI. The eyes at ss follow the delay closely. In scratch copies of the prbs bench, delay inverters from 1.5 to 3.5 um gave lower eyes of 0.61 to 0.6275 UI, and the 1.5 um one raised the skew at ss to 17.13 ps. The original three-stage line with only the switch and NAND changes kept 0.645, 0.7075 and 0.6175 UI but leaves the kick on nw1 (2.053 V before) as it was.

## Status

The row stays open at ff. The remaining kicks sit on nodes that the fast main-path edge of xon lifts at each turn-on (nor_mid, drive_s, nh1, and drive_b through the NAND), and they would shrink only with a slower xon. A scratch copy with the input inverter's pfet at 4 um and the helper path's first nfet at 3 um brought nor_mid to 2.0016 V in the powerup bench but moved turn-on against turn-off at ss from 9.5 to 17.4 ps, so it is not adopted. The row is met at tt and ss (1.890 and 1.734 V).

With the encoder change of note "Spread of the X, Y and Z slice delays" and tx_hold in place, `signoff run --release signoff/blue_ladder.toml` on 384df86 reads 2.009 V with vdd first (nor_mid of the Y drive) and 2.014 V with vanode first, where the highest nodes are tx_hold's tx_enable and vdd_ok, 2.014 V within 2 ns of the end of the vdd ramp as the hold's NAND switches (read from the run's powerup.raw, not traced further), and 1.867 and 1.727 V at tt and ss. The eyes at ss are 0.595, 0.7025 and 0.625 UI on the extracted core.

## Kicks in operation

The slice_edges bench holds the same 1.98 V on every internal node of the three drive inverters while one slice at a time switches (row drive_stress). It reads 2.0612 V at ff_1v98_85C, on xon of the Z drive 238 ps after the Z turn-off, and is met at tt_1v80_27C and ss_1v62_0C (1.7278 V at ss). At ff the nodes above 1.98 V are xon at turn-off (2.055 to 2.061 V), nor_mid at turn-on (2.059 to 2.060 V), nw2 at turn-off (2.034 V), drive_s at turn-on (2.028 V), and drive_h, nh1 and drive_b within 8 mV of 1.98 V.

### Share of each source

A scratch copy of the slice_edges run folder at ff had a 0 V source on every device terminal tied to a drive node, and the charge each terminal put into the node was integrated from the node's last minimum before the kick to its peak. A positive charge drives the kick, and a negative one is taken up by a gate or returned through a conducting device.

| Node and edge | Charge driving the kick | Charge taken up |
|---|---|---|
| xon, Z turn-off (1.977 to 2.061 V) | Minp 2.12 fC, Minn 0.33 fC | the six gates on xon, 2.45 fC (about 29 fF) |
| nw2, Z turn-off (1.975 to 2.034 V) | Mnandpb's gate (drive_b rising) 1.14 fC, Mnorpb's gate (nor_mid rising) 0.59 fC, Mdelayn 0.26 fC | Mdelaycap 1.01 fC, Mdelayp 0.43 fC, the NAND and NOR nfets 0.55 fC |
| nor_mid, X turn-on (1.978 to 2.060 V) | Mnorpa 2.28 fC | Mnorpb into drive_s, 2.28 fC |

The kick on xon is the input pfet letting go as onb rises. Its channel and overlap charge reach xon before Minn pulls it down, and xon peaks when onb is near 1 V. The converter's edge (35 ps from 10 to 90 %) sets how fast that happens. With an ideal copy of onb driving the Z drive through an RC, and 14 fF in place of the drive on the converter's output, xon peaked at 2.0615 V with no RC, 2.0472 V at 10 ps, 2.0419 V at 20 ps and 2.0328 V at 40 ps, while nw2 stayed at 2.033 V. The kick on nw2 is 57 % drive_b and 30 % nor_mid rising under the gates of the NAND's and NOR's nw2 pfets, and it does not depend on the converter.

Single changes in the same kind of scratch copy at ff read as follows.

| Change | xon | nor_mid | nw2 | drive_s | on_off_ps |
|---|---|---|---|---|---|
| none | 2.0612 | 2.0603 | 2.0336 | 2.0279 | 3.59 |
| Minn 4 to 8 um | 2.0604 | 2.0570 | 2.0341 | 2.0276 | 15.30 |
| Minp 8 to 6 um, Minn 4 to 6 um | 2.0511 | 2.0471 | 2.0339 | 2.0258 | 19.72 |
| Minp 8 to 4 um, NOR stack turned over | 2.0405 | 2.0739 | 2.0207 | 2.0904 | 47.24 |
| Minp's gate through about 1 kOhm | 2.0151 | 2.0553 | 2.0336 | 2.0270 | 8.70 |
| Minp's gate through about 8 kOhm | 1.9979 | 2.0306 | 2.0324 | 2.0180 | 51.55 |
| Mnandpb 24 to 12 um | 2.0612 | 2.0605 | 2.0242 | 2.0282 | 3.55 |
| Mdelaycap 4 to 8 um | 2.0611 | 2.0603 | 2.0247 | 2.0278 | 3.62 |
| Mnorpa 8 to 4 um | 2.0652 | 2.0410 | 2.0339 | 2.0163 | 5.23 |

A resistor in Minp's gate removes the xon kick, but alone it delays turn-on as much as turn-off. A bypass nfet across it, gated by nh1, keeps the turn-on edge. A bypass gated by drive_b, or a transmission gate with a pfet on xon, did no better, since the lag at turn-on comes from the bypass conducting only once onb is a threshold below its gate. Halving Mnandpb moves the nw2 kick onto drive_b at turn-on (2.017 V).

### Recorded attempts

Each figure is drive_max_v of `signoff sim signoff/blue_ladder.toml slice_edges --corner ff_1v98_85C -j 1` on the extracted core, with on_off_ps and skew_ps of the same bench at ss_1v62_0C. The node figures come from scratch copies of the same netlist.

| Attempt | drive_max_v at ff | Highest node | on_off_ps at ss | skew_ps at ss |
|---|---|---|---|---|
| none | 2.0612 V | xon, turn-off | 6.66 | 5.87 |
| 1, NOR stack turned over (doc/attempts/drive_stress_1.md) | 2.1197 V | drive_s, turn-on | 9.86 | 5.88 |
| 2, Minp's gate through about 4 kOhm with an nh1 bypass (doc/attempts/drive_stress_2.md) | 2.0603 V | nor_mid, turn-on | 22.19 | 5.92 |
| 3, as 2 at about 2 kOhm, Mdelaycap 8 um, Mnorpa 4 um (doc/attempts/drive_stress_3.md) | 2.0408 V | nor_mid, turn-on | 16.85 | 6.07 |

Attempt 1 took nor_mid off nw2 (2.021 V) but put Mnorpa's release at turn-on onto drive_s. Attempt 2 brought xon to 2.000 V and left the row on the turn-on kick of nor_mid. Attempt 3 meets the slice rows at tt, ss and ff, the eyes at ss are 0.6675, 0.73 and 0.5925 UI, and the powerup figure at ff with vdd first is 2.005 V in a scratch copy. Its powerup run first stopped, because the new node onb_p of each drive was not in the bench's list of saved 1.8 V nodes. Both benches now save onb_p, and attempt 3 is adopted (doc/attempts/drive_stress_3.md has the runs).

### Status

drive_stress is met at tt and ss and stays open at ff at 2.0408 V with attempt 3 adopted (2.0612 V before), with the three attempts recorded as out of reach. The turn-off kick on xon can be taken out by slowing Minp alone, and the kick on nw2 can be halved with more load on nw2. The turn-on kicks on nor_mid and drive_s remain 40 to 60 mV above vdd. They come from the NOR's xon pfet letting go into a node that only a second pfet and the strong pull-down's gate hold, and every change tried moved that charge to the next node rather than removing it.
