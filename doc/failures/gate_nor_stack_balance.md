# Encoder NOR stack sets the balance of the edges

With the complementary mcml_gate the front_end bench showed Y turning on 15 to 25 ps after it turned off at every corner, while X was balanced. The complement of A sat at the top of the NOR stack, and switching the top device while the bottom one stays on was the slow transition. Moving it to the bottom only moved the slow edge to B, which the slice_edges bench then showed as a 45 ps spread between the slices at tt_1v80_27C.

The stack is now two stacks of 12 um in opposite order, so that each complement switches one top and one bottom device. Its width trades Y against X and Z, because X and Z also pass through the state with both OR inputs high (a single stack of 16 um balanced Y and left Z turning on 11 to 22 ps late). Y puts a_n on every stack device, which balances its edges to within 4 ps, and X, Y and Z now sit within 6 ps at all three corners with a slice_edges spread of 32 ps.

With the follower drive Y was later rewired as OR(0, A) on the b pair, which narrows the spread between the slices from 23 to 20 ps at ss_1v62_0C (note "Spread of the X, Y and Z slice delays"); each slice's own turn-on and turn-off stay within the 25 ps row.
