# blue-ladder

blue-ladder is a PAM-4 VCSEL driver macro on SKY130 for the transmit lane of a short-reach multimode optical link. It drives 2.5 Gbaud (5 Gb/s) into an 850 nm VCSEL from two MCML data inputs, A (MSB) and B (LSB). The inputs are Gray-coded onto three thermometer bits, and each bit switches one common-source output slice. A slice draws its modulation current only while its bit is high, so the 3.3 V anode rail carries the bias current plus one step for each level above the lowest. An always-on bias-split device keeps every slice's cascode on, so the cathode never sees a slice that is fully off.

Bias (I_bias = 6 mA + 0.4 mA x code) and modulation (I_mod = 1.0 mA + 0.1 mA x code per level) are set by two static 4-bit codes from a 100 uA reference current.

## Block diagram

```
            input_chain
 ina ─► mcml_buf ─┬─► mcml_gate X = A OR B ──────► cml2cmos ─► drive_inv ─► gate_x ┐
                  ├─► mcml_gate Y = A ───────────► cml2cmos ─► drive_inv ─► gate_y ├─► out_core ─► out ─► pad ─► 1 nH ─► VCSEL ─► vanode
 inb ─► mcml_buf ─┴─► mcml_gate Z = A AND NOT B ─► cml2cmos ─► drive_inv ─► gate_z ┘  (drawn)
                                                        ▲ vdrv_x, vdrv_y, vdrv_z            ▲ vg_bias, vcasc, vg_fol
 iref ─► bias_dac ── vg_bias, vcasc, vg_mod ─► drv_ref (OTA) ── vg_fol ────────────────┘   (replica follower in out_core)
 bias[3:0], mod[3:0]                core_decap (MIM on vdrv and vg_bias)   anode_decap (MIM on vanode)
```

Symbols AB = 00, 01, 11, 10 give 0, 1, 2 and 3 slices on, so adjacent levels differ in one input bit and in one slice. Each drive inverter is supplied from its own nfet_01v8_lvt source follower (vdrv). An OTA holds a replica follower at the modulation mirror's gate voltage, so every vdrv settles at that voltage and the modulation devices copy the mirror.

The drive inverter drives the modulation gate as a source follower on both edges. Its helper, an nfet_01v8_lvt in an isolated p-well with its body on its source, pulls the gate up from vdrv, and a 50 uA sink holds the gate through each turn-on and turn-off. The gate is therefore the same function of the helper's gate drive on the way up and on the way down, and turn-on and turn-off cross mid-current at the same point of that drive at every corner. Once a turn-on has crossed, the sink lets go and an lvt pull-up lands the gate on vdrv. Once a turn-off has crossed, a strong pull-down holds the gate at 0.

## Design changes against the plan

The cells follow the plan in "blue-ladder architecture", with the changes below. Each has a note in `doc/failures/` with the runs that led to it.

| Cell | Change | Reason |
|---|---|---|
| mcml_gate | single-level gate: the true legs of both inputs in parallel against two-high stacks of the complements, no level shift; Y is encoded on the b pair | a two-level gate made X and Z glitch on transitions that change both bits; Y's wiring narrows the spread between the slices |
| input_chain | the buffers, encoder and converters form one hand-written subcircuit that the top level and the front_end bench share | the bench cannot drift from the product |
| cml2cmos, drive_inv | the drive is a cell of its own, fed from the converter's onb; it drives the gate as a follower with a timed sink | turn-on and turn-off balanced at every corner, which sets the eyes |
| out_core | 12 nfet_01v8_lvt fingers of 6.25/0.18 um per slice, followers 4 x 100 um at 0.5 mA, cascodes 400 um; drawn in Magic | 0.4 of the gate charge of nfet_01v8 at the same vg_mod, step accuracy over corners against the 5.64 um lvt reference, vg_fol headroom at ss |
| core_decap | 45 pF of MIM on each vdrv, 33 pF on vg_bias, 10 pF of MOS on vcasc, in a schematic cell of its own | sized from the measured 65 fC that a turn-on takes and the follower's 13 mS; the drawn core holds the devices only |
| bias_dac | cascoded PMOS legs, lvt modulation copies at L 0.18 um, vcasc from an open-loop g5v0d10v5 follower on a replica that sets the cascode source near 0.3 V | step accuracy over corners, vcasc impedance, headroom of the modulation devices at ss |

## Results

The table gives each row at codes 1010 (10 mA bias, 2.0 mA per level) in two views of this tree:

- **Schematic:** every cell from its schematic, with junction areas and estimated wire loads outside the core. These come from `signoff sim signoff/blue_ladder.toml BENCH --corner CORNER --schematic` for the prbs, levels, slice_edges and out_load benches. The mismatch row comes from `signoff sim signoff/blue_ladder.toml levels --corner tt_1v80_27C --schematic --samples 30`.
- **Extracted:** out_core from its layout (capacitance only), every other cell from its schematic. These come from one `signoff run signoff/blue_ladder.toml`, which ends SIGNOFF OPEN.

The rows are locked in `signoff/blue_ladder.limits.toml`. Open rows are listed in `signoff/pending` with their figures and reasons.

| Row | Limit | Schematic tt / ss / ff | Extracted tt / ss / ff |
|---|---|---|---|
| Symbol errors, PRBS7 at 2.5 Gbaud | 0 | 0 / 0 / 0 | 0 / 0 / 0 |
| Lower eye | at least 0.5 UI | 0.75 / 0.6825 / 0.775 | 0.7175 / 0.6425 / 0.7475 |
| Middle eye | at least 0.5 UI | 0.855 / 0.7675 / 0.87 | 0.82 / 0.705 / 0.8325 |
| Upper eye | at least 0.5 UI | 0.77 / 0.6725 / 0.7875 | 0.705 / 0.6075 / 0.71 |
| Level-step ratio | at least 0.90 | 0.980 / 0.964 / 0.981 | 0.985 / 0.967 / 0.989 |
| Level-step ratio, worst of 30 mismatch samples (tt) | at least 0.85 | 0.950 | 0.913 |
| Smallest and largest step | 1.8 to 2.2 mA | 1.96-2.00 / 1.90-1.97 / 2.00-2.03 | 2.00-2.03 / 1.93-2.00 / 2.04-2.06 |
| Switched-device current at the lowest symbol (ff) | at most 20 uA | | 0.0079 |
| Power from 1.8 V | at most 32 mW | 16.95 / 14.39 / 20.83 | 17.12 at tt |
| Highest 1.8 V drain under the cascodes | at most 1.98 V | | 0.42 / 0.35 / 0.46 |
| Replica loop phase margin | at least 45 deg | | 105 / 115 / 95 |
| Turn-on against turn-off (project row) | at most 25 ps | 1.0 / 12.1 / 0.7 | 2.7 / 11.1 / 3.6 |
| Spread of X, Y and Z (project row) | at most 15 ps | 15.5 / 20.2 / 16.7 (open) | 16.5 / 16.9 / 17.6 (open) |
| Capacitance on out at the top symbol, pad included (project row) | at most 1.0 pF | 0.927 / 1.106 / 0.845 | 1.073 / 1.283 / 0.977 (open) |
| Lowest cascode source (project row) | at least 0.25 V | | 0.315 / 0.251 / 0.347 |
| vdd less vg_fol (project row) | at least 0.15 V | | 0.488 / 0.177 / 0.857 |
| Output noise to 2.5 GHz, top level (stretch) | at most 20 uA | | 10.4 / 9.1 / 10.9 |

More figures:

- The power at ss and ff and the 3.3 V rail current (13.5 mA at tt on the schematic) carry no row; the prbs bench prints them.
- The noise figures are estimates from `.noise` at each static level, since ngspice has no periodic noise analysis.
- The model is not built yet, so no figure here comes from a model.
- signoff labels every row of the extracted run "met on the schematic", although the netlist its benches simulate for out_core is the extraction. `make check` reads that netlist and fails if it is not (signoff/pending, row extracted_label).

With both codes at 1111, `make sim MOD=1111 BIAS=1111` on the extracted core at typical gives no symbol error, eyes of 0.6475, 0.755 and 0.6175 UI and a top level of 19.2 mA, an operating point that no row holds.

## The drawn core

out_core (three slices with their cascodes, bias-split devices, followers and sinks) is drawn by `layout/out_core.tcl`, a Magic script that places the kit's devices from the generators and paints the wiring. Its sizes are parameters at the top of the script.

- The modulation and bias-split fingers sit in two rows of common centroid, X Y Z Z Y X repeated, with a dummy at each end.
- The four followers sit in one deep n-well, X Y Z R R Z Y X twice, with their p-well on vrep.
- The cascodes sit in a row above the slices, and out leaves as a 29.7 um strap at the top edge.

![out_core layout](doc/out_core_layout.png)

The picture is generated by `make picture` (layout/picture.py in KLayout) from the drawn GDS.

| Figure | Value |
|---|---|
| Cell | 163.28 um by 124.50 um |
| Wiring capacitance on out (extraction) | 184 fF, of which 53 fF to vcasc and 41 fF to each cs |
| Wiring capacitance on each cs (extraction) | 396 to 404 fF |
| vssm strap of slice x, y, z (metal 3 and 4, 47 mohm/sq) | 0.494, 0.482, 0.469 ohm |
| Shared part of vssm | 0.006 ohm |
| Devices in the extraction | 132, one for each finger (38 modulation, 32 bias-split, 30 cascode fingers, 16 followers, 16 sink fingers, dummies included) |

`signoff run signoff/out_core.toml` checks the core alone. Its DRC covers the KLayout deck and Magic's full rules, its LVS matches 89 devices and 18 ports, and it extracts the capacitance. Its one row is the capacitance on out at the top symbol with the pad, at most 1.0 pF: 1.042, 1.223 and 0.959 pF at tt, ss and ff, open at ss and tt. Its planted fault, a slip in the centroid pattern (`tests/faults/row_pattern_slip.patch`), is caught by LVS.

These were not checked:

- density rules and antenna rules (signoff runs neither on this cell);
- the resistance of wires, since the extraction is capacitance only and the strap resistances above are computed from the drawn widths;
- the current density in the cascode stripes, where about 0.5 mA runs on 0.26 um of metal 1 over half of each stripe, because the kit here gives no electromigration limit.

## Getting started

On a fresh machine of this kind (ngspice, xschem, Magic, Netgen, KLayout, signoff and the SKY130 kit under `$PDK_ROOT` are installed), run the whole driver at typical:

    python3 -m pip install numpy scipy matplotlib pytest && make sim

It draws the core if it is not drawn, then prints the three horizontal eye openings, the settled level currents, the 1.8 V power and the 3.3 V rail current, with out_core extracted from its layout. Other targets:

| Command | What it does |
|---|---|
| `make sim VIEW=schematic` | simulates the schematic of out_core instead |
| `make sim CORNER=ss_1v62_0C MOD=1010 BIAS=1010` | runs one corner and one code pair |
| `make corners` | runs every corner |
| `make mc` | runs the fixed-seed mismatch run of the levels bench and prints the worst level-step ratio and each slice's vdrv offset |
| `make levels` | runs the static levels bench |
| `make draw` | draws the core into build/layout/out_core.gds and prints its strap resistances |
| `make layout` | draws, runs `signoff run signoff/out_core.toml` and reruns `make sim VIEW=rcx` |
| `make picture` | writes doc/out_core_layout.png |

To run the tests and the sign-off, as CI does:

    make check

`make check` does the following:

- netlists every cell from its schematic;
- draws the core;
- runs the pytest suite;
- prints `signoff/pending`;
- runs `signoff run` on each configuration in `signoff/`;
- reads the out_core netlist that the driver's benches simulated.

`.ci/run` installs the Python packages and calls it.

## Sign-off

The project needs `signoff`, the sign-off command of this workplace (`signoff help`). It simulates the benches at the three corners and the mismatch run, holds each figure to the locked rows, and for the drawn core runs DRC, LVS and extraction. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

There are two configurations:

| Configuration | Kind | What it judges |
|---|---|---|
| `signoff/blue_ladder.toml` | models | every locked row on the whole driver, with out_core extracted |
| `signoff/out_core.toml` | analog | the drawn core alone |

Each configuration carries one planted fault under `tests/faults/`, a patch whose first lines say it is a deliberate test bug.

## Contents

| Path | What it holds |
|---|---|
| `xschem/` | the leaf cells as xschem schematics, the reason for each size beside the device |
| `spice/blue_ladder.spice` | the hand-written top level and the shared input chain, with estimated wire loads outside the drawn core |
| `layout/` | the Magic script that draws out_core, and the script of its picture |
| `bench/` | plain ngspice benches, the VCSEL and package model (`harness.spice`) and the generated PRBS7 stimulus |
| `blue_ladder/` | the PRBS generator, the stimulus writer, the eye measurement and the mismatch summary (Python) |
| `tests/` | pytest tests, inputs the project writes in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/` | the sign-off configurations, the locked limits and the pending list |
| `doc/` | the design review table, the layout picture and a note on each design failure met so far |

Python 3.11 with numpy, scipy, matplotlib and pytest, all from PyPI.
