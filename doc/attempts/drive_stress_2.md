# drive_stress, attempt 2: input pfet gate through 4 kOhm

Change: the gate of the input inverter's pfet (Minp) taken from onb through a res_high_po of 0.69 by 8.6 um (about 4 kOhm), bypassed by a 4 um nfet whose gate is nh1. At turn-off nh1 is low and the bypass is off, so Minn pulls xon down before Minp lets go. At turn-on nh1 is high and the bypass passes the falling edge.

Run: `signoff sim signoff/blue_ladder.toml slice_edges --corner ff_1v98_85C -j 1` and the same at ss_1v62_0C, on the extracted core.

Result: drive_max_v 2.0603 V at ff_1v98_85C against at most 1.98 V, now on nor_mid of the X drive at turn-on. The turn-off kick on xon fell from 2.061 to 2.000 V (scratch copy of the same netlist with the nodes saved), and nw2 stayed at 2.033 V. on_off_ps 0.95 and skew_ps 7.15 at ff, 22.19 and 5.92 at ss (6.66 and 5.87 before). Not adopted: the row moves by 1 mV, since the turn-on kick on nor_mid is as high as the one on xon was, and the turn-on at ss loses 22 ps to the bypass, which only conducts once onb has fallen a threshold below nh1.

Analysis: note "Drive nodes above vdd at ff" (doc/failures/drive_nodes_above_vdd.md), section "Kicks in operation".
