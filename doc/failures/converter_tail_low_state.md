# Converter tail starved while its output is low

The front_end bench at ss_1v62_0C showed the cml2cmos tail at 30 mV below Vdsat when the converter's output o was low, with the level shift at 0.78 of the input. With the PMOS mirror load and o low, both pair devices carry half the tail current, so the tail node sits one Vgs below the low shifted input, not the high one. Raising the divider ratio to 0.85 with an lvt pair gave 70 mV of static margin at ss, but the crossing dip took it to 21 mV and o low stood at 0.81 V at ff_1v98_85C against a 0.79 V limit.

The mirror load is gone. Each pair device now has its own diode load, o is driven by a 1:2 PMOS mirror from one side and through an nfet mirror from the other, and o swings from rail to rail, so the tail sits one Vgs below the high input in both states. With the divider at 0.8 the front_end bench reads a tail margin of 83 mV at ss_1v62_0C and conv_low_v of 0.15 V at ff_1v98_85C.
