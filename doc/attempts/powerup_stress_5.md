# powerup_stress, attempt 5: the delay line as one inverter into a MOS load, the NOR pulled up through an lvt nfet follower from nh1, the sink switch below its current source, and the NAND's nw2 pfet at 12 um

Change: The delay line as one inverter into a MOS load, the NOR pulled up through an lvt nfet follower from nh1, the sink switch below its current source, and the NAND's nw2 pfet at 12 um.

Run: `signoff sim signoff/blue_ladder.toml powerup --corner ff_1v98_85C --at vanode_first=0` on the extracted core; attempts 1 to 5 in scratch copies of that run folder with drive_inv replaced (`ngspice -b run.sp`, nodes read as the post script reads them), none of them kept.

Result: 1.9976 V on drive_b. Not adopted: the skew rose to 18.20 ps at ff and 17.09 ps at ss, and at ss drive_s stayed under 0.15 V for the 1.6 ns from the X turn-off to the end of the slice_edges run, so the strong pull-down never engaged.

Analysis: note "Drive nodes above vdd at ff" (doc/failures/drive_nodes_above_vdd.md), sections "Recorded attempts" and "Share of each block". The powerup bench holds every terminal of a 1.8 V device to 1.98 V, and at ff_1v98_85C vdd is 1.98 V itself, so any node that a switching edge lifts above its rail misses the row.
