# Slow lowest symbol after a release

With the top symbol held, the disable bench read an enable time of 0.53 to 0.64 us. Held at the lowest symbol, the same bench read 2.48, 3.01 and 1.98 us at tt, ss and ff (`signoff sim signoff/blue_ladder.toml disable --corner CORNER -j 1`, bench swept over the symbol held, on 942a36f). The lowest symbol is the bias-split current alone, so it shows how fast vg_bias settles. The top symbol is the sum of both lines, and the modulation reference makes up for a late vg_bias there.

## Cause

A scratch copy of the tt run at the lowest symbol, with the internal nodes saved, gave this order after a release (times from the pin edge):

| Node | 90 % of its step | Last outside 5 % of its step |
|---|---|---|
| pa (master gate) | 0.28 us | 0.35 us |
| nb (bias reference diode) | 0.35 us | 0.47 us |
| vbn | 0.38 us | 0.43 us |
| vdrv_x | 0.48 us | 1.79 us |
| vg_bias | 1.27 us | 1.59 us |
| VCSEL current | 2.16 us | 2.48 us |

The master's 50 uA brings the PMOS gates down in about 0.3 us, and the reference diodes follow. vg_bias is then the last node, and vg_mod and vdrv stay high until it arrives, because the modulation reference is the on-slice leg less the bias-split copy. The tail of vg_bias had a time constant of 462 ns, against 94 ns with the filter resistor cut from 10.9k to 1.42k in the same copy, which gives about 39 pF on the line and 1.0k at the diode. The 11k resistor had been sized for 60 ns with CB and the slice gates, before 33 pF of vg_bias decoupling was added against the slices' kicks (see "Bias lines kicked by the slices"). The current's tail follows that of vg_bias (497 ns), and it enters the 5 % band about 0.9 us after vg_bias enters its own, since the bias-split current goes with the square of the overdrive.

## Fix

The vg_bias filter resistor (RB) is now 0.72k, 66 ns behind the diode. This alone raised the top symbol's peak after a release to 1.07 and 1.09 times its level at tt and ss (from 1.037 and 1.032). vg_bias now rises while the drives come up, and vg_mod, 40 ns behind the modulation reference, stood up to 30 mV high while the bias-split copy took its share. The vg_mod filter resistor (RM) is therefore 3.45k, 7 ns with CM, so that vg_mod follows the reference. Scratch runs at ss with RB at 0.72k gave a top-symbol peak of 1.061 and 1.036 with RM at 10.9k and 5.9k.

The disable bench before (942a36f) and after (5a0c575), `signoff sim signoff/blue_ladder.toml disable --corner CORNER -j 1`:

| Corner | Symbol | Enable time before | Enable time after | Peak before | Peak after |
|---|---|---|---|---|---|
| tt_1v80_27C | lowest | 2.477 us | 0.676 us | 1.000 | 1.000 |
| tt_1v80_27C | top | 0.558 us | 0.490 us | 1.037 | 1.000 |
| ss_1v62_0C | lowest | 3.012 us | 0.765 us | 1.000 | 1.000 |
| ss_1v62_0C | top | 0.635 us | 0.556 us | 1.032 | 1.021 |
| ff_1v98_85C | lowest | 1.983 us | 0.612 us | 1.000 | 1.000 |
| ff_1v98_85C | top | 0.532 us | 0.447 us | 1.032 | 1.000 |

The noise bench at tt reads 2.51, 4.37, 7.35 and 10.35 uA at the four levels before and 3.22, 4.71, 7.57 and 10.57 uA after. The levels bench at ss (`--samples 0`) holds its rows, with a step ratio of 0.974, steps of 1.950 to 2.001 mA and a cascode source of 0.2545 V at the top symbol. The powerup bench at tt reads a start-up peak of 1.041 with vdd first and 1.037 with vanode first, against 1.037 in both orders before (a scratch copy with the old resistors), and start-up times of 2.34 and 1.28 us.

The lowest symbol still arrives last, 0.1 to 0.2 us after the top one, because nb charges the 39 pF of vg_bias from its own leg once the master is down. Not run: the full sign-off, the noise bench at ss and ff, and the powerup bench at ss and ff.
