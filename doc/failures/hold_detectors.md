# Power-on hold detectors

tx_hold compares vcasc with a scaled replica of the cascode (vcasc_ref) and detects vdd with a pfet diode into an lvt nfet. Its first cuts failed in four ways, each seen with the disable bench (`signoff sim signoff/blue_ladder.toml disable --corner CORNER`) or with a DC sweep of tx_hold alone against the iref diode (scratch deck, not committed).

## Comparator loads

With pfet_01v8 loads of 2/1 um the comparator tripped 68 mV below vcasc_ref at tt. The plain pfet needs about 1.2 V of Vsg at 5 uA, so the load nodes sat at 0.58 V, under the pair's common source (0.85 V with the inputs near 1.4 V), and the pair ran reversed. lvt loads of 4/1 um keep the pair saturated at 1.62 V, and the trip sits 12 mV above vcasc_ref (the weak pull-up on the output).

## Copies of iref

The first replica leg and follower sink copied iref with a plain L = 2 um nfet on the iref node. The iref diode is self-cascoded, so its bottom device runs near triode and a plain copy carries much more than its ratio. vcasc rose from 1.489 to 1.537 V at tt. Every copy of iref now repeats the lvt cascode of the diode.

## Device bins

A pfet_01v8 and an nfet_01v8 of 0.42/20 um stopped the operating point at ss_1v62_0C (the kit's BSIM bin 41 gives Pclm below zero there). The weak devices are 0.42/10 um.

## Tracking and delay

The first vcasc_ref (a 0.75 um g5v0d10v5 on a narrow resistor) sat 69, 104 and 51 mV under vcasc at tt, ss and ff, and at ff the comparator released and dropped back each time the slices took their current, since vcasc moves by 2 to 14 mV between the disabled and enabled states. vcasc_ref now sits on a resistor of the generator's 1 um width, 90 to 130 mV under vcasc over the corners (DC sweeps of tx_hold alone against vcasc from the disable bench), and a 0.5 pF delay charged by about 1 uA holds the release until vcasc has settled. The first delay had its sense inverted and released the driver before vanode was up; the disable bench's first release, requested before the anode rail rises, caught it.

A version with 80 mV of hysteresis (the bottom 30 % of the resistor shorted once vcasc was up) defeated ngspice's source stepping in the levels, prbs, noise, slice_edges and out_load runs of `signoff run --release signoff/blue_ladder.toml`, so that their operating points came from the transient fallback. With the wider margin the hysteresis is not needed, and it was removed. Without it, `signoff sim` of the levels bench converges by source stepping at tt and ss and falls back at ff, but the whole sign-off run still falls back in those five benches at every corner. Scratch copies of the ff levels run converged by gmin stepping with en and dis driven from fixed sources into every cell that takes them, and with casc_ok tied high, but not with fixed sources into any one of bias_dac, drv_ref, input_chain or core_decap alone, nor with `.nodeset` guesses of the hold's nodes, more source or gmin steps, or a zero-ohm anode wire. Source stepping raises every source together, so the hold most likely switches from disabled to enabled partway up, and all the mirror lines, tails and vdrv switches change state in one step, from no VCSEL current to 16 mA, which the stepping does not follow. The fallback settles in the enabled state in every bench, and signoff notes it for each bench that uses it (open item op_fallback in signoff/pending).

## vdd detector

A plain pfet diode of 4/0.5 um into a plain nfet tripped at 1.72 V at tt and 1.84 V at ss, and an lvt pfet diode at under 0.8 V at tt. The plain pfet diode of 20/0.5 um into an lvt nfet trips at about 1.35, 1.5 and 1.05 V at tt, ss and ff (DC sweep of tx_hold alone), under the 1.62 V low end of the supply at ss.
