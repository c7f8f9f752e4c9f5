# Drive pull-up stalls short of vdrv at ss

At ss_1v62_0C the front_end bench never saw gate reach 95% of vdrv. The regular-threshold helper nfet stops one body-affected threshold below vdd, which is under vdrv at 1.62 V, and the pfet_01v8_lvt of W = 12 um was too weak to finish the edge. The helper is now nfet_01v8_lvt at W = 12 um and the pull-up W = 16 um, so gate goes from 50% to 95% of vdrv in 155 ps at ss.

The drive inverter has since moved out of cml2cmos into its own cell, drive_inv, where the helper is 60 um and the pull-up 80 um wide, each behind two buffers.
