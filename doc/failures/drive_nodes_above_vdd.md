# Drive nodes above vdd at ff

The powerup bench holds the highest voltage on any terminal of a 1.8 V device to 1.98 V while the supplies ramp and the driver starts. At ff_1v98_85C it reads 2.097 V with vdd first and 2.098 V with vanode first, against 1.890 V at tt_1v80_27C and 1.734 V at ss_1v62_0C (`signoff sim signoff/blue_ladder.toml powerup --corner CORNER --at vanode_first=N`, extracted core).

## Cause

The peak is on drive_b of the X drive inverter, and nw1, nor_mid and drive_s of each drive_inv also rise 0.02 to 0.12 V above vdd. drive_b is held high by the NAND's 6 um pfet while the modulation gate under the lvt pull-up and the sink switch jumps from 0 to about 1.2 V on a turn-on, and the gate-drain capacitance of both devices lifts it. The delay-line and NOR nodes are lifted the same way by their own inputs' edges. A run with a 20 ps time step gave 2.097 V as well, so it is not a step artefact.

It is not a start-up effect alone. A copy of the slice_edges deck at ff with drive_b saved (not kept) showed 2.048 V on drive_b and 2.053 V on nw1 at each turn-on. The stress_1v8 row of the prbs bench reads only the drains under the cascodes, so it does not see these nodes. At ff vdd itself is 1.98 V, and about 40 nodes that follow it read up to 1.1 mV above it in the same runs, so the row has no margin at ff even without the kicks.

## Recorded attempts

Each figure is v18_max_v of `signoff sim signoff/blue_ladder.toml powerup --corner ff_1v98_85C --at vanode_first=0` on the extracted core, in scratch copies of drive_inv that are not kept. The same run of the design as it stands gives 2.0972 V on drive_b of X, and 52 nodes above 1.98 V: the drive_b, nw1, nor_mid and drive_s nodes of the three drive inverters (1.998 to 2.097 V), the dcBB nodes of bias_dac's bias legs (up to 1.995 V), and about 40 nodes that follow vdd by up to 1.1 mV.

1. The NAND's two pfets from 6 to 12 um: 2.0534 V, now on nw1, with drive_b at 2.0524 V. 52 nodes still above 1.98 V.
2. As 1, with the delay-line pfets from 2 to 4 um and the NOR's pfets from 8 to 16 um: 2.0541 V on nw1. The larger pfets add as much gate-drain coupling as they take out.
3. As 1, with MOS capacitors of about 9 fF on nw1 and 17 fF on drive_b: 2.0468 V on drive_b, 2.0305 V on nw1. 52 nodes still above 1.98 V.

None is adopted: none meets the row, and each moves the drive's timing, which the follower drive balances at every corner.

## Status

The row is out of reach at ff_1v98_85C as it is written. vdd is 1.98 V there, the limit itself, so any node that a switching edge lifts above its rail fails it, and the bias legs and about 40 other nodes rise 1 to 15 mV above vdd in every run. The kicks last tens of picoseconds. The row stays open in signoff/pending with 2.098 V, and is met at tt and ss (1.890 and 1.734 V).
