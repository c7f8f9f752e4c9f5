# 1.8 V devices over 1.98 V across their terminals at ff

A device sees the voltage between any two of its terminals, so a node pulled under vss stresses a device as much as one lifted above vdd. The benches had held each terminal to 1.98 V measured to ground, and only in the powerup run, the slice_edges drive nodes and the cascode drains of the prbs run. The stress scan (`python3 -m blue_ladder.stress`) now reads every terminal of every thin-oxide fet in the prbs, disable and powerup runs and takes the largest difference between two of them at one instant. Its rows terminal_stress_prbs, terminal_stress_release and terminal_stress_powerup read 2.153, 2.144 and 2.050 V at ff_1v98_85C on ca02e9c, which added them, where vdd is 1.98 V itself.

The before figures are from `signoff sim signoff/blue_ladder.toml BENCH --corner ff_1v98_85C -j 1` on ca02e9c (disable at symbol=0 and 3, powerup at vanode_first=0 and 1), and the after figures from `signoff run --release signoff/blue_ladder.toml` on c4115e7, out_core extracted and every other cell from its schematic, each read from the scan's worst device of each cell in post.log. Scratch copies of those run folders were run with `ngspice -b run.sp` and never kept.

## Cases

| Case | Device and nodes | Before |
|---|---|---|
| converter output at each turn-on (prbs) | XM15, onb to vss | 2.043 V |
| converter divider at the release by tx_disable (disable) | XMdv, dvs to vss | 2.067 V |
| follower gate under vss after each release (disable, powerup) | MO0 to MO3 and the out_core followers, vdd to vg_fol | 2.039 V, 2.041 V with vanode first |
| off code leg of bias_dac at the assertion (disable) | Msbb2, dcbb2 to nb | 2.033 V |
| drive, in operation and at each release (all three) | Mnandna, drive_b to nand_mid; Mdelayp, vdd to nw2 | 2.153 V (prbs), 2.144 V (disable), 2.050 V (powerup) |

## Share of each block

Converter output. With `on` of one converter driven by an ideal ramp of the same slope (100 ps rise, 60 ps fall) onb_x still reached 2.040 V against 2.043 V, so the kick is the output stage's own. With XM14's gate rising 30 ps after XM15's (two ideal ramps) it fell to 1.998 V. The charge comes from XM14's channel and overlap while it still holds onb, and the overshoot is about the pfet's on-resistance times its gate-drain capacitance times the input slope, which does not change with width. The stages before it are kicked the same way, to 2.026 V on fa and 2.020 V on on.

Converter divider. With en at XMdv's gate replaced by a clean 340 ps ramp, dvs still reached 2.038 V against 2.040 V. The kick is the charge that en couples through XMdv's gate into dvs, which sits at vdd while disabled and carries only about 15 fF.

Follower gate. In a scratch copy of the disable run, vg_fol's lowest at the first release was -59.4 mV as drawn, -61.3 mV with an ideal ramp on vbn into drv_ref's tail and sink, -58.2 mV with MHF released 260 ns late by an ideal source, and -37.1 mV with CC removed (the loop then rings). Until n1 is down to about 1.33 V the output pfets give under 0.5 uA, and the Miller current of about 11 uA through RZ is carried by MS conducting in reverse with vg_fol at -59 mV. The first -37 mV comes from vrep falling by 0.19 V as the replica sink starts, through the follower gates.

Off code leg. An off leg's drain (dcbb2 at codes 1010) rests at vdd, held by its PMOS copy while its switch is off. At the assertion pc and pa rise, and the channel charge of the leg's cascode and copy leaves through a copy that is turning off, so dcbb2 reached 2.047 V and then floated between two off pfets while nb was pulled to vss. In a scratch copy stopped at 13 us, with an ideal 1 us ramp on the leg gates, dcbb2 peaked at 2.012 V with pc slowed, 2.040 V with pa slowed and 1.983 V with both, against 2.047 V as drawn. A slower edge alone leaves the node at vdd.

## Fix

| Cell | Change | Reason |
|---|---|---|
| cml2cmos | Mdvcap, an 8 by 10 um nfet_01v8 MOS capacitor (about 0.7 pF) on dvs | takes the charge that en couples through XMdv at the release, and draws no current while disabled |
| drv_ref | MHN's gate on tail_up, from a detector on vbn (MRP, MRN and the inverter MIP, MIN) | n1 stays at vdd until the tail current is about a quarter up, and while disabled, when vbn is at vss |
| drv_ref | MK, two tail units from vdd into vg_fol with its gate on vbn | holds vg_fol above vss while CC discharges at a release, and is off once vg_fol is above vbn |
| drv_ref | MDF, half of MHF on en | takes back MHF's channel charge from vg_fol at the release |
| bias_dac | MPK, a 0.42 by 0.15 um pfet_01v8 from each of the 12 leg drains to vss, gate on en | parks every leg drain near 0.4 V while disabled, as an on leg's switch does, and is off in operation |

Attempts at the off leg that were not adopted: an nfet from each leg drain to vss on dis (2.034 V, since the drain then sits at 0 V against a switch gate at vdd and the release pulls it under vss), and switch gates from a NOR of the bit and dis (2.005 to 2.057 V over four pull-down sizes, as the gate lines became switching nodes).

## Recorded attempts at the converter output

1. XM14 given its own gate node (onp), driven by M16 (pfet, 2 um) and M17 (nfet, 4 um), with M13 at 2 um: onb 2.017 V. Not adopted.
2. As 1, with M16 at 1 um and M13 at 1 um, so that XM15 pulls before XM14 lets go: onb 2.003 V, but onp itself was kicked to 2.031 V and -0.036 V, so the cell's worst device did not improve.
3. A 4 by 4 um nfet_01v8 MOS load (about 136 fF) on each onb: onb 2.014 V, fa 2.022 V and on 2.019 V. Not adopted, since it slows the edge into the drive and the stages before it stay over 1.98 V.

## Status

With the fixes, at ff_1v98_85C, the follower gate stays within 1.2 mV of vss (out_core's followers 1.981 V), dvs reads 1.981 V and bias_dac's worst device 1.993 V. The rows stay unmet, since these remain:

- the drive's kicks, 2.153 V in the prbs run, 2.144 V in the disable run and 2.050 V in the powerup run, which the drive_stress and powerup_stress attempts (note "Drive nodes above vdd at ff") did not remove;
- the converter's full-swing stages, 2.043 V on onb in the prbs run and 2.005 V on on at the assertion, after the three attempts above;
- with out_core's schematic in place of its extraction (the datasheet's schematic runs), drv_ref's MB at 2.107 V at the assertion, since vg_mod and vrep fall to 0.07 V there and pull the pair's tail to -0.127 V while n1 is held at vdd; on the extracted core vrep stops at 0.23 V and the tail at -0.01 V, and the case was there before drv_ref's change (2.111 V);
- nodes that a few millivolts of coupling lift past a rail, each under 20 mV and not mended here: tx_hold's dis, 20 mV under vss in the prbs run (1.9998 V), and en and settle (to 1.990 V); the input buffers' and gates' outputs at vdd (1.990 V); bias_dac's vbn_d and nm at the release and a switch gate line at the assertion (to 1.993 V); vbn and vg_fol at the assertion (1.981 V).

Every rail-to-rail node at ff carries vdd, which is the limit itself, so a kick of any size over a rail fails the rows. A CMOS stage driven by a fast edge is lifted by about its pfet's on-resistance times its gate-drain capacitance times the input slope, which does not shrink with width. The converter and drive stages carry the 2.5 Gbaud edges, so they keep 20 to 170 mV. The rows are met at tt and ss.
