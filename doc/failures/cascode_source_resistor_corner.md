# Cascode source at the low-resistor crossing

`make crossings` on 384df86 read, at ss_1v62_85C_rclow, a cascode source of 0.176 V at the top symbol against at least 0.25 V, a step ratio of 0.887, a smallest step of 1.729 mA and a lower eye of 0.4825 UI. The same levels bench reads 0.1756 V on ef28121 (`signoff sim crossings/blue_ladder_crossings.toml levels --corner ss_1v62_85C_rclow --samples 0`, extracted core).

## Cause

The vcasc generator set the cascode source as the voltage across a res_high_po resistor (RC, 19 squares) that carried a fixed 65 uA copy of iref, stacked under a cascode replica diode and a follower replica that a g5v0d10v5 follower copied onto vcasc. Three things took the slice's cascode source below that target.

- The target followed the resistor corner, 277 to 370 ohm per square between res low and res high.
- The replica chain stood about 2.9 V tall at ss (vb 2.897 V at ss_1v62_0C, 2.656 V at the crossing), since both g5v0d10v5 followers had their bodies at vss with their sources near 1.45 V. With vanode at 3.135 V the 20 um pfet that feeds the chain was left with 0.24 to 0.48 V and ran in triode, so the chain carried about 46 to 50 uA instead of 65 uA. The replica diode then ran below the on-slice density, and RC dropped less.
- The replica diode runs with its Vds equal to its Vgs, about 1.2 V, while a slice cascode at 16 mA sees 0.35 to 0.40 V when out is near 0.62 V. A single-device scan at the top-symbol current (5.33 mA in a 400 um, 10-finger cascode, out held at the corner's cathode voltage) puts the slice's source 16 to 44 mV under the diode's, the most where out is lowest.

## Share of each cause

Scratch copies of the levels run at ss_1v62_85C_rclow (every cell as in ef28121, one part replaced by an ideal stand-in, never committed):

| Case | Cascode source | Step ratio | Smallest step |
|---|---|---|---|
| as built | 0.1756 V | 0.887 | 1.729 mA |
| RC replaced by an ideal source at its typical 0.383 V | 0.2731 V | 0.948 | 1.879 mA |
| the chain fed by an ideal 65 uA instead of its pfet | 0.3124 V | 0.955 | 1.894 mA |

Both the resistor law and the chain's headroom cost about 0.1 V each, and the replica's Vds the rest.

## Fix

- **casc_ref**, a new cell, makes the target. A Vgs-over-R loop holds the current through its resistor at Vgs/R of an nfet_01v8, and a multiple of that current flows into a matched resistor, so vtarget is a multiple of Vgs x RC/R and does not follow the resistor corner. A weak start-up pulls the loop out of its zero-current state, and the cell has no disable input, so the target stays up while the macro is disabled. Its first sizes ran wholly from vdd; the sizes it has now, with the output leg on the anode rail, are in note "casc_ref's vdd current while disabled, and its spread over process".
- In bias_dac the replica diode now sits on vtarget, and a 5.2/2 um copy of iref returns the chain's 65 uA from that node, so the matched resistor carries the reference current alone.
- An lvt diode (12/0.5 um) over the replica diode takes its Vds down to about 0.4 V, near that of a slice cascode when out is lowest.
- Both g5v0d10v5 followers have their isolated p-wells on their sources, which takes vb down to 2.15 to 2.45 V and keeps the chain's pfet saturated at 3.135 V.
- tx_hold's reference diode sits on vtarget too, at 0.6 of the on-slice density, with its own 10 uA return. vcasc_ref follows the same law as vcasc and sits 102 to 128 mV under it.

## Results of the first sizes

These figures are those of the first casc_ref, which ran wholly from vdd. From operating points of the casc_ref loop alone (scratch decks), its target moves by 2.5 % from 0 to 85 C at tt and 1.62 V, by 2.9 % between 1.62 and 1.98 V, and by 2.5 % between tt and ff. Between res high and res low it moves by 4.5 % (0.299 and 0.313 V in the table below), against 29 % for the old law, because M1 then runs at a different current density.

Scratch levels runs of the final sizes (every cell from this tree, out_core extracted), at the top symbol:

| Case | vtarget | Cascode source | Vds less Vdsat | Step ratio | vcasc less vcasc_ref |
|---|---|---|---|---|---|
| tt_1v80_27C | 0.313 V | 0.305 V | 0.257 V | 0.986 | 102 mV |
| ss_1v62_0C | 0.295 V | 0.265 V | 0.160 V | 0.972 | 103 mV |
| ff_1v98_85C | 0.324 V | 0.336 V | 0.337 V | 0.988 | 128 mV |
| ss_1v62_85C_rclow | 0.313 V | 0.271 V | 0.092 V | 0.947 | 118 mV |
| ff_1v62_85C_rchigh | 0.295 V | 0.264 V | 0.108 V | 0.936 | 122 mV |
| ff_1v98_0C_rchigh | 0.312 V | 0.325 V | 0.420 V | 0.990 | 111 mV |
| ss_1v62_85C_rchigh | 0.299 V | 0.256 V | 0.112 V | 0.938 | 110 mV |
| tt_1v62_85C | 0.303 V | 0.266 V | 0.103 V | 0.942 | 117 mV |

The slice's source still sits 30 to 43 mV under vtarget where out is lowest, most at 85 C, because the slice cascode then runs nearer the edge of saturation than its replica. The target is placed so that the lowest of those points keeps 0.25 V.

The levels bench now prints casc_margin_v, the cascode's Vds less its Vdsat at the top symbol (Vdsat read from bias_dac's reference cascode, which runs at the slice's density and gate voltage), and vtarget_v. The project rows cascode_margin (at least 50 mV) and target_start (the target with both rails up, in either supply order) hold them.
