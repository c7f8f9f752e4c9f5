# bias_dac bias reference narrower than the slice fingers

With the PMOS legs fixed, the bias_dac bench still read the step 3.8% high at ff_1v98_85C and 0.9% low at ss_1v62_0C. The slice's off-state bias over the bias reference current moved from 39.6 to 40.4 between corners, because a single 7.6 um reference finger has a different narrow-width shift from the 30 um slice fingers, and the step carries that error 1.7 times. The bias reference was widened to 15.1 um at twice the current (100 uA fixed leg, 8 fingers a unit), which holds the ratio within 0.35% and costs 83 uA from vdd.
