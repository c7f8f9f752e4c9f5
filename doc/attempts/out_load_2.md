# out_load, attempt 2: 300 um cascodes with a higher vcasc

Change: as attempt 1, with the vcasc generator's resistor from 19 to 20.5 um, so that vcasc rises and gives the cascode source back some of its headroom.

Run: `signoff sim signoff/blue_ladder.toml out_load --corner ss_1v62_0C` on the schematic with the 0.15 pF metal estimate, and the levels bench at the same corner.

Result: 1.075 pF, with the cascode source at 0.235 V. Not adopted: the higher vcasc pushes the cascode further toward triode, and its drain sees more of its gate.

Analysis: note "Cathode capacitance at the top symbol" (doc/failures/out_load_top_symbol.md).
