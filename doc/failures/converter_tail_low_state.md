# Converter tail starved while its output is low

The front_end bench at ss_1v62_0C showed the cml2cmos tail at 30 mV below Vdsat when the converter's output o was low, with the level shift at 0.78 of the input. With the PMOS mirror load and o low, both pair devices carry half the tail current, so the tail node sits one Vgs below the low shifted input, not the high one. The divider ratio was raised to 0.85 with an lvt pair and a wider mirror, which gives 70 mV of static margin at ss and leaves o low at 0.78 V against 0.79 V at ff_1v98_85C. The crossing dip still takes the margin to 34 mV at ss, and this is open.

A self-biased complementary converter without a tail was tried in its place and was slower still at ss, so the mirror-load converter was kept and this case is open. The front_end bench at ss_1v62_0C now reads a 21 mV tail margin.
