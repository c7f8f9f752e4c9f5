# bias_dac PMOS legs at the switches' Vsd

The bias_dac bench read every bias 3.8% low at ss_1v62_0C and 3.8% high at ff_1v98_85C, and every step 5% low and 7% high. Each leg switch had its gate at vss and ran saturated, so it held the mirror drain at its own Vsg (1.3 V at ss, 1.1 V at ff) and the L 2 um mirrors saw 0.3 V of Vsd at ss and 0.85 V at ff against 0.77 V and 0.48 V on the master. The mirror was made a self-biased cascode (a 5k resistor between mirror and cascode gates, with every leg cascode at the master's finger density), the switches were widened to run below the cascodes, and the iref diode and its copy were cascoded so that the copy sees the diode's Vds.
