# Power-on hold open during a fast vdd ramp

The powerup bench ramps vdd in 100 ns. Its saved nodes (`signoff sim signoff/blue_ladder.toml powerup --corner CORNER --at vanode_first=0,1`, read from powerup.raw in each run folder, on faaa4fa) showed that tx_hold did not hold through that ramp. The internal enable en followed vdd from 0.78 V at tt, 0.89 V at ss and 0.55 V at ff, and dis first rose only when vdd had reached 1.63 V (tt, vdd first), 1.80 V (tt, vanode first), 1.62 V (ss) and 1.50 to 1.98 V (ff). The driver was therefore enabled through most of the ramp, and no VCSEL current followed only because the reference and the mirror lines were not yet up. The rows startup_peak and powerup_time were met throughout, so no row caught it.

## Cause

Three nodes of tx_hold start in the state that reads "ready".

- vdd_low is pulled up by a pfet of 0.42/10 um, too weak to follow a 100 ns ramp, so it stayed near 0 V and vdd_ok, its inverse, followed vdd.
- sense, the vdd detector's diode node, rode up with vdd through the 20 um pfet diode's gate capacitance, so that Mlow conducted before vdd reached its threshold.
- settle, the node of the settling delay, starts at 0 V, which is the "ready" state of casc_ready. Once vdd_ok read ok at ff, casc_ready still read ready, and en stood high for 35 ns at the top of the ramp (scratch run with the first two changes below only).

## Fix

- Cpor, about 55 fF of MIM from vdd to vdd_low, so that vdd_low rides up with a fast ramp until Mlow pulls it down.
- Csense, about 130 fF of MIM from sense to vss, more than the diode's gate capacitance to vdd, so that sense follows the diode.
- Mreset, a pfet of 1/0.15 um with its gate on vdd_ok, holds settle at vdd while vdd_ok is low, so that the settling delay starts only once vdd is up.
- Mset, the switch of the delay, now sits below its 1 uA sink. Above it, the node between the two floated up to 2.2 V at tt and 2.6 V at ff while Mreset held settle at vdd (v18_max_v of the powerup bench, on settle_sink).

## Result

The same runs on the tree that adds this note: en stays under 0.42 V until the release, reaching that only while vdd is under 0.83 V and every device is below threshold. vdd_ok reads ok once vdd reaches 1.60 V at tt, the top of the ramp (1.62 V) at ss, and 1.38 V at ff. The release follows the settling delay, at 3.34 and 2.84 us at tt, 3.71 and 2.96 us at ss, and 3.03 and 2.73 us at ff (vdd first and vanode first, run time). v18_max_v reads 1.8479 and 1.8461 V at tt, 1.6755 and 1.6759 V at ss and 2.0049 and 2.0040 V at ff, on the drive's nor_mid as before; the start-up peak reads 1.044 at tt (1.039 before), 1.023 at ss and 1.000 at ff; and the disable bench at both symbols and every corner holds its rows, with the hold's release 2.93, 3.30 and 2.63 us after the first fall of tx_disable at tt, ss and ff.

The powerup bench now prints en_ramp_v, the highest internal enable from the start until 100 ns after vdd is up, and the project row hold_through_ramp holds it at 0.5 V or less in both supply orders. It reads 0.347 and 0.348 V at tt, 0.350 and 0.351 V at ss and 0.417 V at ff on this tree (the post script run again on the run folders above); on faaa4fa en had followed vdd to between 1.5 and 1.98 V before dis rose.

The detector's threshold on a slow ramp is the DC one of note "Power-on hold detectors" (about 1.35, 1.5 and 1.05 V at tt, ss and ff); it was not swept again with these changes.
