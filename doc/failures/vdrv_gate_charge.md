# Drive supply dip at every turn-on

The first out_core had 1.8 pF on each vdrv and 0.3 mA in each follower. The levels bench at tt_1v80_27C showed vdrv falling 50 mV when a slice turned on, because the drive inverter takes about 0.2 pC from vdrv to charge the modulation gate, and the slice current then took more than 1 ns to settle. In the prbs bench the middle and upper eyes were closed. Each follower sink now carries 1 mA and each vdrv has 54 pF of MIM, which holds the dip near 4 mV. With 18 pF the prbs bench gave an upper eye of 0.45 UI at tt_1v80_27C and 0 at ss_1v62_0C; with 54 pF it gives 0.68 and 0.44 UI (signoff sim signoff/blue_ladder.toml prbs). A timed boost from a second follower was also tried and not adopted (note "Boost switch kick at the end of the boost phase").
