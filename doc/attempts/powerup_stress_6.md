# powerup_stress, attempt 6: the 1 um sink switch, one delay inverter and a 24 um NAND pfet

Change: The 1 um sink switch, one delay inverter and a 24 um NAND pfet.

Run: `signoff sim signoff/blue_ladder.toml powerup --corner ff_1v98_85C --at vanode_first=0` on the extracted core; attempts 1 to 5 in scratch copies of that run folder with drive_inv replaced (`ngspice -b run.sp`, nodes read as the post script reads them), none of them kept.

Result: 2.0042 V on nor_mid of the Z drive. Adopted; with the later hold and drive changes (doc/attempts/drive_stress_3.md, note "Power-on hold open during a fast vdd ramp") the row reads 2.0049 V with vdd first and 2.0040 V with vanode first at ff_1v98_85C, on nor_mid. The rest is the kick of the fast xon edge at each turn-on into nodes that only a pfet holds at vdd.

Analysis: note "Drive nodes above vdd at ff" (doc/failures/drive_nodes_above_vdd.md), sections "Recorded attempts" and "Share of each block". The powerup bench holds every terminal of a 1.8 V device to 1.98 V, and at ff_1v98_85C vdd is 1.98 V itself, so any node that a switching edge lifts above its rail misses the row.
