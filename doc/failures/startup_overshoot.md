# VCSEL current overshoot at start-up

The powerup bench shows the driver settling within 3.5 us in both supply orders at every corner, but the VCSEL current passes well above its settled top-symbol level on the way (`signoff run signoff/blue_ladder.toml`, powerup bench, extracted core):

| Corner | vdd first | vanode first | Settled |
|---|---|---|---|
| tt_1v80_27C | 26.2 mA | 23.3 mA | 16.22 mA |
| ss_1v62_0C | 23.4 mA | 17.9 mA | 16.07 mA |
| ff_1v98_85C | 28.5 mA | 22.0 mA | 16.45 mA |

## Cause

In the tt run with vdd first, vg_bias sits at 1.73 to 1.79 V while vanode is off. After vanode rises at 2.2 us, vcasc follows its RC in bias_dac and reaches 0.86 V at 3.4 us, when the current jumps: the bias-split devices conduct at a gate voltage near vdd until vg_bias falls back to its operating point of 0.83 V, over the next 1.5 us. With vanode first the spike is about 0.1 us wide; its cause was not traced.

## Status

No row of the specification bounds the current during start-up, and no fix has been tried. A system that powers the VCSEL rail last, or enables it after 5 us, avoids the peak. A fix in the circuit would clamp vg_bias while vanode is low, or discharge it when the cascodes have no headroom.
