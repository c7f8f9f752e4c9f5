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
