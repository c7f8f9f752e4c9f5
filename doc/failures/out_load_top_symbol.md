# Cathode capacitance at the top symbol

The out_load bench first biased out_core from fixed tt voltages with one slice on and out at 0.8 V, and read 0.93 pF at ff_1v98_85C. It now runs the whole driver at the top symbol with the VCSEL load, so that each corner uses its own bias and all three cascodes are on. With the 0.15 pF estimate of drawn metal on out, it reads 1.26 pF at ss_1v62_0C, 1.08 pF at tt_1v80_27C and 1.00 pF at ff_1v98_85C against the 1.0 pF row.

At ss out sits at 0.63 V and the cascode source at 0.25 V, so each cascode has only 0.38 V across it and runs near the edge of triode, where its drain sees much of its gate. A single 400 um cascode at each corner's bias (scratch deck, not committed) presents 240 fF at ss, 201 fF at tt and 184 fF at ff. The rest of the 1.26 pF is the 150 fF pad, the 150 fF metal estimate and about 0.24 pF that reaches out from the cs nodes through the cascodes.

## Recorded attempts

Each figure is out_total_pf of the out_load bench at ss_1v62_0C.

1. Cascodes of 300 um, with the four cascode copies in bias_dac scaled to match: 1.054 pF, but the cascode source fell to 0.228 V against the 0.25 V budget. Not adopted.
2. The same with the vcasc generator's resistor from 19 to 20.5 um: 1.075 pF with the cascode source at 0.235 V. Not adopted.
3. Cascodes of 300 um with the resistor at 24 um, on the schematic once the core's metal had left the top level (signoff sim signoff/blue_ladder.toml out_load --schematic): 0.960 pF against 1.106 pF with 400 um cascodes, the cascode source at 0.2488 V. The drawn core's extraction adds 0.18 pF of metal on out, so ss would still miss. Not adopted.

At ss the 0.25 V cascode-source budget and the 1.0 pF budget cannot both be met with a 0.63 V cathode: lowering the cascode's Vds to gain source headroom moves it further into triode and raises its capacitance. The cascodes stay at 400 um and the row stays open, at 1.28 pF at ss_1v62_0C on the extracted core (signoff run signoff/blue_ladder.toml). The eye rows, which hold the out pole's real effect, are met at ss with this capacitance.
