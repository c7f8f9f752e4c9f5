# drive_stress, attempt 1: NOR stack turned over

Change: in drive_inv the NOR's pfet on nw2 moved to vdd and its pfet on xon next to drive_s, so that nor_mid no longer rises under Mnorpb's source at turn-off and couples into nw2 (30 % of the charge that lifts nw2).

Run: `signoff sim signoff/blue_ladder.toml slice_edges --corner ff_1v98_85C -j 1` and the same at ss_1v62_0C, on the extracted core.

Result: drive_max_v 2.1197 V at ff_1v98_85C against at most 1.98 V (2.0612 V before), on drive_s of the Y drive at turn-on. nw2 fell from 2.034 to 2.021 V (scratch copy of the same netlist with the nodes saved). on_off_ps 1.01 and skew_ps 7.15 at ff, 9.86 and 5.88 at ss. Not adopted: the xon pfet now releases its charge at turn-on straight onto drive_s, which only the 2 um NOR nfet pulls down.

Analysis: note "Drive nodes above vdd at ff" (doc/failures/drive_nodes_above_vdd.md), section "Kicks in operation".
