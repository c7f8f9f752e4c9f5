# powerup_stress, attempt 1: the drive NAND's two pfets from 6 to 12 um

Change: The drive NAND's two pfets from 6 to 12 um.

Run: `signoff sim signoff/blue_ladder.toml powerup --corner ff_1v98_85C --at vanode_first=0` on the extracted core; attempts 1 to 5 in scratch copies of that run folder with drive_inv replaced (`ngspice -b run.sp`, nodes read as the post script reads them), none of them kept.

Result: 2.0534 V on nw1, with drive_b at 2.0524 V (2.097 V on drive_b before). Not adopted: a wider pfet releases more charge into its drain in proportion to its strength, so the kick moved to nw1 and fell little.

Analysis: note "Drive nodes above vdd at ff" (doc/failures/drive_nodes_above_vdd.md), sections "Recorded attempts" and "Share of each block". The powerup bench holds every terminal of a 1.8 V device to 1.98 V, and at ff_1v98_85C vdd is 1.98 V itself, so any node that a switching edge lifts above its rail misses the row.
