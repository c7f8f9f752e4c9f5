# Bias lines kicked by the slices

In the levels bench at tt_1v80_27C vg_bias fell 3.5 mV and vcasc 27 mV as the three slices turned on one after another, and neither recovered within the 3 ns of a symbol. The cascode source of a slice drops about 60 mV when it turns on and couples into both lines through Cgd and Cgs, while their filters in bias_dac have time constants of 20 to 40 ns. The bias current fell about 0.35 mA with it, which read as steps 5% low. out_core now holds 33 pF of MIM on vg_bias and 10 pF of MOS capacitance on vcasc next to the slices, which leaves about 0.5 mV of sag on vg_bias with all three slices on (levels bench at tt).
