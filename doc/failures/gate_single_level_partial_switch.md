# Single-level gate switches only part of its tail

At tt_1v80_27C the front_end bench showed the single-level mcml_gate with 8 um inputs at 0.5 mA steering only about 77% of its tail when both inputs sat 0.19 V below vref. The zero state of X was -0.23 V against +0.38 V for the one state, and Z's on-delay came out 150 ps longer than its off-delay. The inputs and the reference device were then made 16 um in four fingers, which gave -0.30 V against +0.40 V, but the two leaking inputs of the zero state and the tail node, which had to slew down by half the swing on a falling input, still left the OR output's falling edge 40 to 50 ps late at every corner.

The gate now takes both legs of each input and has no reference. The true legs a and b drive the OR side in parallel and the complements an and bn drive a two-high NOR stack on the other side, so one side always has a rising input to move the tail node. Both output states read ±0.38 V at tt_1v80_27C and the front_end bench shows ton_mean and toff_mean within 7 ps of each other for X, Y and Z at all three corners.
