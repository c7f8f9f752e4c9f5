# Replica loop rails at ss

The replica_loop bench at ss_1v62_0C first found the OTA output at its rail with vrep 87 mV under vg_mod. The followers (four nfet_01v8_lvt of W 6 um, L 0.5 um at 0.3 mA) needed 0.75 V of Vgs on top of vg_mod at 0.88 V, which a 1.62 V supply cannot give. The modulation device was made 150 um wide, so that vg_mod is 35 mV lower at ss, and the followers are now four fingers of W 100 um at L 0.15 um carrying 0.5 mA. The levels bench at ss_1v62_0C reads vdd less vg_fol as 0.156 V against the 0.15 V budget.
