# Modulation mirror drifts over corners with lvt fingers

With the slice at ten nfet_01v8_lvt fingers of 7.5/0.15 um and the modulation reference at one lvt device of 5.64/0.15 um (1:13.3), the levels bench read steps of 1.92 to 2.02 mA at ss_1v62_0C but 2.16 to 2.26 mA at ff_1v98_85C, and 1.17 mA at modulation code 0000 against the 1.1 mA limit. The old nfet_01v8 slice drifted by about 6% between the same corners, the lvt slice by 12%.

A DC run of single devices at each corner's vg_mod and 0.25 V of Vds (scratch deck, not committed) gave two causes:

- Narrow width: a 5.64 um lvt carries 4.6% less current per um than a 7.5 um finger at ss and tt, and 6.9% less at ff.
- Drain sensitivity: at L 0.15 um the lvt current moves 0.10% per mV of Vds at ss and 0.18% at ff, and the slice's cascode source sat 13 mV below the reference's at ss and 13 mV above it at ff.

## Recorded attempts

1. Twelve fingers of 6.25/0.15 um, close to the reference's width: steps 1.93 to 2.02 mA at ss and 2.14 to 2.23 mA at ff (levels bench). Not enough.
2. The slice fingers and both lvt copies in bias_dac (the reference and the vcasc replica's modulation copy) at L 0.18 um, where the drain sensitivity is 0.08% per mV at ss and 0.11% at ff and the current per um at ss is unchanged: steps 1.93 to 2.01 mA at ss, 1.99 to 2.04 at tt and 2.03 to 2.07 at ff, code 0000 at 1.00 to 1.05 mA. Adopted.

The lvt slice left the cascode source at 0.239 V at ss against the 0.25 V budget. The vcasc generator's resistor went from 17.5 to 19 um, which holds it at 0.254 V at ss.
