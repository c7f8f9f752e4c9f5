# Drive inverter charger settles above vdrv

A first cut charged the modulation gate from vdd through an nfet_01v8_lvt follower whose gate sat at a filtered copy of vg_fol and whose body was on vss, so that body effect would stop it short of vdrv. At tt_1v80_27C the slice_edges bench showed the gate 5 mV above vdrv and the levels bench showed vdrv 1.6 to 2.1 mV high at every corner, because the follower still carried about 36 uA at vdrv and that current flowed into vdrv through the hold pull-up. The follower charger was dropped for a timed boost from a coarse follower (vboost) whose switch opens once the gate is charged, which brought vdrv_error_mv back to 0.5 mV at tt.

This drive inverter was a trial on a scratch copy of the driver and was not adopted. The committed drive_inv has no boost phase, and the drive supply dip is held down by decoupling instead (note "Drive supply dip at every turn-on").
