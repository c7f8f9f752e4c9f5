# blue-ladder

blue-ladder is a PAM-4 VCSEL driver macro on SKY130 for the transmit lane of a short-reach multimode optical link. It drives 2.5 Gbaud (5 Gb/s) into an 850 nm VCSEL from two MCML data inputs, A (MSB) and B (LSB). The inputs are Gray-coded onto three thermometer bits, and each bit switches one common-source output slice. A slice draws its modulation current only while its bit is high, so the 3.3 V anode rail carries the bias current plus one step for each level above the lowest. An always-on bias-split device keeps every slice's cascode on, so the cathode never sees a slice that is fully off.

Bias (I_bias = 6 mA + 0.4 mA x code) and modulation (I_mod = 1.0 mA + 0.1 mA x code per level) are set by two static 4-bit codes from a 100 uA reference current. A tx_disable input turns the VCSEL current off, and a power-on hold keeps it off until both supplies are up.

## Block diagram

```
            input_chain
 ina ─► mcml_buf ─┬─► mcml_gate X = A OR B ──────► cml2cmos ─► drive_inv ─► gate_x ┐
                  ├─► mcml_gate Y = A ───────────► cml2cmos ─► drive_inv ─► gate_y ├─► out_core ─► out ─► pad ─► 1 nH ─► VCSEL ─► vanode
 inb ─► mcml_buf ─┴─► mcml_gate Z = A AND NOT B ─► cml2cmos ─► drive_inv ─► gate_z ┘  (drawn)
                                                        ▲ vdrv_x, vdrv_y, vdrv_z            ▲ vg_bias, vcasc, vg_fol
 iref ─► bias_dac ── vg_bias, vcasc, vg_mod ─► drv_ref (OTA) ── vg_fol ────────────────┘   (replica follower in out_core)
 bias[3:0], mod[3:0]  ▲ en, dis     core_decap (MIM on vdrv and vg_bias)   anode_decap (MIM on vanode)
 tx_disable ─► tx_hold (pin, vdd detector, vcasc comparator) ─► en, dis to bias_dac, drv_ref and the converters
 casc_ref (Vgs over R, its output leg on vanode) ─► vtarget ─► bias_dac's vcasc replica and tx_hold's vcasc_ref
```

Symbols AB = 00, 01, 11, 10 give 0, 1, 2 and 3 slices on, so adjacent levels differ in one input bit and in one slice. Each drive inverter is supplied from its own nfet_01v8_lvt source follower (vdrv). An OTA holds a replica follower at the modulation mirror's gate voltage, so every vdrv settles at that voltage and the modulation devices copy the mirror.

The drive inverter drives the modulation gate as a source follower on both edges. Its helper, an nfet_01v8_lvt in an isolated p-well with its body on its source, pulls the gate up from vdrv, and a 50 uA sink holds the gate through each turn-on and turn-off. The gate is therefore the same function of the helper's gate drive on the way up and on the way down, and turn-on and turn-off cross mid-current at the same point of that drive at every corner. Once a turn-on has crossed, the sink lets go and an lvt pull-up lands the gate on vdrv. Once a turn-off has crossed, a strong pull-down holds the gate at 0.

## Disable and start-up

| Pin | Direction | Function |
|---|---|---|
| tx_disable | input, 1.8 V CMOS | high turns the VCSEL current off; a weak on-chip pull-up disables an open pin |

The macro is disabled while tx_disable is high, while vdd is low, or while vcasc has not reached a reference 90 to 130 mV under its working value. On a slow ramp the vdd detector reads ok at about 1.35, 1.5 and 1.05 V at tt, ss and ff (DC sweep of tx_hold alone, note "Power-on hold detectors"). On the powerup bench's 100 ns ramp it reads ok at 1.60 V at tt, at the top of the ramp at ss and at 1.38 V at ff, and until then the internal enable stays under 0.42 V, reached only while vdd is under 0.83 V and no device conducts (note "Power-on hold open during a fast vdd ramp"). Once vdd is up, tx_hold waits for vcasc to settle, through a delay of about 0.3 to 0.6 us that starts when vcasc passes the reference. While disabled:

- bias_dac opens its PMOS master and holds vg_bias, vg_mod and vbn at vss, so the bias-split and modulation devices and every tail of the buffers, gates and converters carry no current;
- each converter holds its bit low, so every drive holds its modulation gate at vss;
- drv_ref holds vg_fol at vss and core_decap empties each vdrv, so that a release starts every modulation gate from 0, and drv_ref keeps its output stage off after a release until its tail current is about a quarter up, so that the Miller capacitor does not pull vg_fol under vss;
- casc_ref and the vcasc generator keep running, casc_ref's output leg from the anode rail, so the cascode gates stay up and the vdd current stays under the 100 uA row.

On release the 50 uA of the master slews the PMOS gates down, and the mirror lines rise at a rate that the reference sets, so the VCSEL current approaches its level from below in either supply order and on every release. The master's gates come down first, then the reference diodes, and vg_bias, which carries most of the decoupling, arrives last. The top symbol is the sum of the bias and modulation lines, and the modulation reference makes up for a late vg_bias there, so it settles first; the lowest symbol is the bias-split current alone and settles with vg_bias, 0.18 to 0.21 us later over the corners (`--schematic` runs of the disable bench on c2e6cea; note "Slow lowest symbol after a release"). The enable time of the macro is the larger of the two. The disable bench (`signoff sim signoff/blue_ladder.toml disable --corner CORNER --at symbol=0,3`) requests a release before the anode rail is up, asserts tx_disable at 12 us and releases it at 14 us, once with the lowest and once with the top symbol held; its figures are in the datasheet's section "Disable and start-up".

## Design changes against the plan

The cells follow the plan in "blue-ladder architecture", with the changes below. Each has a note in `doc/failures/` with the runs that led to it.

| Cell | Change | Reason |
|---|---|---|
| mcml_gate | single-level gate: the true legs of both inputs in parallel against two-high stacks of the complements, no level shift; Y is encoded on the b pair | a two-level gate made X and Z glitch on transitions that change both bits; Y's wiring narrows the spread between the slices |
| input_chain | the buffers, encoder and converters form one hand-written subcircuit that the top level and the front_end bench share | the bench cannot drift from the product |
| cml2cmos, drive_inv | the drive is a cell of its own, fed from the converter's onb; it drives the gate as a follower with a timed sink, switched through a 1 um device and a one-stage delay; its input pfet's gate comes through about 2 kOhm, bypassed at turn-on | turn-on and turn-off balanced at every corner, which sets the eyes; fewer fast edges on nodes held only by a pfet (note "Drive nodes above vdd at ff", doc/attempts/drive_stress_3.md) |
| out_core | 12 nfet_01v8_lvt fingers of 6.25/0.18 um per slice, followers 4 x 100 um at 0.5 mA, cascodes 400 um; drawn in Magic | 0.4 of the gate charge of nfet_01v8 at the same vg_mod, step accuracy over corners against the 5.64 um lvt reference, vg_fol headroom at ss |
| core_decap | 45 pF of MIM on each vdrv, 33 pF on vg_bias, 10 pF of MOS on vcasc, and a switch that empties each vdrv while disabled, in a schematic cell of its own | sized from the measured 65 fC that a turn-on takes and the follower's 13 mS; the drawn core holds the devices only |
| bias_dac | cascoded PMOS legs, lvt modulation copies at L 0.18 um, vcasc from an open-loop g5v0d10v5 follower on a replica that sits on casc_ref's target at the slice's Vds; the replica leg and the follower sink are cascoded copies of the iref diode, switches hold the mirror lines at vss while disabled and park each leg's drain near 0.4 V, and the vg_bias and vg_mod filters are 0.72k and 3.45k | step accuracy over corners, vcasc impedance, headroom of the modulation devices at ss; vcasc must stay up while the mirror lines are off; the lowest symbol took 2 to 3 us after a release behind an 11k filter (note "Slow lowest symbol after a release"); an off leg's drain floated above vdd at the assertion (note "1.8 V devices over 1.98 V across their terminals at ff") |
| tx_hold | the disable pin, a two-threshold vdd detector, a comparator of vcasc against a scaled cascode replica, and a settling delay, in a cell of its own; capacitors that hold the detector through a fast ramp, a reset of the delay while vdd is low, and casc_ready at the top of the NAND | a release before vcasc is up drives the mirror lines toward vdd (note "VCSEL current overshoot at start-up", note "Power-on hold detectors", note "Power-on hold open during a fast vdd ramp", note "Hold inputs kicked above vdd at power-up") |
| casc_ref | a cell of its own that sets the cascode-source target as a multiple of Vgs over R across a resistor matched to R, with a start-up; its output leg runs from the anode rail | the target followed the resistor corner (note "Cascode source at the low-resistor crossing"); from vdd alone it took 150 uA while disabled (note "casc_ref's vdd current while disabled, and its spread over process") |
| cml2cmos | about 0.7 pF of MOS capacitance on the divider node | while disabled the node sits at vdd, and en coupled it above vdd at each release (note "1.8 V devices over 1.98 V across their terminals at ff") |
| drv_ref | the output stage held off after a release until a detector on vbn sees about a quarter of the tail current, and a keeper on vg_fol | the Miller capacitor pulled vg_fol 59 mV under vss at each release (same note) |
| mcml_gate | stack devices as wide as one leg | X, Y and Z switch alike (note "Spread of the X, Y and Z slice delays") |

## Results

The [blue-ladder datasheet](doc/datasheet.md) is generated by `make datasheet` from one sign-off run, the schematic runs and the code sweeps. Its specification table gives every row in two views, every cell from its schematic and out_core extracted from its layout, and its sections give the curves, the disable and start-up figures at both symbols, and the layout.

The table below gives the main rows at codes 1010 (10 mA bias, 2.0 mA per level) from `signoff run --release signoff/blue_ladder.toml` on c4115e7, with out_core extracted (capacitance only) and every other cell from its schematic. The datasheet reads `signoff run signoff/blue_ladder.toml` on 2d88491, which has the same circuits and gave the same figures. The rows are locked in `signoff/blue_ladder.limits.toml`, and the project rows are added in `signoff/blue_ladder.toml`. For the start-up rows the figure is the worse of the two supply orders, and for the disable rows the worse of the two symbols.

| Row | Limit | tt / ss / ff |
|---|---|---|
| Symbol errors, PRBS7 at 2.5 Gbaud | 0 | 0 / 0 / 0 |
| Lower, middle and upper eye | at least 0.5 UI | 0.7025, 0.8175, 0.70 / 0.6625, 0.7275, 0.585 / 0.7325, 0.8475, 0.72 |
| Level-step ratio | at least 0.90 | 0.9919 / 0.9770 / 0.9944 |
| Level-step ratio, worst of 30 mismatch samples (tt) | at least 0.85 | 0.938 |
| Smallest and largest step | 1.8 to 2.2 mA | 2.014-2.030 / 1.955-2.001 / 2.050-2.061 |
| Power from 1.8 V (tt) | at most 32 mW | 17.22 |
| Replica loop phase margin | at least 45 deg | 105 / 115 / 95 |
| Model against transistors, largest eye difference (tt) | at most 0.05 UI | 0.01 |
| Model PRBS15 eye at 2.5 Gbaud and 3 Gbaud, tt | at least 0.5 and 0.55 UI | 0.68, 0.61 |
| Slowest slice turn-on against slowest slice turn-off, input to the VCSEL current at mid-step (project row) | at most 25 ps | 5.83 / 15.2 / 0.52 |
| Spread of X, Y and Z (project row) | at most 15 ps | 4.06 / 7.91 / 7.04 |
| Lowest cascode source (project row) | at least 0.25 V | 0.3068 / 0.2733 / 0.3292 |
| Cascode Vds less Vdsat at the top symbol (project row) | at least 0.05 V | 0.2528 / 0.1504 / 0.3374 |
| Capacitance on out at the top symbol, pad included (project row) | at most 1.0 pF | 1.061 / 1.364 / 0.969, recorded out of reach |
| Highest node of the drives in operation, to ground (project row) | at most 1.98 V | 1.863 / 1.684 / 2.041, recorded out of reach |
| Highest 1.8 V terminal during start-up, to ground (project row) | at most 1.98 V | 1.847 / 1.676 / 2.005, recorded out of reach |
| Largest voltage across the terminals of a 1.8 V device, PRBS7 run (project row) | at most 1.98 V | 1.962 / 1.772 / 2.153 |
| The same over the disable run, both releases (project row) | at most 1.98 V | 1.952 / 1.772 / 2.144 |
| The same during start-up (project row) | at most 1.98 V | 1.863 / 1.689 / 2.050 |
| Internal enable during the vdd ramp (project row) | at most 0.5 V | 0.336 / 0.342 / 0.400 |
| Start-up time (project row) | at most 10 us | 1.619 / 2.063 / 1.268 |
| VCSEL peak during start-up over its level (project row) | at most 1.1 | 1.048 / 1.023 / 1.000 |
| vdd current with tx_disable high (project row) | at most 100 uA | 58.0 / 47.1 / 89.3 |
| tx_disable rising to under 1 mA (project row) | at most 1 us | 0.0047 / 0.0069 / 0.0041 |
| Enable time, lowest and top symbol (project row) | at most 10 us | 0.678, 0.494 / 0.767, 0.563 / 0.613, 0.435 |
| VCSEL peak after a release over its level (project row) | at most 1.1 | 1.000 / 1.023 / 1.000 |
| Output noise to 2.5 GHz, top level (stretch) | at most 20 uA | 10.54 / 9.60 / 10.86 |

The enable time of the macro is the lowest symbol's: 0.77 us at most, at ss_1v62_0C.

More figures:

- The noise figures are estimates from `.noise` at each static level, since ngspice has no periodic noise analysis.
- The operating points of the levels, noise, slice_edges, prbs and out_load runs converge only through ngspice's transient fallback, and signoff notes it for each of them (signoff/pending, row op_fallback, note "Power-on hold detectors").
- At ff_1v98_85C, where vdd is the 1.98 V limit itself, the three terminal-stress rows are unmet. The drives' kicks set each figure, and the converters' full-swing stages reach 2.043 V in operation. Smaller kicks of up to 20 mV past a rail remain on tx_hold's outputs, the input buffers and bias_dac's lines (signoff/pending, note "1.8 V devices over 1.98 V across their terminals at ff").
- At the crossings of the ranges, which `make crossings` runs outside CI, no block stops working, every binding row of the prbs and levels benches is met at ss_1v62_85C_rclow, and four rows miss elsewhere: out_load and core_out_load, recorded out of reach at the corners, drive_stress at ff_1v98_0C_rchigh, and slice_turn_on_off at 31.87 ps at ff_1v98_0C_rchigh (doc/crossings.md on 1045747, whose circuits are those of 6a760a5; note "Misses at the crossings", listed in signoff/pending).
- signoff labels every row of the extracted run "met on the schematic", although the netlist its benches simulate for out_core is the extraction. `make check` reads that netlist and fails if it is not (signoff/pending, row extracted_label).

## Release

`signoff run --release` holds each configuration to the release bars, where nothing may stand but a row recorded out of reach and a 'tool:' row. Its verdicts on c4115e7:

| Configuration | Verdict | What stands |
|---|---|---|
| `signoff/out_core.toml` | SIGNOFF OPEN | core_out_load, 1.223 pF at ss_1v62_0C, recorded out of reach |
| `signoff/blue_ladder.toml` | SIGNOFF FAIL | terminal_stress_prbs, 2.153 V; terminal_stress_release, 2.144 V; terminal_stress_powerup, 2.050 V; each at ff_1v98_85C and not recorded out of reach |

The blue_ladder configuration also leaves standing, each recorded out of reach: out_load, 1.364 pF at ss_1v62_0C; drive_stress, 2.0408 V to ground at ff_1v98_85C (2.145 V across the terminals of the drive's Mnandna); powerup_stress, 2.0054 V to ground at ff_1v98_85C with vanode first (2.050 V across the terminals of the drive's Mdelayp). Every other row of both configurations is met, and every planted fault is caught. No release is cut from this tree: the terminal-stress rows are open, and the delayed-tap equaliser, which the specification leaves to later work, is not built yet. The project's own open items (the crossing misses, the operating-point fallback, the equaliser and the 'tool:' row extracted_label) are listed in `signoff/pending`.

## The model

`blue_ladder/model.py` gives the VCSEL current of any symbol sequence as the sum of each level's settled current and the fitted response of each transition:

    I(t) = I_s0 + sum_n (I_j - I_i) g_ij(t - t_n - delta_n)

- I_k is level k's settled current from the levels bench, so it carries the level error, and it moves with vdd and vanode by the sensitivities of two more levels runs, with vdd moved by 5% toward the far end of 1.62 to 1.98 V and vanode by 5% within its range.
- g_ij is the normalised response from level i to level j: four Gaussian-edged steps and a slow exponential tail, fitted to the whole chain on the extracted core from a settled start and timed from the input pins' crossing.
- t_n is the pins' crossing of symbol n. An edge that ends a one-symbol run is moved by a fitted shift, since the drive has not settled from the edge before it (note "Model eyes against the transistors").
- delta_n is a Gaussian jitter whose sigma is the output noise from .noise over the edge's slope at mid-step. It is below 1 ps at tt.

The model bench (`python3 -m blue_ladder.model_bench`, a command bench of `signoff/blue_ladder.toml`) runs its transistor decks through signoff's header and netlist, so that they simulate the extracted core: the transitions run, the levels runs, the noise run and the PRBS7 run of the prbs bench. It fits the model, writes the fit file `model_fit.json`, and compares the three PRBS7 eyes of the model, jitter off, with the transistors', both read by the same eye measurement over the same symbols. It prints the largest difference (row model_agreement) and the model's PRBS15 eyes with jitter at 2.5 Gbaud (project row model_eye_prbs15) and 3 Gbaud (stretch row model_eye_3gbaud).

`make model CORNER=...` runs the bench at one corner, keeps the fit in build/model/ and prints the PRBS15 eyes from it with `python3 -m blue_ladder.model FIT`. `make model CORNER=ss_1v62_0C` on the extracted core gave a largest PRBS7 eye difference of 0.015 UI against the transistors and PRBS15 eyes of 0.58 UI at 2.5 Gbaud and 0.50 UI at 3 Gbaud. No row holds the model away from tt, and the model has not been run at ff.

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
| `make crossings` | runs each block's shortest bench at the crossings of the specified ranges (slow and hot, fast and hot at 1.62 V, fast and cold, passives against transistors) and writes doc/crossings.md, outside CI |
| `make mc` | runs the fixed-seed mismatch run of the levels bench and prints the worst level-step ratio and each slice's vdrv offset |
| `make levels` | runs the static levels bench |
| `make draw` | draws the core into build/layout/out_core.gds and prints its strap resistances |
| `make layout` | draws, runs `signoff run signoff/out_core.toml` and reruns `make sim VIEW=rcx` |
| `make picture` | writes doc/out_core_layout.png |
| `make datasheet` | runs both sign-offs, the schematic runs and the code sweeps, and writes doc/datasheet.md and its plots; `RUN=reuse` reads build/signoff as it stands |
| `make model CORNER=tt_1v80_27C` | fits the model at a corner through the model bench and prints its PRBS15 eyes at 2.5 and 3 Gbaud |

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

The planted faults live under `tests/faults/`, each a patch whose first lines say it is a deliberate test bug. signoff applies each to a copy and checks that its row fails:

| Fault | Configuration | Caught by |
|---|---|---|
| `helper_body_on_vss.patch`, the drive helper's body on vss | `signoff/blue_ladder.toml` | slice_turn_on_off at ss_1v62_0C |
| `helper_width_slip.patch`, the drive helper 10 um wide instead of 100 um | `signoff/blue_ladder.toml` | model_eye_prbs15, the model's PRBS15 eye |
| `hold_skips_vcasc.patch`, the hold's NAND fed from vdd_ok instead of casc_ready | `signoff/blue_ladder.toml` | release_peak, the VCSEL peak after a release |
| `row_pattern_slip.patch`, a slip in the centroid pattern of the layout script | `signoff/out_core.toml` | lvs |

## Contents

| Path | What it holds |
|---|---|
| `xschem/` | the leaf cells as xschem schematics, the reason for each size beside the device |
| `spice/blue_ladder.spice` | the hand-written top level and the shared input chain, with estimated wire loads outside the drawn core |
| `layout/` | the Magic script that draws out_core, and the script of its picture |
| `bench/` | plain ngspice benches, the VCSEL and package model (`harness.spice`) and the generated PRBS7 stimulus |
| `blue_ladder/` | the PRBS generator, the stimulus writer, the eye measurement, the model and its bench, the power-up stress scan, the mismatch summary and the crossings and datasheet generators (Python) |
| `tests/` | pytest tests, inputs the project writes in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/` | the sign-off configurations, the locked limits and the pending list |
| `crossings/` | the configurations of the crossings run, which add the crossing corners to the sign-off configurations and which `make check` does not run |
| `doc/` | the design review table, the layout picture, the generated crossings table, a note on each design failure met so far, and the records of the attempts behind each out-of-reach row (`doc/attempts/`) |

Python 3.11 with numpy, scipy, matplotlib and pytest, all from PyPI.
