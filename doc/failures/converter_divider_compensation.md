# Converter divider under-compensated

At tt_1v80_27C the front_end bench showed the divided converter input crossing up to 80 ps after the gate output after a long run, and Z's divided swing settling at +0.11 V against -0.22 V. The 50 fF top capacitor faced about 110 fF at the bottom once the gates of both self-biased amplifiers were counted, so the high-frequency ratio was 0.31 against a DC ratio of 0.57. The top capacitor was made 11 um by 11 um (0.24 pF) over a 3 um by 3 um bottom capacitor, and the divided crossing then landed within 15 ps of the gate crossing at tt.

The same fault came back with the 0.8 divider of the diode-loaded converter. A 6 um by 6 um bottom capacitor under a 10 um by 10 um top gave a high-frequency ratio near 0.7, and the divided crossing moved by +12, -4, +6 and -1 ps on successive edges of a converter bench at every corner. A 4 um by 4 um bottom capacitor brings the ratio to 0.8 and holds the crossing within 1 ps of the input crossing.
