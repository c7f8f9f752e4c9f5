# out_load, attempt 1: 300 um cascodes

Change: the three output cascodes from 400 to 300 um, with the four cascode copies in bias_dac scaled to match.

Run: `signoff sim signoff/blue_ladder.toml out_load --corner ss_1v62_0C` on the schematic with the 0.15 pF metal estimate on out, and the levels bench at the same corner.

Result: out_total_pf 1.054 pF against at most 1.0 pF, and the cascode source (levels.vcs_min_v) fell to 0.228 V against at least 0.25 V. Not adopted: it trades one budget for the other and meets neither.

Analysis: note "Cathode capacitance at the top symbol" (doc/failures/out_load_top_symbol.md).
