# drv_ref output stage in triode at ss

With the 150 um modulation devices, the replica_loop bench at ss_1v62_0C put vg_fol 0.10 V below vdd, where the 2 x 8 um output PMOS left saturation. DC gain fell to 34 dB and vrep - vg_mod reached 1.37 mV. The output was made four 20 um fingers and the mirror 40 um, so both run in weak inversion at matched density and stay saturated at 0.1 V, which gives 53 dB and 0.51 mV at ss.
