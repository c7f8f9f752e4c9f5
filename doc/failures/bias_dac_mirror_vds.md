# bias_dac mirror gain from unmatched drain voltages

The bias_dac bench at tt_1v80_27C first read every bias and step 4 to 6% high. The 50 uA copy that feeds the PMOS master sat 0.4 V above the iref diode's drain, and the L 1 um PMOS legs saw a different Vsd from their master, so channel-length modulation put about 3% of gain into the whole DAC. The reference diode and its copy were made L 2 um, with a separate W 4 um L 0.5 um diode for vbn, and the PMOS fingers were made L 2 um.
