# drv_ref offset from a triode output stage

The replica_loop bench at tt_1v80_27C first showed 1.0 mV from vrep to vg_mod and only 50 dB of loop gain. The output PMOS ran at 0.23 V of Vsd and left saturation, so the second stage lost its gain. The mirror and output PMOS were widened to 8 um, so that they stay saturated near vdd, and the input pair was lengthened to 1 um. This gives 64 dB and 0.56 mV.
