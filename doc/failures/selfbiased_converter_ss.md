# Self-biased converter too slow at ss

At ss_1v62_0C the front_end bench showed the self-biased complementary amplifier in cml2cmos taking 200 to 300 ps from its input crossing to its output crossing, against about 110 ps at tt. Its pull-down was also about 80 ps faster than its pull-up, so on and onb crossed up to 378 ps apart and 30 of the 40 expected edges fell outside the measurement window. The amplifier's current comes from a stack of two low-threshold devices at 1.62 V and 0 C, which leaves it starved. The mirror-load converter of the first cut was put back, with its drive inverter moved to the drive_inv cell.
