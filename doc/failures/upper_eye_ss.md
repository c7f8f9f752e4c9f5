# Upper eye short at ss

The prbs bench at ss_1v62_0C gave an upper eye of 0.45 UI against the 0.5 UI row, while the lower and middle eyes were 0.75 and 0.63 UI and tt and ff were above 0.69 UI. Level 3 is the only level with all three slices on, and at ss it still crept upwards for about 2 ns after a turn-on, so its value after one symbol depended on the pattern (14.3 to 15.2 mA) and the falling crossings of the upper threshold spread by about 120 ps. A probe of the Z slice at ss showed the modulation gate reaching 0.80 V within 100 ps of its rise but taking another 250 ps to settle its last 30 mV on vdrv, since the lvt pull-up had only about 0.2 V of overdrive from a 0.83 V supply.

## First trials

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

A helper nfet with its body on its own source in an isolated p-well gave 0.41 UI, and resizing within the same drive inverter moved the upper eye only between 0.42 and 0.46 UI.

## Share of each block

With the estimated 0.15 pF of drawn metal on out (and 20 fF on each cs) added to the top level, the same bench gave 0.735, 0.595 and 0.41 UI. In scratch copies that were not committed, one block at a time was replaced by an ideal stand-in and the prbs bench was rerun at ss_1v62_0C:

| Stand-in | Lower | Middle | Upper |
|---|---|---|---|
| none (the circuit as it was) | 0.735 | 0.595 | 0.41 |
| each vdrv forced to vg_mod | 0.74 | 0.62 | 0.46 |
| converter outputs replaced by ideal full-swing edges of 40 ps | 0.785 | 0.60 | 0.46 |
| modulation gates driven by ideal 40 ps ramps to vg_mod | 0.805 | 0.765 | 0.68 |
| modulation gates driven by ideal 10 ps steps to vg_mod | 0.75 | 0.805 | 0.735 |

The drive inverter cost 0.27 UI of the upper eye, the supply and the front end about 0.05 UI each, so the drive was changed first.

## Recorded attempts

1. An nfet_01v8_lvt modulation device of 75 um at L 0.15, which needs the same vg_mod at ss as 150 um of nfet_01v8 with 0.4 of its gate charge, and a faster tapered drive (helper 80 um, pull-up 40 um, wider buffers). Eyes at ss 0.70, 0.55 and 0.41 UI. Turn-off sped up more than turn-on and the slice_edges bench read a 96 ps gap at ss. Not adopted as it stood.
2. The follower drive (note "Drive turn-on lags turn-off"), with the lvt slice. Eyes at ss 0.775, 0.74 and 0.62 UI, at tt 0.755, 0.84 and 0.73, at ff 0.74, 0.85 and 0.76.
3. The same with the slice at 12 fingers of 6.25/0.18 (note "Modulation mirror drifts over corners with lvt fingers"), 45 pF on each vdrv and the helper gate inverter at 48/24 um. Eyes at ss 0.6525, 0.74 and 0.6325 UI, at tt 0.7175, 0.835 and 0.73, at ff 0.7425, 0.845 and 0.7375 (signoff sim signoff/blue_ladder.toml prbs --schematic at each corner). Adopted.

The eye_upper row is met on the schematic at every corner with the metal allowance. A helper gate inverter of 32/16 um gave 0.79, 0.72 and 0.595 UI at ss, and 40/20 um gave 0.74, 0.7375 and 0.6175 UI: a faster helper gate narrows the lower eye and widens the upper one, and 48/24 um gives the widest smallest eye.
