# Drive nodes above vdd at ff

The powerup bench holds the highest voltage on any terminal of a 1.8 V device to 1.98 V while the supplies ramp and the driver starts. At ff_1v98_85C it reads 2.097 V with vdd first and 2.098 V with vanode first, against 1.890 V at tt_1v80_27C and 1.734 V at ss_1v62_0C (`signoff sim signoff/blue_ladder.toml powerup --corner CORNER --at vanode_first=N`, extracted core).

## Cause

The peak is on drive_b of the X drive inverter, and nw1, nor_mid and drive_s of each drive_inv also rise 0.02 to 0.12 V above vdd. drive_b is held high by the NAND's 6 um pfet while the modulation gate under the lvt pull-up and the sink switch jumps from 0 to about 1.2 V on a turn-on, and the gate-drain capacitance of both devices lifts it. The delay-line and NOR nodes are lifted the same way by their own inputs' edges. A run with a 20 ps time step gave 2.097 V as well, so it is not a step artefact.

It is not a start-up effect alone. A copy of the slice_edges deck at ff with drive_b saved (not kept) showed 2.048 V on drive_b and 2.053 V on nw1 at each turn-on. The stress_1v8 row of the prbs bench reads only the drains under the cascodes, so it does not see these nodes. At ff vdd itself is 1.98 V, and about 40 nodes that follow it read up to 1.1 mV above it in the same runs, so the row has no margin at ff even without the kicks.

## Status

No fix has been tried. The row stays open in signoff/pending with 2.098 V at ff_1v98_85C. A fix would hold drive_b and the delay nodes lower with stronger pull-ups or a little capacitance to vss on drive_b, and must be checked against the turn-on timing, which the follower drive balances at every corner.
