# blue-ladder

blue-ladder is a PAM-4 VCSEL driver macro on SKY130 for the transmit lane of a short-reach multimode optical link. It drives 2.5 Gbaud (5 Gb/s) into an 850 nm VCSEL from two MCML data inputs, A (MSB) and B (LSB). The inputs are Gray-coded onto three thermometer bits, and each bit switches one common-source output slice. A slice draws its modulation current only while its bit is high, so the 3.3 V anode rail carries the bias current plus one step for each level above the lowest. An always-on bias-split device keeps every slice's cascode on, so the cathode never sees a slice that is fully off.

Bias (I_bias = 6 mA + 0.4 mA x code) and modulation (I_mod = 1.0 mA + 0.1 mA x code per level) are set by two static 4-bit codes from a 100 uA reference current.

## Block diagram

```
 ina ─► mcml_buf ─┬─► mcml_gate X = A OR B ──────► cml2cmos ─► drive_inv ─► gate_x ┐
                  ├─► mcml_gate Y = A ───────────► cml2cmos ─► drive_inv ─► gate_y ├─► out_core ─► out ─► pad ─► 1 nH ─► VCSEL ─► vanode
 inb ─► mcml_buf ─┴─► mcml_gate Z = A AND NOT B ─► cml2cmos ─► drive_inv ─► gate_z ┘     ▲
                                                        ▲ vdrv_x, vdrv_y, vdrv_z            │ vg_bias, vcasc, vg_fol
 iref ─► bias_dac ── vg_bias, vcasc, vg_mod ─► drv_ref (OTA) ── vg_fol ────────────────┘   (replica follower in out_core)
 bias[3:0], mod[3:0]                                  anode_decap (MIM) on vanode
```

Symbols AB = 00, 01, 11, 10 give 0, 1, 2 and 3 slices on, so adjacent levels differ in one input bit and in one slice. Each drive inverter is supplied from its own nfet_01v8_lvt source follower (vdrv). An OTA holds a replica follower at the modulation mirror's gate voltage, so every vdrv settles at that voltage and the modulation devices copy the mirror.

## Design changes against the plan

The cells follow the plan in "blue-ladder architecture", with the changes below. Each has a note in `doc/failures/` with the run that led to it.

| Cell | Change | Reason |
|---|---|---|
| mcml_gate | single-level gate: the true legs of both inputs in parallel against a two-high stack of the complements, no level shift | a two-level gate made X and Z glitch on transitions that change both bits, and a gate against a fixed reference had unequal edges |
| cml2cmos, drive_inv | the drive inverter is a cell of its own, fed by complementary full-swing outputs of a rail-to-rail converter | edge balance of the converter and sizing of the drive are set apart |
| out_core | modulation device 150 um, followers 4 x 100 um at 0.5 mA, 90 pF of MIM on each vdrv, 33 pF on vg_bias, cascodes 400 um | vg_fol headroom at ss, the gate charge taken from vdrv at each turn-on, the slices' kicks on vg_bias, and the out load |
| bias_dac | cascoded PMOS legs, vcasc from an open-loop g5v0d10v5 follower on a replica that sets the cascode source near 0.3 V | step accuracy over corners, vcasc impedance, headroom of the modulation devices at ss |

## Results

Every figure below is from the schematic (kit devices with junction areas and estimated wire loads, no layout), from one run of `signoff run signoff/blue_ladder.toml` on this tree at codes 1010 (10 mA bias, 2.0 mA per level). The specification's rows are locked in `signoff/blue_ladder.limits.toml`. Open rows are listed in `signoff/pending` with their best figures and reasons, and that run ends SIGNOFF OPEN.

| Row | Limit | tt_1v80_27C | ss_1v62_0C | ff_1v98_85C |
|---|---|---|---|---|
| Symbol errors, PRBS7 at 2.5 Gbaud | 0 | 0 | 0 | 0 |
| Lower eye | at least 0.5 UI | 0.75 | 0.75 | 0.715 |
| Middle eye | at least 0.5 UI | 0.83 | 0.625 | 0.825 |
| Upper eye | at least 0.5 UI | 0.695 | 0.45 (open) | 0.76 |
| Settled levels in the PRBS7 run | | 10.05, 11.85, 13.63, 15.25 mA | 10.02, 11.80, 13.54, 15.15 mA | 10.19, 12.05, 13.90, 15.56 mA |
| Level-step ratio | at least 0.90 | 0.989 | 0.978 | 0.985 |
| Level-step ratio, worst of 30 mismatch samples | at least 0.85 | 0.931 | | |
| Smallest and largest step | 1.8 to 2.2 mA | 1.90 to 1.92 | 1.85 to 1.89 | 1.97 to 2.00 |
| Switched-device current at the lowest symbol | at most 20 uA | | | 0.0002 |
| Power from 1.8 V | at most 32 mW | 16.8 | 14.5 | 19.9 |
| Current from the 3.3 V rail | | 13.2 mA | 13.0 mA | 13.5 mA |
| Highest 1.8 V drain under the cascodes | at most 1.98 V | 0.40 | 0.34 | 0.45 |
| Replica loop phase margin | at least 45 deg | 107 | 117 | 96 |
| Output noise to 2.5 GHz, top level (stretch) | at most 20 uA | 10.0 | 9.0 | 10.3 |

The power at ss and ff and the 3.3 V rail current carry no row and are printed by the prbs bench. The model, the drawn core and its extraction are not built yet, so no figure here comes from an extracted layout or the model. The noise figures are estimates from `.noise` at each static level, since ngspice has no periodic noise analysis. With both codes at 1111, `make sim MOD=1111 BIAS=1111` gives no symbol error, eyes of 0.71, 0.79 and 0.645 UI and a top level of 18.4 mA at typical, an operating point that no row holds.

## Getting started

On a fresh machine of this kind (ngspice, xschem, signoff and the SKY130 kit under `$PDK_ROOT` are installed), run the whole driver at typical:

    python3 -m pip install numpy scipy matplotlib pytest && make sim

It prints the three horizontal eye openings, the settled level currents, the 1.8 V power and the 3.3 V rail current. `make sim CORNER=ss_1v62_0C MOD=1010 BIAS=1010` runs one corner and one code pair, `make corners` runs every corner, `make mc` runs the fixed-seed mismatch run of the levels bench and prints the worst level-step ratio and each slice's vdrv offset, and `make levels` runs the static levels bench.

To run the tests and the sign-off, as CI does:

    make check

`make check` netlists every cell from its schematic, runs the pytest suite, prints `signoff/pending` and runs `signoff run` on each configuration in `signoff/`. `.ci/run` installs the Python packages and calls it.

## Sign-off

The project needs `signoff`, the sign-off command of this workplace (`signoff help`). It simulates the benches at the three corners and the mismatch run, and holds each figure to the locked rows. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

## Contents

| Path | What it holds |
|---|---|
| `xschem/` | the leaf cells as xschem schematics, the reason for each size beside the device |
| `spice/blue_ladder.spice` | the hand-written top level, with estimated wire loads |
| `bench/` | plain ngspice benches, the VCSEL and package model (`harness.spice`) and the generated PRBS7 stimulus |
| `blue_ladder/` | the PRBS generator, the stimulus writer, the eye measurement and the mismatch summary (Python) |
| `tests/` | pytest tests, with inputs the project writes in `tests/cases/` |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | the design review table and a note on each design failure met so far |

Python 3.11 with numpy, scipy, matplotlib and pytest, all from PyPI.
