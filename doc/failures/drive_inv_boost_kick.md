# Boost switch kick at the end of the boost phase

When the boost nfet (W 80, gate from 0 to vdd) opened at the end of the boost phase, its overlap and channel charge pulled the modulation gate 95 to 130 mV down for about 100 ps, seen by the slice_edges bench (gate_low_mv) at tt_1v80_27C and ss_1v62_0C, and the weak hold pull-up then took several hundred ps to bring it back. A boost driver with a weak pull-down, so that the switch lets go slowly, and a half-width dummy nfet on boost_b cut the dip to 26 mV at tt and 55 to 60 mV at ss and ff. The dip that remains, with a 4 to 18 mV overshoot after it, still closes the middle eye at tt and ff, so this failure is open for that design.

This drive inverter was a trial on a scratch copy of the driver and was not adopted. The committed drive_inv has no boost phase, and the drive supply dip is held down by decoupling instead (note "Drive supply dip at every turn-on").
