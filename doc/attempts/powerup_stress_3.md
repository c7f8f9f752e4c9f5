# powerup_stress, attempt 3: as attempt 1, with MOS capacitors of about 9 fF on nw1 and 17 fF on drive_b

Change: As attempt 1, with MOS capacitors of about 9 fF on nw1 and 17 fF on drive_b.

Run: `signoff sim signoff/blue_ladder.toml powerup --corner ff_1v98_85C --at vanode_first=0` on the extracted core; attempts 1 to 5 in scratch copies of that run folder with drive_inv replaced (`ngspice -b run.sp`, nodes read as the post script reads them), none of them kept.

Result: 2.0468 V on drive_b. Not adopted: like the wider pfets, the capacitors moved the peak little (note "Drive nodes above vdd at ff", section "Cause").

Analysis: note "Drive nodes above vdd at ff" (doc/failures/drive_nodes_above_vdd.md), sections "Recorded attempts" and "Share of each block". The powerup bench holds every terminal of a 1.8 V device to 1.98 V, and at ff_1v98_85C vdd is 1.98 V itself, so any node that a switching edge lifts above its rail misses the row.
