# Spread of the X, Y and Z slice delays

The slice_edges bench read the X, Y and Z delays 22 to 23 ps apart at every corner against the 15 ps budget. Y put a_n on all four stack devices of its encoder gate, so a_n carried 80 um of gate against 40 um on a_p, and every Y edge switched both devices of each stack at once.

## Recorded attempts

Each figure is skew_ps of the slice_edges bench (signoff sim signoff/blue_ladder.toml slice_edges) with the follower drive.

1. Y wired as OR(0, A) on the b pair, the a pair's true leg at 0 and its stack device on at vdd, so that only one device of each stack switches, as in X and Z: 19.8 ps at ss_1v62_0C, 15.5 ps at tt_1v80_27C and 16.7 ps at ff_1v98_85C. Adopted.
2. A fourth encoder gate wired like Y on B, so that the A and B buffers carry the same load: X and Y then turn on within 0.1 ps of each other, but Z turns off 19 ps after them, 23.1 ps at ss and 17.8 ps at tt. Not adopted.
3. 32 um of nfet gate on b_p only, balancing the B pair's load: 17.8 ps at ss and 16.3 ps at tt. Not adopted, since tt got worse and no corner met the budget.

What remains is Z's turn-off, 10 to 20 ps after X's at each corner. Z = A AND NOT B is the one slice built from the encoder cell with its outputs swapped, so its converter sees the stack side and the leg side of the gate the other way round from X and Y. The row stays open at 19.8 ps (ss). The eyes at ss, 0.65 UI or more on the schematic, already carry it.

On the extracted core the spread is 16.5, 16.9 and 17.6 ps at tt, ss and ff (signoff run signoff/blue_ladder.toml).
