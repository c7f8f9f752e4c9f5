# out_load, attempt 3: 300 um cascodes, resistor at 24 um, schematic without the metal estimate

Change: 300 um cascodes with the vcasc generator's resistor at 24 um, once the core's metal had left the top level.

Run: `signoff sim signoff/blue_ladder.toml out_load --schematic --corner ss_1v62_0C`.

Result: 0.960 pF against 1.106 pF with 400 um cascodes, the cascode source at 0.2488 V, under its 0.25 V budget. The drawn core's extraction adds 0.18 pF of metal on out, so the extracted core would read about 1.14 pF. Not adopted.

Analysis: at ss_1v62_0C the cathode sits at 0.63 V and the cascode source must stay at 0.25 V, which leaves a thick-oxide cascode 0.38 V. Narrower cascodes lower their own capacitance but need more of that 0.38 V, so the source falls under its budget, and a higher vcasc that restores the source moves the cascode into triode, where its gate couples into out. Both budgets cannot hold together with this cathode voltage (note "Cathode capacitance at the top symbol", doc/failures/out_load_top_symbol.md). The eye rows, which carry the pole's real cost, are met.
