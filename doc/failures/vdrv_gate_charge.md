# Drive supply dip at every turn-on

The first out_core had 1.8 pF on each vdrv and 0.3 mA in each follower. The levels bench at tt_1v80_27C showed vdrv falling 50 mV when a slice turned on, because the drive inverter takes about 0.2 pC from vdrv to charge the modulation gate, and the slice current then took more than 1 ns to settle. In the prbs bench the middle and upper eyes were closed. Each vdrv now has 18 pF of MIM and each follower sink carries 1 mA, which holds the dip near 10 mV and restores it within about a symbol.
