# casc_ref's vdd current while disabled, and its spread over process

The first casc_ref (note "Cascode source at the low-resistor crossing") ran wholly from vdd. The disable bench with the lowest symbol held (`signoff sim signoff/blue_ladder.toml disable --corner CORNER --at symbol=0 --schematic`) then read a vdd current while disabled of 183.75 uA at tt_1v80_27C and 229.6 uA at ff_1v98_85C, against at most 100 uA (row disabled_vdd_current). A scratch copy of those run folders, with casc_ref's vdd pin on a 0 V source of its own, read 150.4 uA at tt and 168.7 uA at ff for casc_ref alone: 30 uA in its Vgs-over-R loop and about 110 uA in the output pfet that feeds the matched resistor. The cell has no disable input, on purpose, so all of it stays on while the macro is disabled.

## Fix and the spread it first brought

The output current now comes from the anode rail. A half-size copy of the loop current (M6) feeds an nfet_g5v0d10v5 mirror (M7, M8) into a pfet_g5v0d10v5 mirror on vanode (M9, M10) that feeds the matched resistor, so vdd carries only the loop and the copy, about 25 uA. The loop current was halved at the same time.

The first sizes of that chain (M7 and M8 at L 1 um, M9 and M10 at L 2 um, RC one short resistor) made the target spread over process. Scratch levels runs (`signoff sim crossings/blue_ladder_crossings.toml levels --corner CORNER --samples 0`) read vtarget 0.389 V at ss_1v62_85C_rclow and 0.335 V at ff_1v62_85C_rchigh, and the cascode margin 0.015 V at the first against at least 0.05 V, while the cascode source at the second fell to 0.249 V when the target was lowered. Operating points of casc_ref alone at those two crossings (scratch decks, with the kit's `ngbehavior=hsa`) split the 22 % between them as follows.

| Part | ss_1v62_85C_rclow against ff_1v62_85C_rchigh |
|---|---|
| Vgs of M1 (W/L 1/1), with the loop current that the resistor corner sets | +13.8 % |
| M10 at L 2 um and 2.8 V Vds, about 10 uA beyond its mirror ratio at ss | +5.5 % |
| M7 and M8 at L 1 um | +5 % |
| M6 against M3 | -3 % |
| R and RC, drawn from the same 20 um unit | 0 % |

## Fix

- M9 and M10 at L 4 um, and M7 and M8 at L 2 um with M8 drawn as eight fingers of M7's width. The chain's ratio then moves by about 1 % between the two crossings (M8 over M6 +2.3 %, M6 over M3 -2.9 %).
- M1 at W/L 4/1, nearer weak inversion, where its Vgs moves less with process and with the loop current. The target of casc_ref alone then rises by about 2.5 % from 85 C to 0 C (operating points at ss and ff), where the cascode has room to spare.
- R is 11 units of 1 by 20 um in series and RC three of the same units in parallel, so that their contacts match as well as their bodies.

Scratch levels runs of the final sizes (every cell from this tree, out_core extracted, `--samples 0`), at the top symbol:

| Case | vtarget | Cascode source | Vds less Vdsat | Step ratio | vcasc less vcasc_ref |
|---|---|---|---|---|---|
| tt_1v80_27C | 0.3155 V | 0.3068 V | 0.2528 V | 0.992 | 102.0 mV |
| ss_1v62_0C | 0.3037 V | 0.2733 V | 0.1504 V | 0.977 | 104.5 mV |
| ff_1v98_85C | 0.3200 V | 0.3292 V | 0.3374 V | 0.994 | 126.7 mV |
| ss_1v62_85C_rclow | 0.3114 V | 0.2690 V | 0.0922 V | 0.952 | 117.5 mV |
| ff_1v62_85C_rchigh | 0.2957 V | 0.2626 V | 0.1033 V | 0.938 | 122.1 mV |
| ff_1v98_0C_rchigh | 0.3165 V | 0.3284 V | 0.4145 V | 0.996 | 110.4 mV |

The disable bench (`--at symbol=0,3`, same tree) reads a vdd current while disabled of 58.0 uA at tt, 47.1 uA at ss_1v62_0C and 89.2 uA at ff_1v98_85C, and the powerup bench a target of 0.304 to 0.320 V with both rails up in either order. The prbs bench at ss_1v62_85C_rclow reads eyes of 0.55, 0.695 and 0.5275 UI.

vtarget now waits for the anode rail. With vdd first it stays near 0 V until vanode rises, and at ss_1v62_0C it reaches 0.24 V 0.9 us after the rail, before the hold's release at 3.3 us. The disable bench's row target_disabled therefore reads vtarget from 4 us on, 1.9 us after the rail.

While this was done, the replica_loop bench was found to instantiate bias_dac without the vtarget port that casc_ref had added, so it stopped in ngspice. It now instantiates casc_ref as well.
