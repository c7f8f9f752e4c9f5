# Misses at the crossings

`make crossings` ran each block's shortest bench once at the three crossings of the specified ranges, with the passives against the transistors and out_core extracted. The first run (on 951ce69) found no block that stopped working: every PRBS7 run decoded every symbol and every eye stayed at 0.55 UI or more. The rerun on 384df86, with tx_hold, the new drive and the balanced encoder, still decodes every symbol, but the lower eye at ss_1v62_85C_rclow falls to 0.4825 UI. The rows missed there are listed below with their causes, read from the runs that doc/crossings.md names and from diagnostic runs at the same corners with only the resistor and capacitor corner swapped (not kept). Each stays listed in signoff/pending.

| Row | Crossing | Figure on 951ce69 | Figure on 384df86 | Limit | Block |
|---|---|---|---|---|---|
| eye_lower | ss_1v62_85C_rclow | 0.5725 UI | 0.4825 UI | at least 0.5 UI | bias_dac |
| step_ratio | ss_1v62_85C_rclow | 0.927 | 0.887 | at least 0.90 | bias_dac |
| mod_step_low | ss_1v62_85C_rclow | 1.835 mA | 1.729 mA | at least 1.8 mA | bias_dac |
| cascode_headroom | ss_1v62_85C_rclow | 0.233 V | 0.176 V | at least 0.25 V | bias_dac |
| out_load | ss_1v62_85C_rclow, ff_1v62_85C_rchigh | 1.334, 1.980 pF | 1.083, 1.894 pF | at most 1.0 pF | out_core |
| slice_skew | ss_1v62_85C_rclow, ff_1v62_85C_rchigh | 28.8, 36.9 ps | 7.1 (met), 21.9 ps | at most 15 ps | out_core |
| slice_turn_on_off | ff_1v98_0C_rchigh | 34.9 ps | 27.6 ps | at most 25 ps | cml2cmos, drive_inv |

## Causes

- **eye_lower, step_ratio and mod_step_low (new on 384df86).** The vcasc generator now takes its replica current from iref instead of the mirror lines, so that it stays up while disabled. At ss_1v62_85C_rclow vcasc then sits lower than before, the cascode source falls from 0.233 to 0.176 V, the modulation devices enter triode at the top symbol, the smallest step falls to 1.73 mA and the lower eye to 0.4825 UI. The levels bench at that crossing with an uncascoded copy of iref in the replica leg (scratch copies with 9.6 and 10.2 um, not kept) gave 0.159 and 0.187 V, so the copy's cascode is not the cause. Not mended.
- **cascode_headroom.** vcasc is set open loop from the drop across a res_high_po resistor in bias_dac, so low resistors lower the cascode source. The resistor corner paces it, not temperature: the same crossing with high resistors gives 0.275 V, and ss_1v62_0C with low resistors gives 0.211 V.
- **out_load.** At 1.62 V out sits at 0.61 to 0.62 V, and at 85 C the cascode's Vdsat rises to 0.265 V. The cascodes run at the edge of triode, where out takes on the capacitance of the cs nodes. It is the cause of the open out_load row at ss_1v62_0C, made worse.
- **slice_skew.** With the balanced encoder the spread at ss_1v62_85C_rclow is 7.1 ps. At ff and 1.62 V the X and Z gates reach half vdrv within 1 ps of each other, but the current crosses mid-step 27 ps later on Z's step, the top one, where the cascodes sit in triode.
- **slice_turn_on_off.** At 0 C the converter's output rises 17 ps later against its fall than at 85 C, and the drive adds 12 ps, so turn-on trails turn-off (first run; the rerun reads 27.6 ps and was not analysed again).

Two figures of that run are not the blocks' own. core_load takes its top-symbol biases from the supply alone, so at the 1.62 V crossings it applies those of ss_1v62_0C and drives 25 mA through the slices at ff: its 1.43 and 1.68 pF are not valid there, and out_load on the whole driver is. The row mod_code_1111_low, set at tt only, reads 1.97 and 2.20 mA at the 1.62 V crossings on 384df86 (2.13 and 2.18 mA before), the top step compressed by the same triode cascodes.

## Rerun on 1045747

`make crossings` on 1045747 (casc_ref with its output leg on the anode rail, the drive's gate resistor of attempt 3 of drive_stress, the hold held through a fast ramp) reads the following against 384df86.

| Row | Crossing | Figure on 384df86 | Figure on 1045747 | Limit |
|---|---|---|---|---|
| eye_lower | ss_1v62_85C_rclow | 0.4825 UI | 0.55 UI, met | at least 0.5 UI |
| eye_upper | ss_1v62_85C_rclow | 0.63 UI | 0.5275 UI, met | at least 0.5 UI |
| step_ratio | ss_1v62_85C_rclow | 0.887 | 0.9518, met | at least 0.90 |
| mod_step_low | ss_1v62_85C_rclow | 1.729 mA | 1.888 mA, met | at least 1.8 mA |
| cascode_headroom | ss_1v62_85C_rclow | 0.176 V | 0.269 V, met | at least 0.25 V |
| slice_skew | ff_1v62_85C_rchigh | 21.9 ps | 9.888 ps, met | at most 15 ps |
| out_load | ss_1v62_85C_rclow, ff_1v62_85C_rchigh | 1.083, 1.894 pF | 1.543, 1.462 pF | at most 1.0 pF |
| slice_turn_on_off | ff_1v98_0C_rchigh | 27.6 ps | 31.87 ps | at most 25 ps |
| drive_stress | ff_1v98_0C_rchigh | not run | 2.044 V | at most 1.98 V |

Every binding row of the prbs and levels benches is met at ss_1v62_85C_rclow, with a cascode margin of 0.092 V and a hold margin of 117 mV. The lower eye, the steps and the cascode source follow casc_ref (note "Cascode source at the low-resistor crossing", note "casc_ref's vdd current while disabled, and its spread over process"); the upper eye there fell to 0.5275 UI with the cascode source 0.093 V higher than on 384df86. It follows the cascode's margin at the top symbol: in scratch runs of earlier casc_ref sizes it read 0.495 UI at a margin of 0.048 V and 0.5 UI at 0.062 V.

out_load rose at ss_1v62_85C_rclow for the same reason. slice_turn_on_off rose by 4.2 ps at ff_1v98_0C_rchigh with the drive's gate resistor: a scratch copy of that run folder with the drive as it was before attempt 3 reads 27.64 ps. drive_stress, a row added since 384df86, misses at ff_1v98_0C_rchigh as it does at ff_1v98_85C, where it is recorded out of reach. These three stay listed in signoff/pending, with out_load and core_out_load, whose rows are recorded out of reach at the corners.
