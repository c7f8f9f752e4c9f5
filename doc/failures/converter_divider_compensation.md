# Converter divider under-compensated

At tt_1v80_27C the front_end bench showed the divided converter input crossing up to 80 ps after the gate output after a long run, and Z's divided swing settling at +0.11 V against -0.22 V. The 50 fF top capacitor faced about 110 fF at the bottom once the gates of both self-biased amplifiers were counted, so the high-frequency ratio was 0.31 against a DC ratio of 0.57. The top capacitor is now 11 um by 11 um (0.24 pF) over a 3 um by 3 um bottom capacitor, and the divided crossing now lands within 15 ps of the gate crossing at tt.
