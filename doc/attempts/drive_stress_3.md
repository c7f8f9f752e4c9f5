# drive_stress, attempt 3: input pfet gate through 2 kOhm, heavier nw2, narrower NOR xon pfet

Change: as attempt 2 with the gate resistor at 0.69 by 4.3 um (about 2 kOhm), and in addition the MOS load on nw2 from 4 to 8 um (about 34 fF), which takes the charge that drive_b and nor_mid couple into nw2 at turn-off, and the NOR's pfet on xon (Mnorpa) from 8 to 4 um, which halves the charge it releases into nor_mid at turn-on.

Run: `signoff sim signoff/blue_ladder.toml slice_edges --corner CORNER -j 1` at ff_1v98_85C, ss_1v62_0C and tt_1v80_27C, `signoff sim signoff/blue_ladder.toml prbs --corner ss_1v62_0C -j 1`, and `signoff sim signoff/blue_ladder.toml powerup --corner ff_1v98_85C --at vanode_first=0 -j 1`, on the extracted core with this drive_inv committed (5e11be4).

Result: drive_max_v 2.0408 V at ff_1v98_85C against at most 1.98 V (2.0612 V before), on nor_mid of the X drive at turn-on, with xon at 2.006 V, nw2 at 2.025 V and drive_s at 2.017 V (scratch copy of the same netlist with the nodes saved). 1.8629 V at tt and 1.6779 V at ss.

| Corner | on_off_ps | skew_ps |
|---|---|---|
| tt_1v80_27C | 5.98 | 4.01 |
| ss_1v62_0C | 16.85 | 6.07 |
| ff_1v98_85C | 0.47 | 7.15 |

The eyes at ss are 0.6675, 0.73 and 0.5925 UI (0.595, 0.7025 and 0.625 UI before), with no symbol error. The powerup bench stopped in its post script, since the new node onb_p of each drive is not in the bench's list of saved 1.8 V nodes. With the three onb_p nodes added to the `.save` line of a scratch copy of that run folder, v18_max_v read 2.005 V on nor_mid of the Y drive (2.009 V before).

Adopted, as the best of the three. The powerup bench now saves xdut.xdrivex.onb_p, xdut.xdrivey.onb_p and xdut.xdrivez.onb_p with the other 1.8 V nodes, and the slice_edges bench adds them to its drive node list. With casc_ref on the anode rail (note "casc_ref's vdd current while disabled, and its spread over process"), the same benches on that tree read drive_max_v 2.0408 V at ff_1v98_85C, 1.8629 V at tt and 1.6840 V at ss, and v18_max_v 2.0049 V (vdd first) and 2.0045 V (vanode first) at ff_1v98_85C; the prbs bench reads eyes of 0.6625, 0.7275 and 0.585 UI at ss_1v62_0C and 0.55, 0.695 and 0.5275 UI at ss_1v62_85C_rclow. The row stays unmet at ff, recorded out of reach with these three attempts.

Analysis: note "Drive nodes above vdd at ff" (doc/failures/drive_nodes_above_vdd.md), section "Kicks in operation".
