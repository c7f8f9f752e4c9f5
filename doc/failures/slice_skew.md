# Spread of the X, Y and Z slice delays

The encoder's NOR stacks are as wide as one OR leg (8 um a device), and the slice_edges bench reads the X, Y and Z delays within 4.3, 6.0 and 6.8 ps of each other at tt_1v80_27C, ss_1v62_0C and ff_1v98_85C on the extracted core, against the 15 ps budget.

## Cause

Each mcml_gate steers its tail between the true legs and two NOR stacks of the complements. With 12 um stack devices the two stacks together were 1.5 times as strong as one leg, and the complement output of each buffer carried three times the gate width of its true output (b_n 48 um against 16 um on b_p). A gate therefore crossed 7 ps later when its true input rose than when it fell. X and Y turn on with a rising true input. Z = A AND NOT B is a NOR of NOT A and B, which this cell forms only on its leg side, so Z turns on with a falling true input and its converter sees the two sides the other way round. Z ran 11 ps ahead of X at turn-on and 14 ps behind it at turn-off at tt_1v80_27C.

## Share of each block

The deck written by `signoff sim signoff/blue_ladder.toml slice_edges --corner tt_1v80_27C` was copied to a scratch folder, one block was replaced, and the copy was run with `ngspice -b run.sp` beside the run's `.spiceinit`. No copy was committed. Each delay was also split at the buffer crossing, the gate output crossing, onb at 0.9 V and the slice gate at 0.6 V.

| Change in the scratch copy, tt_1v80_27C | skew_ps |
|---|---|
| none | 16.5 |
| Z's gate replaced by an ideal gate (behavioural, 800 ohm outputs, the real gate kept on dummy outputs as buffer load) | 12.2 |
| all three gates ideal | 7.4 |
| both buffers ideal (outputs independent of their load) | 6.0 |
| 20 fF added on the leg side of each gate | 17.1 |
| 40 fF added on the leg side of each gate | 18.0 |
| second stack reordered, bn on top in both stacks | 25.9 (24.8 at ss_1v62_0C) |

The gate stage took 46.8 ps on a rising true input and 39.7 ps on a falling one. Load on the leg side slowed both edges alike and kept that difference. With ideal buffers it fell to 2.8 ps, so most of it came from the unequal load on the buffer outputs and the rest from the stronger stack. The A buffer, loaded with 96 um against 64 um on B, adds 5 ps to Y, and the converter and the core add 2 to 4 ps to Z's turn-off.

## Recorded attempts

Attempts 1 to 3 are skew_ps of `signoff sim signoff/blue_ladder.toml slice_edges` with the follower drive on the schematic core.

1. Y wired as OR(0, A) on the b pair, the a pair's true leg at 0 and its stack device on at vdd, so that only one device of each stack switches, as in X and Z: 19.8 ps at ss_1v62_0C, 15.5 ps at tt_1v80_27C and 16.7 ps at ff_1v98_85C. Adopted.
2. A fourth encoder gate wired like Y on B, so that the A and B buffers carry the same load: X and Y then turn on within 0.1 ps of each other, but Z turns off 19 ps after them, 23.1 ps at ss and 17.8 ps at tt. Not adopted.
3. 32 um of nfet gate on b_p only, balancing the B pair's load: 17.8 ps at ss and 16.3 ps at tt. Not adopted, since tt got worse and no corner met the budget.
4. NOR stack devices 8 um in two fingers instead of 12 um in three, as wide as a leg. The two stacks then switch against one leg at zero input, b_n carries 32 um against 16 um on b_p, and the gate stage takes 39.6 ps on a rising true input and 41.0 ps on a falling one at tt. Adopted. The figures are on the extracted core.

| Corner | skew_ps | on_off_ps | skew_ps before |
|---|---|---|---|
| tt_1v80_27C | 4.33 | 1.08 | 16.5 |
| ss_1v62_0C | 6.03 | 10.15 | 16.7 |
| ff_1v98_85C | 6.80 | 3.24 | 17.6 |
| ss_1v62_85C_rclow | 3.91 | 4.94 | 28.8 |
| ff_1v62_85C_rchigh | 24.38 | 7.69 | 36.9 |
| ff_1v98_0C_rchigh | 5.40 | 27.64 | 12.2 |

The first three rows come from `signoff sim signoff/blue_ladder.toml slice_edges --corner CORNER` and the crossings from `signoff sim crossings/blue_ladder_crossings.toml slice_edges --corner CORNER`. `signoff sim signoff/blue_ladder.toml front_end --corner CORNER` gives a tail margin of 269, 84 and 458 mV and a conv_low_ratio of 0.022, 0.014 and 0.092 at tt, ss and ff, with no glitch and no missed edge. `signoff sim signoff/blue_ladder.toml prbs --corner ss_1v62_0C` gives eyes of 0.625, 0.7075 and 0.62 UI (0.6425, 0.705 and 0.61 before), no symbol error and 14.51 mW from 1.8 V.

## Open at the crossings

At ff_1v62_85C_rchigh the front end is balanced (gate stage 47 to 49 ps on all three slices), but the core takes 14 ps longer over the step from level 2 to 3 at turn-on and 26 ps longer at turn-off than over the first step. With Z's drive and follower moved onto slice x of the core in a scratch copy, Z was still last (27.2 ps), so the delay belongs to the top step, where out is lowest, and not to Z's path. The turn-on against turn-off row at ff_1v98_0C_rchigh stays open at 27.6 ps (34.9 ps before) and was not analysed further.

With the drive changes of note "Drive nodes above vdd at ff" and tx_hold in place, `signoff run --release signoff/blue_ladder.toml` on 384df86 reads a spread of 3.96, 5.87 and 7.12 ps and a turn-on against turn-off of 2.13, 6.66 and 3.59 ps at tt, ss and ff on the extracted core.
