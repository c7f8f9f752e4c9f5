# VCSEL current overshoot at start-up

The powerup bench showed the driver settling within 3.5 us in both supply orders at every corner, but the VCSEL current passed well above its settled top-symbol level on the way (`signoff run signoff/blue_ladder.toml`, powerup bench, extracted core, before the power-on hold):

| Corner | vdd first | vanode first | Settled |
|---|---|---|---|
| tt_1v80_27C | 26.2 mA | 23.3 mA | 16.22 mA |
| ss_1v62_0C | 23.4 mA | 17.9 mA | 16.07 mA |
| ff_1v98_85C | 28.5 mA | 22.0 mA | 16.45 mA |

## Cause

With vdd first, vg_bias sat at 1.73 to 1.79 V while vanode was off, since the bias reference stack cannot conduct without its cascode. After vanode rose, vcasc followed its RC in bias_dac, and the bias-split devices conducted at a gate voltage near vdd until vg_bias fell back to its operating point of 0.83 V, over about 1.5 us. The vcasc generator drew its replica current through copies gated by vg_bias and vg_mod, so it could not be kept up while those lines were held low.

## Fix

The vcasc generator now takes its replica current (130 uA) and its follower sink (250 uA) from cascoded copies of the iref diode, independent of the mirror lines and the codes. tx_hold holds the internal disable until vdd is up and vcasc has passed a reference 90 to 130 mV under its working value, then waits 0.34 to 0.47 us (disable bench on 384df86). While disabled, the PMOS master of bias_dac is opened and its gates pulled to vdd, and vg_bias, vg_mod, vbn and their diode nodes are held at vss. On release the master's 50 uA slews the PMOS gates down, so the mirror lines rise at a rate that the reference sets and the current approaches its level from below.

The same powerup bench, on the schematic of every cell but out_core, now reads a peak of 1.037, 1.032 and 1.032 times the settled level at tt, ss and ff in both orders (`signoff sim signoff/blue_ladder.toml powerup --corner CORNER`), held by the project row startup_peak (at most 1.1).

In the first cut of the hold, each vdrv kept its charge while disabled. At a release with the top symbol held, every drive took its gate to that stale vdrv before the tails and the followers were biased, and the disable bench showed a 5.5 mA pulse about 0.3 us after tx_disable fell, before the current rose to its level. core_decap now holds each vdrv at vss while disabled, and the VCSEL current rises through 1 mA once after each release at tt (disable bench, `signoff sim signoff/blue_ladder.toml disable --corner tt_1v80_27C`).
