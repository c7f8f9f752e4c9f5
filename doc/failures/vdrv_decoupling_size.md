# Drive supply decoupling sized from the dip

Each vdrv carried 90 pF of MIM (0.045 mm2), chosen by trial against the old 150 um nfet_01v8 slice. With the lvt slice and the follower drive, the levels bench at ss_1v62_0C (a scratch copy with two more measures) read a vdrv dip of 0.72 mV at the X turn-on with 90 pF, so one turn-on takes about 65 fC, and a follower transconductance of 13 mS (4 x 100 um lvt at 0.5 mA).

The modulation current moves about 0.9% per mV of vdrv. Holding the dip to 2% of a step needs 65 fC / 2.2 mV, about 30 pF. Each vdrv now has 45 pF: a 1.4 mV dip, 1.3% of a step, which the follower restores with a time constant of C/gm, 3.5 ns.

The prbs bench at ss_1v62_0C with the 32/16 um helper gate inverter gave an upper eye of 0.6025 UI with 90 pF, 0.595 with 45 pF and 0.5725 with 25 pF, and doubling the follower current to 1 mA gave 0.60, 0.59 and 0.58 UI, so neither the capacitor nor the follower current is a lever any more.

The levels bench now prints the dip as vdrv_dip_mv. With 45 pF it reads 1.11 mV at ss_1v62_0C and 0.65 mV at tt_1v80_27C (signoff sim signoff/blue_ladder.toml levels --schematic).
