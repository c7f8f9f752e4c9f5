# Upper eye short at ss

The prbs bench at ss_1v62_0C gives an upper eye of 0.45 UI against the 0.5 UI row, while the lower and middle eyes are 0.75 and 0.63 UI and tt and ff are above 0.69 UI. Level 3 is the only level with all three slices on, and at ss it still creeps upwards for about 2 ns after a turn-on, so its value after one symbol depends on the pattern (14.3 to 15.2 mA) and the falling crossings of the upper threshold spread by about 120 ps. A probe of the Z slice at ss shows the modulation gate reaching 0.80 V within 100 ps of its rise but taking another 250 ps to settle its last 30 mV on vdrv, since the lvt pull-up has only about 0.2 V of overdrive from a 0.83 V supply. Those last 30 mV are 30% of the step.

These changes were tried, each with the prbs bench at ss_1v62_0C (signoff sim signoff/blue_ladder.toml prbs):

| Change | Upper eye at ss |
|---|---|
| 1.8 pF on vdrv, two-level encoder | 0 |
| 18 pF on vdrv, 1 mA followers, single-level encoder | 0 |
| complementary encoder gate and rail-to-rail converter | 0 |
| 54 pF on vdrv | 0.44 |
| 90 pF on vdrv, 0.5 mA followers of 4 x 100 um | 0.45 |
| timed boost from a second follower (not adopted, note "Boost switch kick at the end of the boost phase") | 0.08 |
| drive pull-up widened to 200 um and helper to 120 um (not adopted, turn-on then led turn-off by 55 to 78 ps at tt and ff) | 0.37 |
| drive pull-up of 160 or 240 um on a buffer of its own (not adopted, 8 symbol errors at ss) | 0 |

This is open. The charge that each turn-on takes from vdrv has to come from somewhere else, or the follower must restore it within a symbol.

A helper nfet with its body on its own source, in an isolated p-well, was also tried and gave 0.41 UI with turn-on 76 ps behind turn-off at ss, so it was not adopted. A version with the helper's body on vrep looked better (0.50 UI) only because its source junction was forward biased whenever the gate was low, which no product can use.

A pull-down driven from an inverter on vdrv, meant to slow turn-off at ss as much as the pull-up slows turn-on, delayed turn-off by about 400 ps at every corner (slice_edges bench), so it was dropped.

Resizing within the same drive inverter (helper 120 um, pull-down 6 um, or buffers twice as wide) moved the upper eye at ss only between 0.42 and 0.46 UI.
