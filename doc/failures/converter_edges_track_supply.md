# Converter edges drift apart with the supply

The diode-loaded converter first came out with its turn-off 20 to 25 ps late at ss_1v62_0C and its turn-on 15 to 35 ps late at ff_1v98_85C, on the front_end bench and on a converter bench alone. Sweeping vdd at tt showed the supply, not the process, moving it. At the idle side of the converter a 50 uA bleed in each diode was copied through the mirrors, and drain-induced barrier lowering in the 0.15 um devices grew those copies by about 60% from 1.62 V to 1.98 V, more on the two-mirror pull-down path than on the pull-up. The bleeds were removed, the pull-down mirror was set to 1:1.25 against the pull-up's 1:2, and the inverter that drives on was given equal nfet and pfet widths, which leaves the converter's turn-on and turn-off within 6 ps of each other from ss to ff.

The balance holds at the three corners only. At ff_1v98_85C with vdd at 1.62 V, a crossing outside them, the front_end bench shows turn-off 14 to 21 ps late for X, Y and Z, and this case is open.
