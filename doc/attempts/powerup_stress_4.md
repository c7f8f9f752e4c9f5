# powerup_stress, attempt 4: the sink switch moved below its current source, the NOR supplied from vdrv, MOS loads of about 9 fF on nw0 and nw1, and the NAND's nw2 pfet at 12 um

Change: The sink switch moved below its current source, the NOR supplied from vdrv, MOS loads of about 9 fF on nw0 and nw1, and the NAND's nw2 pfet at 12 um.

Run: `signoff sim signoff/blue_ladder.toml powerup --corner ff_1v98_85C --at vanode_first=0` on the extracted core; attempts 1 to 5 in scratch copies of that run folder with drive_inv replaced (`ngspice -b run.sp`, nodes read as the post script reads them), none of them kept.

Result: 2.0179 V on nw1, drive_b 2.0162 V. Not adopted: the NOR from vdrv raised drive_s 800 ps after a turn-off at ff instead of 300 ps, and the slice skew rose to 18.70 ps at ff and 17.32 ps at ss against at most 15 ps (slice_edges bench in the same kind of scratch copy).

Analysis: note "Drive nodes above vdd at ff" (doc/failures/drive_nodes_above_vdd.md), sections "Recorded attempts" and "Share of each block". The powerup bench holds every terminal of a 1.8 V device to 1.98 V, and at ff_1v98_85C vdd is 1.98 V itself, so any node that a switching edge lifts above its rail misses the row.
