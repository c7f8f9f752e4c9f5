# Single-level gate switches only part of its tail

At tt_1v80_27C the front_end bench showed the single-level mcml_gate with 8 um inputs at 0.5 mA steering only about 77% of its tail when both inputs sat 0.19 V below vref. The zero state of X was -0.23 V against +0.38 V for the one state, and Z's on-delay came out 150 ps longer than its off-delay. The inputs and the reference device are now 16 um in four fingers, which gives -0.30 V against +0.40 V. The remaining difference comes from two leaking inputs in the zero state and is still open.
