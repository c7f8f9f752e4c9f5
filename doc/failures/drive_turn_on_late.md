# Drive turn-on lags turn-off

The slice_edges bench read turn-on 52 ps behind turn-off at ss_1v62_0C (26 ps at ff_1v98_85C) against the 25 ps budget. The modulation current follows the square of the gate overdrive, so turn-on crosses mid-current only when the gate is within about 50 mV of vdrv, and turn-off crosses it after the gate has fallen by that much. With a linear gate edge the gap is about 0.7 of the edge time, and at ss the edge was slowest where it mattered, in its landing on vdrv.

A scratch testbench of one converter, one drive inverter and one slice on an ideal vdrv (not committed) separated three causes:

- Turn-off was set by the helper's own gate-source capacitance: when its gate fell from vdd, it kicked the modulation gate down from 0.82 V to about 0.45 V before the pull-down acted, so the pull-down's size did not move turn-off at all.
- The converter's onb lags its on output by one inverter, 35 to 65 ps at ss (front_end figure on_onb_ps). The helper was driven from on and the pull-down from onb, so at turn-on the helper fought a pull-down that had not yet let go.
- Near vdrv at ss the helper has little overdrive, because its threshold rises with its source voltage (1.2 mS per 10 um at 30 mV below vdrv at ss against 5.8 mS at tt).

## Recorded attempts

Each figure is the slice_edges bench (signoff sim signoff/blue_ladder.toml slice_edges), on_off_ps at ss_1v62_0C, tt_1v80_27C and ff_1v98_85C.

1. A faster tapered drive (helper 80 um, pull-up 40 um, wider buffers) with the lvt slice: 96 ps at ss. Not adopted.
2. The follower drive: every signal comes from onb through one inverter, the helper is an lvt follower in an isolated p-well with its body on its source, and a 50 uA sink holds the modulation gate through both edges, so that the helper acts as a source follower on both edges and both cross at the same level of its gate drive. The sink is switched by a NAND of the input and a three-stage delay of it, so it engages as soon as a turn-off starts and lets go only after a turn-on has crossed. A NOR of the same signals switches a strong pull-down after turn-off, and the lvt pull-up lands the gate on vdrv once the sink has let go. 29 ps at ss, 1 ps at tt and 10 ps at ff.
3. The helper gate inverter widened from 32/16 to 48/24 um, so that the helper's gate passes the crossing level early in its swing at ss too: 12.4, 0.5 and 0.35 ps. Adopted. 40/20 um gave 22 ps at ss.

The slice_turn_on_off row is met at every corner on the schematic. The follower drive takes a vbn port for its sink and no longer uses the converter's on output.
