# powerup_stress, attempt 2: as attempt 1, with the delay-line pfets from 2 to 4 um and the NOR's pfets from 8 to 16 um

Change: As attempt 1, with the delay-line pfets from 2 to 4 um and the NOR's pfets from 8 to 16 um.

Run: `signoff sim signoff/blue_ladder.toml powerup --corner ff_1v98_85C --at vanode_first=0` on the extracted core; attempts 1 to 5 in scratch copies of that run folder with drive_inv replaced (`ngspice -b run.sp`, nodes read as the post script reads them), none of them kept.

Result: 2.0541 V on nw1. Not adopted, for the same reason.

Analysis: note "Drive nodes above vdd at ff" (doc/failures/drive_nodes_above_vdd.md), sections "Recorded attempts" and "Share of each block". The powerup bench holds every terminal of a 1.8 V device to 1.98 V, and at ff_1v98_85C vdd is 1.98 V itself, so any node that a switching edge lifts above its rail misses the row.
