# Hold inputs kicked above vdd at power-up

tx_hold forms dis as a NAND of tx_enable, vdd_ok and casc_ready, with three 1 um pfets in parallel and a stack of three nfets. Each input comes from an inverter whose pull-up is a 1 um pfet. In the powerup bench at ff_1v98_85C with vanode first (`signoff sim signoff/blue_ladder.toml powerup --corner ff_1v98_85C --at vanode_first=1`), tx_enable read 2.0137 V and vdd_ok 2.0133 V at 2.3012 us, 1.2 ns after the end of the vdd ramp, and set v18_max_v for that order. vdd is 1.98 V there, the same as the limit.

## Cause

At ff the hold is released for most of the vdd ramp and is asserted again at its end. The vdd detector reads ok from vdd of about 0.5 V, as the 20 um sense diode leaks more than its L = 10 um load at low vdd. The comparator reads ok because vcasc already stands at 0.90 V from the anode rail while vcasc_ref, with no iref, sits near 0.2 V. settle starts empty, so casc_ready is high. dis therefore falls at a vdd of about 0.7 V. Once iref is up, vcasc_ref passes vcasc (0.84 V) at 2.297 us, casc_ok falls, settle charges through Mclear, and casc_ready falls from 1.57 to 0.31 V between 2.3007 and 2.3012 us.

casc_ready drove the foot of the stack. As that device turned off, dis rose through Mnandpc (0.09 to 1.43 V in 0.5 ns) and pulled nand_a and nand_b to 1.3 V through the two devices above it, which were on with their gates at vdd. Their channels rode up under the gates. Mnandna's gate charge fell from 4.20 to 2.12 fC, and that charge went back into tx_enable, against 0.03 fC through the overlap of Mnandpa. tx_enable is held only by Mtxp (1 um, 411 uS at zero Vds, with Mtxn off), which carried 9.6 uA back into vdd at the peak. vdd_ok was lifted the same way through Mnandnb and is held only by Mokp. These figures come from a scratch copy of the run folder, cut at 2.4 us, with the charges and currents of the hold's devices saved. It read the same peaks as the run itself.

The same stack lifted vdd_ok to 1.9940 V in the disable bench at 0.205 us, where tx_enable rises while casc_ready is low and dis charges nand_a and nand_b through the top device. This was seen in a scratch copy of the ff disable run at reltol 1e-4, with the hold's nodes saved.

## Recorded attempts

Every attempt ran in scratch copies of the ff run folder with vanode first, cut at 2.4 us. The last column comes from the scratch copy of the ff disable run, cut at 12.1 us, which covers both tx_disable edges with the hold's inputs in different states.

| Attempt | tx_enable | vdd_ok | en | Disable bench |
|---|---|---|---|---|
| As drawn | 2.01367 | 2.01325 | 1.98603 | vdd_ok 1.99404, en 1.98688, casc_ready 1.98066 |
| 1. NAND nfets 0.5 um | 1.98915 | 1.98948 | 1.98685 | not run |
| 2. As 1, Mtxp and Mokp 2 um | 1.98447 | 1.98465 | 1.98684 | not run |
| 3. NAND nfets 0.42 um, Mtxp and Mokp 4 um | 1.98188 | 1.98199 | 1.98718 | not run |
| 4. casc_ready at the top of the stack | 1.98132 | 1.98081 | 1.98848 | not run |
| 5. As 4, top device 0.5 um | 1.98078 | 1.98075 | 1.98783 | casc_ready 1.98786, en 1.98558 |
| 6. As 5, Mreadyp 2 um (adopted) | 1.98072 | 1.98070 | 1.98715 | casc_ready 1.98385, en 1.98532, vdd_ok 1.98067 |
| 7. As 6, 0.24 pF of MIM on dis | 1.98014 | 1.98014 | 1.98239 | casc_ready 1.98091, en 1.98225 |

Narrower devices and stronger pull-ups scale the kick down but cannot remove it, since any kick at all is above the limit at ff. Attempt 7 slows dis to the point where the Miller kick into en also drops, but it adds a capacitor to a line that four other cells take, so it was not adopted.

## Fix

| Device | Before | After | Reason |
|---|---|---|---|
| Mnandna | gate tx_enable, 2 um | gate casc_ready, 0.5 um | casc_ready falls at full vdd at power-up, and at the top its fall lifts no channel under a held gate |
| Mnandnb | gate vdd_ok | gate tx_enable | a tx_enable fall now lifts only the top device |
| Mnandnc | gate casc_ready | gate vdd_ok | vdd_ok falls only with vdd, so the foot is never released at full vdd |
| Mreadyp | 1 um | 2 um | holds casc_ready at vdd when a tx_enable fall lifts the 0.5 um top device |

The stronger Mreadyp raises the switching point of the settle inverter, so the hold releases about 24 ns earlier at ff.

## Figures after

Each figure comes from `signoff sim signoff/blue_ladder.toml BENCH --corner CORNER` on the committed tree, with `--at vanode_first=N` for the powerup bench. The before figures of the disable bench were run at ff only.

| Figure | Before | After |
|---|---|---|
| powerup v18_max_v at ff, vanode first | 2.0137 V (tx_enable) | 2.0094 V (nor_mid of the X drive) |
| powerup v18_max_v at ff, vdd first | 2.0091 V (nor_mid of the Y drive) | 2.0098 V (nor_mid of the X drive) |
| tx_enable and vdd_ok at ff, vanode first | 2.0137 and 2.0133 V | 1.9807 and 1.9807 V |
| powerup startup_us at ff, vanode first / vdd first | 1.2551 / 1.8818 | 1.2278 / 1.861 |
| powerup startup_peak_ratio at ff, both orders | 1.0316 | 1.0316 |
| powerup at ss, vanode first | not run | 1.7272 V, 1.5726 us, 1.0317 |
| disable at ff: vcsel uA, vdd uA, off us, on us, peak, vcasc mV | 0.07394, 61.56, 0.004171, 0.5320, 1.0316, 2.223 | 0.07398, 61.60, 0.004247, 0.5366, 1.0316, 2.279 |
| disable at tt, same figures | not run | 0.05891, 33.24, 0.004849, 0.5585, 1.0369, 3.114 |
| disable at ss, same figures | not run | 0.05772, 25.56, 0.007081, 0.6341, 1.0317, 6.947 |

The vdd-first figure moved with the release, which now comes 24 ns earlier, and with it the drive turn-ons that set the figure.

After the change, 62 of the 183 nodes of 1.8 V devices exceed 1.98 V at ff in each order. Where a node repeats in the three slices (x, y and z) or the three converters, its peaks are given in that order.

| Cell | Node | vdd first (V) | vanode first (V) |
|---|---|---|---|
| drive_inv | nor_mid | 2.00982, 2.00704, 2.00843 | 2.00942, 2.00767, 2.00836 |
| drive_inv | drive_s | 2.00215, 1.99744, 2.00119 | 2.00157, 1.99952, 2.00080 |
| drive_inv | drive_b | 1.99986, 1.99996, 1.99993 | 1.99967, 1.99997, 2.00011 |
| drive_inv | nh1 | 1.99425, 1.99121, 1.99407 | 1.99417, 1.99317, 1.99400 |
| drive_inv | nw2 | 1.98110, 1.98105, 1.98111 | 1.98110, 1.98104, 1.98102 |
| drive_inv | drive_h | 1.98019 each | 1.98019 each |
| drive_inv | xon | 1.98001, 1.98001, 1.98000 | 1.98001, 1.98001, 1.98000 |
| cml2cmos | dvs | 1.99267 each | 1.99249 each |
| cml2cmos | inps, inns | 1.98101 each | 1.98102 each |
| cml2cmos | fa | 1.98012 each | 1.98042 each |
| drv_ref | n1 | 1.98969 | 1.98742 |
| tx_hold | compare | 1.98307 | 1.98146 |
| tx_hold | tx_enable | 1.98002 | 1.98072 |
| tx_hold | vdd_ok | 1.98002 | 1.98070 |
| tx_hold | settle | 1.98034 | 1.98033 |
| input_chain | x_p, x_n, y_p, y_n, z_p, z_n | 1.98019 each | 1.98019 each |
| input_chain | a_p, b_n | 1.98010, 1.98009 | 1.98021, 1.98017 |
| input_chain | a_n, b_p | 1.98001, 1.98000 | 1.98001, 1.98000 |
| bias_dac | pc, pa, dp0 | 1.98008, 1.98004, 1.98003 | 1.98008, 1.98004, 1.98001 |
| bias_dac | bias_2_n, mod_2_n, bias_0_n, mod_0_n | 1.98006, 1.98003, 1.98001, 1.98001 | 1.98006, 1.98003, 1.98001, 1.98001 |
| top level | en | 1.98000 | 1.98715 |
| top level | onb_x, onb_y, onb_z | 1.98093, 1.98104, 1.98080 | 1.98085, 1.98101, 1.98077 |
| top level | dis | 1.98001 | 1.98001 |
| top level | ina_p, inb_n (bench inputs) | 1.98001 each | 1.98001 each |

en is still lifted by the Miller charge of Menp and Menn as dis rises at the end of the vdd ramp. compare rises above vdd when the comparator's mirror node steps up by about 20 mV as the tail current arrives, since Mloadb is in triode with compare at vdd and its gate couples straight into it.

No drain of bias_dac's mirror legs exceeds 1.98 V in either order. The highest is dpMM2 at 1.97981 V, and during the vanode ramp they stay under 1.9542 V. The 1.9946 V of note "Drive nodes above vdd at ff" was read before bias_dac was given its disable switches and hold, and it was not traced here. bias_dac's highest nodes are now pc and pa, the gates of its PMOS cascode and master, which XMUC and XMUA hold at vdd while the macro is disabled. They rise by up to 0.08 mV when en turns those pfets off at the release.

## Not run

The disable bench before the change at tt and ss, the powerup bench at tt and at ss with vdd first, and every other bench are not run here. The disable bench prints no stress figure, so its kicks come from the scratch copies only. The hold's release during the vdd ramp, which makes the casc_ready edge at the end of it, is left as it is.
