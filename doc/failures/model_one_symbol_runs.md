# Model eyes against the transistors

The first model superposed the twelve settled transition responses, fitted from the whole chain on the extracted core at tt. Its PRBS7 eyes were 0.7675, 0.815 and 0.7025 UI against 0.7175, 0.82 and 0.705 UI from the transistors, a 0.05 UI difference on the lower eye, at the edge of the 0.05 UI row.

The fits came from a transitions run of 8 ns holds, a standalone ngspice deck at tt with the extracted out_core and signoff's tt header, and the transistor eyes from `signoff sim signoff/blue_ladder.toml prbs --corner tt_1v80_27C`. Neither the deck nor the scripts that compared them are kept.

## Cause

The fits reproduced each response to 0.2 to 0.3% of the step, so the shape was not the cause. Sorting the threshold crossings of both PRBS7 currents by the pattern around them showed that an edge which ends a one-symbol run comes 15 to 20 ps earlier in the transistors than the superposed responses put it. In the pattern 2, 0, 2 the rise out of the one-symbol 0 crossed the middle threshold 16 ps early, and in 0, 2, 0 the fall 19 ps early. The drive has not settled from the edge one symbol before: the sink and the pull-down are still switching from it, so the second edge starts from a gate that is not yet at its rail.

The slow tail of the turn-on responses (about 2.7% of the step, 2.7 ns) does not explain it. Without the tail the lower eye stayed at 0.765 UI. The tail does lower the model's PRBS7 levels by 0.12 to 0.26 mA, since every turn-on leaves its tail running after the slice has turned off again.

## Fix

The transitions run now also sends a one-symbol pulse to each level from each settled level and back. The model bench fits one shift for each transition that ends a one-symbol run, with both edges' settled responses superposed, and the model moves such edges by it. On the extracted core at tt the fitted shifts are 0 to 28 ps early, and the model's PRBS7 eyes came to 0.7025, 0.82 and 0.7375 UI against the transistors' 0.7175, 0.82 and 0.705 UI, a 0.0325 UI difference (`signoff sim signoff/blue_ladder.toml model --corner tt_1v80_27C`). The model keeps the tail, since it is what the single steps show.
