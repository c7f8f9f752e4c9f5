Design review
=============

The plan was reviewed before design work by reviewers who had no part in it, working concrete
cases through it at the worst corner. A second set of cases was later found by reading the plan
and the specification. The first circuit was then reviewed from its netlists and waveforms, with
ideal stand-ins to measure each block's share of a miss, and the plan for the drawn core and the
model was reviewed against the circuit as built. The drawn core, the model and the datasheet
were then reviewed from a clean clone's runs, and the plan for disable and the equaliser against
the circuit as built. The table keeps every finding, its fix and the
bench or run that covers it. Bench names are those of ``signoff/blue_ladder.toml``. Project rows are the ones that the
project's own configuration adds to the locked ones.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - A cascode gate near 1.1 V leaves the nfet_g5v0d10v5 cascode source near 0 V at every
       corner, so the modulation and bias-split devices run in triode.
     - high
     - vcasc is generated from vanode by a diode-connected g5v0d10v5 at the on-slice density on a
       kit resistor that drops 0.25 V, so it tracks the cascode threshold (about 1.4 V).
     - levels figure vcs_min_v, project row cascode_headroom (at least 0.25 V) at every corner
   * - At ss_1v62_0C an lvt follower with its body at vss needs vg_fol above the OTA's range,
       the loop rails and the modulation current collapses.
     - high
     - Followers share one isolated p-well on the replica source, the modulation device runs at
       0.12 to 0.18 V of overdrive, and the OTA output reaches within 0.1 V of vdd.
     - levels figures vfol_margin_v and vdrv_error_mv, project row follower_headroom, locked row
       replica_stability (replica_loop bench)
   * - A plain pfet_01v8 pull-up from vdrv (0.77 V threshold at ss and 0 C) makes turn-on lag
       turn-off by about 50 ps.
     - high
     - The drive inverter (its own cell, drive_inv) pulls up through a pfet_01v8_lvt with its
       n-well on vdrv, helped by an nfet_01v8_lvt driven at full swing.
     - project row slice_turn_on_off (slice_edges bench, at most 25 ps) at every corner
   * - A one-Vgs source-follower level shift starves the tails at ss_1v62_0C and shifts too little
       at ff_1v98_85C.
     - high
     - The encoder gates are single-level (true legs in parallel against a stack of the
       complements), so they need no level shift. The converter's level shift is a compensated
       resistive divider to vss, which scales with vdd, into an lvt pair.
     - project rows front_end_tail_margin (at least 50 mV) and converter_low_level (at most 0.4 of
       vdd) on the front_end bench at every corner
   * - The mismatch budget left out the drive followers, and fingers written with m share one
       draw.
     - high
     - Followers have 60 um2 of gate, sinks are at L 0.5 um, and every unit finger of out_core is
       its own instance, in the schematic and in the drawn core.
     - locked row step_ratio_mismatch (30 samples, on the extracted core), ``make mc`` prints each
       slice's vdrv offset; the extraction of out_core keeps one device per finger (132 devices,
       counted in build/extracted/out_core.spice)
   * - Wide cascodes load out with 1.1 to 1.5 pF.
     - medium
     - Cascodes of W 400 um at about 0.35 V of overdrive, with vcasc from a replica at the same
       density, and the out pole counted in the eye budget.
     - project row out_load (out_load bench, the whole driver at the top symbol, at most 1.0 pF
       with the pad) and row core_out_load of ``signoff/out_core.toml`` (the extracted core
       alone), both at every corner and both open at ss_1v62_0C, and the locked eye rows
   * - Reference legs at their own density sit about 0.1 V above the on-slice cascode source, and
       the bias-split device loses Vds when its slice turns on.
     - medium
     - The modulation reference stack is a scaled copy of an on slice, bias-split copy included,
       and the bias reference stack a scaled copy of an off slice, each under a scaled cascode.
       The bias-split devices are at L 0.5 um.
     - locked rows mod_step_low and mod_step_high; levels prints the slice and reference
       cascode sources (vcs_x_v, vcs_off_v, vcs_mod_ref_v, vcs_bias_ref_v)
   * - Capacitance-only extraction hides the resistance of the modulation return.
     - medium
     - Each slice returns to vssm on a strap of its own, and the layout script prints each
       strap's resistance.
     - ``make draw`` prints 0.43 to 0.49 ohm for the three straps and 0.006 ohm for the shared
       part; locked row step_ratio on the extracted core
   * - An off-current of a few nA printed in uA looks like a unit error.
     - medium
     - The levels bench lists switched_l0_ua under as_printed and prints its magnitude.
     - locked row switched_off_current at ff_1v98_85C
   * - Codes 1111 and 1111 together put out at 0.58 V at typical.
     - low
     - Kept as a typical-only operating point, not a row.
     - ``make sim MOD=1111 BIAS=1111``
   * - The power budget left out the inverters' switching and the bench reference.
     - low
     - Budget corrected to 10.8 mA.
     - locked row power_1v8
   * - The headroom sum left out the anode bond wire.
     - low
     - Both bond wires are in every bench (bench/harness.spice).
     - levels figure vcs_min_v; eye rows at ss_1v62_0C
   * - With fixed reference cascodes the modulation reference matches the on-slice density at one
       ratio of bias to modulation only. At bias 0000 it falls into triode and the steps come out
       about 10% high (14% at modulation 1111).
     - medium
     - The modulation reference stack carries a scaled bias-split device gated by vg_bias with its
       current supplied, under a cascode scaled like the slice's.
     - project rows mod_step_bias0000_low and mod_step_bias0000_high (bias 0000 with modulation
       1010 and 1111), levels bench
   * - No bench is tied to the extracted core, so the rows that the specification holds on the
       extracted core could pass on the schematic.
     - high
     - out_core has its layout key in ``signoff/blue_ladder.toml``, so every bench simulates the
       netlist extracted in the same run, and a missing layout fails the run.
     - ``signoff run signoff/blue_ladder.toml`` (every bench, the model bench included, simulates
       the extraction; ``make check`` reads the netlist, since signoff labels the rows "schematic")
   * - With each vdrv forced ideal the upper eye at ss_1v62_0C rose from 0.45 to only 0.49 UI:
       the 90 pF on each vdrv was not the lever.
     - high
     - Each block's share was measured with ideal stand-ins (note "Upper eye short at ss"); the
       drive was changed first, and the decoupling is 45 pF, sized from the measured 65 fC a
       turn-on takes and the follower's 13 mS.
     - locked eye rows at every corner; levels figure vdrv_dip_mv
   * - The gate edge, not the output stage, sets the eye: an 80 ps gate ramp turns the current
       on late and off early, and a slow landing on vdrv leaves the level short.
     - high
     - The follower drive: the helper is an lvt follower in an isolated p-well, a 50 uA sink holds
       the gate through both edges so both cross at one level of the helper's gate drive, and the
       slices are lvt fingers with 0.4 of the old gate charge.
     - locked eye rows at every corner on the extracted core; project row slice_turn_on_off
   * - Turn-on lagged turn-off by 52 ps at ss_1v62_0C, and X, Y and Z differed by 22 ps at every
       corner.
     - medium
     - The follower drive balances the edges (12 ps at ss on the schematic). Y is encoded on the b
       pair; the spread that remains is Z's turn-off, from the encoder cell's swapped outputs.
     - project rows slice_turn_on_off and slice_skew (slice_skew open after three recorded
       attempts, note "Spread of the X, Y and Z slice delays")
   * - Levels are read settled, while the top step at mid-symbol in the PRBS7 run is shorter.
     - medium
     - Counted by the eye rows; the model carries it as inter-symbol interference.
     - locked eye rows; locked row model_agreement, whose model fits each transition and the shift
       of an edge that ends a one-symbol run
   * - Start-up was checked only by operating points.
     - medium
     - A power-up bench in both supply orders with a defined input, on the extracted core.
     - project rows powerup_time and powerup_stress at every corner in both orders (powerup_stress
       open at ff_1v98_85C, note "Drive nodes above vdd at ff")
   * - The VCSEL model conducts 100 uA in reverse and would mask a power-up fault.
     - low
     - A one-way diode with 1 nA of reverse leakage and the same forward drop (bench/harness.spice).
     - powerup bench, vanode first: out floats while vdd is off
   * - A model fitted from ideal gate ramps cannot agree with the whole chain within 0.05 UI.
     - high
     - Fit every PRBS7 transition from the whole chain on the extracted core, timed from the pins,
       and the shift of each edge that ends a one-symbol run; compare on the same symbol window
       with the model's jitter off.
     - locked row model_agreement (model bench at tt, 0.0325 UI in the run of the README)
   * - A layout that exists only after ``make layout`` fails CI on a clean clone, is signed off
       stale after an edit of the script, and leaves a planted layout fault uncaught.
     - high
     - ``make draw`` builds build/layout/out_core.gds from layout/out_core.tcl and the out_core
       schematic and is a prerequisite of check, sim, corners, levels, mc and signoff;
       ``VIEW=schematic`` passes --schematic.
     - .ci/run on a clean clone; the layout fault tests/faults/row_pattern_slip.patch, entered in
       ``signoff/out_core.toml`` against lvs
   * - out_load was measured at 0.8 V with one slice on and tt bias voltages, while the eye is
       limited at ss with all three slices on and out near 0.63 V; the drawn metal adds about
       0.15 pF.
     - high
     - out_load runs the whole driver at the top symbol at each corner; the schematic carried a
       0.15 pF metal allowance until the core was drawn.
     - project row out_load and row core_out_load of ``signoff/out_core.toml`` at every corner
       (open at ss_1v62_0C, note "Cathode capacitance at the top symbol")
   * - One planted circuit fault where the specification asks for two, one of which must move a
       model figure.
     - high
     - A circuit fault in the drive (tests/faults/helper_body_on_vss.patch) against
       slice_turn_on_off; the second, the helper drawn 10 um wide instead of 100 um
       (tests/faults/helper_width_slip.patch), against the project row model_eye_prbs15.
     - ``signoff run signoff/blue_ladder.toml`` (faults)
   * - The corners and the drawn core did not fit one piece of work with power-up, the VCSEL
       model and the crossings.
     - medium
     - Power-up, the VCSEL model's reverse current and the crossings move to the model's work.
     - powerup bench and rows; the VCSEL model in bench/harness.spice; ``make crossings``
       (doc/crossings.md, misses listed in signoff/pending)
   * - The datasheet cannot take its schematic column from a run that simulates the extraction,
       and a supply sensitivity at vdd plus and minus 5% leaves the specified range.
     - medium
     - Schematic figures from ``signoff sim --schematic``; supply sensitivity with vdd moved toward
       the other end of 1.62 to 1.98 V and vanode by 5%.
     - ``make datasheet`` (schematic column from ``signoff sim --schematic``); the model bench
       moves vdd from 1.8 to 1.71 V at tt and vanode from 3.3 to 3.135 V
   * - The superposed settled responses put an edge that ends a one-symbol run 15 to 20 ps later
       than the transistors do, so the model's lower eye read 0.05 UI wider.
     - high
     - The transitions run adds a one-symbol pulse to each level from each settled level, and the
       model shifts such edges by the fitted amount (note "Model eyes against the transistors").
     - locked row model_agreement (model bench at tt)
   * - drive_b, nw1, nor_mid and drive_s of every drive_inv rise 0.02 to 0.12 V above vdd at each
       turn-on, 2.098 V at ff_1v98_85C, since the helper's and the pull-up's gate-drain charge
       reaches nodes held only by a pfet.
     - medium
     - The sink switch is 1 um instead of 8 um, the three-stage delay is one inverter into a MOS
       load, and the NAND's delayed-input pfet is 24 um, so that the fast edges no longer land on
       nodes held by small pfets: 2.009 and 2.014 V at ff (``signoff run --release`` on 384df86). Six recorded attempts; nor_mid, drive_b
       and drive_s still rise 20 to 30 mV above vdd, so the row stays open (note "Drive nodes
       above vdd at ff").
     - project row powerup_stress (open at ff_1v98_85C); slice_edges figure drive_max_v at ff
   * - At the crossings of 1.62 V and 85 C, and of 1.98 V and 0 C, with the passives against the
       transistors, the cascode source, the capacitance on out, the slice spread and the turn-on
       balance miss their rows.
     - medium
     - Listed, not mended (note "Misses at the crossings"); no block stops working there.
     - ``make crossings`` (doc/crossings.md), listed in signoff/pending
   * - With vdd up first, the VCSEL current peaks at 26.2 mA at tt and 28.5 mA at ff for about
       1 us against 16.2 to 16.5 mA settled, since vg_bias sits near vdd while vanode is off.
     - high
     - tx_hold holds the macro disabled until vdd is up and vcasc is within its reference, and the
       mirror lines are held at vss while disabled and released from below at a rate set by the
       reference (note "VCSEL current overshoot at start-up").
     - project rows startup_peak (powerup bench, both supply orders) and release_peak (disable
       bench), at most 1.1 times the settled level at every corner; planted fault
       tests/faults/hold_skips_vcasc.patch against release_peak
   * - There is no way to hold the laser off.
     - high
     - tx_disable, high disables, with a weak pull-up so that an open pin disables; the bias and
       modulation lines, the tails of the buffers, gates and converters, and the follower gates are
       held at vss, and each converter holds its bit low.
     - project rows disabled_vcsel_current, disabled_vdd_current, disable_time and enable_time
       (disable bench) at every corner; tests/test_disable.py
   * - Holding vg_bias and vg_mod at vss starves the vcasc generator, whose replica current flows
       through copies gated by those lines: vcasc falls by about 0.5 V, and a detector that waits
       for the cascode source would never release.
     - high
     - The generator takes its replica leg and its follower sink from cascoded copies of the iref
       diode, independent of the mirror lines and the codes; the hold compares vcasc with a
       scaled cascode replica 90 to 130 mV under it and then waits for it to settle (note
       "Power-on hold detectors").
     - project row release_vcasc (vcasc at each release within 50 mV of its settled value) at
       every corner; levels row cascode_headroom
   * - The 1.0 pF budget on out and the 0.25 V cascode-source budget cannot both hold with a
       thick-oxide cascode on a 0.63 V cathode.
     - medium
     - Recorded out of reach with the three attempts and the analysis (doc/attempts/out_load_1.md
       to out_load_3.md); the eyes, which carry the real cost, are met.
     - project rows out_load and core_out_load with out_of_reach
   * - Z turns off 10 to 20 ps after X (16.5 to 17.6 ps at the corners, 28.8 and 36.9 ps at two
       crossings), since the encoder's two stacks were 1.5 times as strong as one leg and the
       buffers' complement outputs carried three times the gate of their true outputs.
     - medium
     - The stack devices are as wide as one leg, so that each gate's two sides switch alike and
       the buffer loads are nearer equal (note "Spread of the X, Y and Z slice delays").
     - project row slice_skew at every corner; ``make crossings`` (doc/crossings.md)
   * - At mid-symbol in the PRBS run at ss the step ratio is 0.88 against 0.97 settled, since the
       top step has not settled within a symbol.
     - low
     - No row; the delayed-tap equaliser is the lever.
     - the datasheet's table of PRBS mid-symbol levels
   * - The datasheet generator is 1.3k lines with a 169-line build function, and the model fit
       reads its files through the model bench.
     - low
     - The generator keeps the sections and plots (about 900 lines) and its runs move to
       blue_ladder/datasheet_runs.py; the file readers sit in blue_ladder/readers.py, below the fit
       and the model bench.
     - none (style); tests/test_readers.py checks the import order
   * - The cascode-source target was a fixed current from iref across a res_high_po resistor, so
       it followed the resistor corner. At ss_1v62_85C_rclow the cascode source was 0.176 V, the
       step ratio 0.887, the smallest step 1.729 mA and the lower eye 0.4825 UI.
     - high
     - casc_ref makes the target as Vgs over R of a matched resistor pair, and bias_dac's replica
       sits on it with a sink that returns its own current. The replica runs at the slice's Vds,
       and the followers have their p-wells on their sources, so that the chain keeps its
       current at 3.135 V (note "Cascode source at the low-resistor crossing").
     - project rows cascode_headroom and cascode_margin, the step and eye rows at every corner;
       ``make crossings`` at ss_1v62_85C_rclow (doc/crossings.md)
   * - A target that follows a device's overdrive grows by about 1.2 from 0 to 85 C and cannot
       stay between 0.25 V and about 0.295 V at 1.62 V and 85 C; a self-biased current has a
       zero-current state.
     - high
     - casc_ref's Vgs device runs near weak inversion, where its Vgs moves little with
       temperature and process, and a weak start-up leaves the zero-current state. Its output
       leg runs from the anode rail, so that the reference stays up while disabled within the
       vdd current row, and its resistors are drawn from one unit (note "casc_ref's vdd current
       while disabled, and its spread over process"). The levels bench prints the cascode's Vds
       less its Vdsat and the target.
     - levels figures casc_margin_v and vtarget_v at every corner and crossing; project row
       target_start in both supply orders, target_disabled from the disabled state, and
       disabled_vdd_current at both symbols
   * - The disable bench held only the top symbol. Held at the lowest symbol the enable time was
       2.48, 3.01 and 1.98 us at tt, ss and ff, since the modulation reference takes the whole
       on-slice current while vg_bias rises.
     - medium
     - The disable bench runs at the lowest and at the top symbol, and the README and datasheet
       give the larger enable time (note "Slow lowest symbol after a release").
     - project rows enable_time, release_peak, disabled_vcsel_current and release_vcasc at both
       symbols and every corner
   * - Drive nodes rise above 1.98 V at every edge in operation at ff (2.0614 V on xon at a
       turn-off), and no row held it.
     - medium
     - Three attempts aimed at the turn-off kicks (note "Drive nodes above vdd at ff").
     - project row drive_stress on the slice_edges bench at every corner
   * - powerup_stress stood at 2.014 V with vanode first, on tx_hold's tx_enable and vdd_ok at the
       end of the vdd ramp.
     - low
     - The hold's NAND takes casc_ready at the top of its stack, so that its fall lifts no
       channel under a held gate (note "Hold inputs kicked above vdd at power-up"). The row
       is recorded out of reach with the six attempts on the drive's kicks.
     - project row powerup_stress with its out_of_reach record
   * - Found in the design while tracing powerup_stress: through the powerup bench's 100 ns vdd
       ramp the internal enable followed vdd from 0.55 to 0.89 V up, and dis rose only near the
       top of the ramp, since vdd_low, sense and the settling delay each started in the state
       that reads ready.
     - medium
     - Capacitors hold vdd_low and sense through a fast ramp, and the settling delay is reset
       while vdd_ok is low (note "Power-on hold open during a fast vdd ramp").
     - project row hold_through_ramp (powerup.en_ramp_v) in both supply orders at every corner
   * - With the equaliser on, the taps would copy the modulation device while vg_bias lags after a
       release, about 18 mA against 16 mA just after a rise to the top symbol.
     - medium
     - Open: the equaliser is not built yet (signoff/pending, row equaliser).
     - none yet
   * - The first release cannot be cut while the equaliser stands as a part not yet built, and the
       tap drives will add edges to the drive's stress rows.
     - medium
     - The release moves to the end of the equaliser's work; ``signoff run --release`` is run now
       and its verdicts are recorded.
     - ``signoff run --release`` on each configuration, recorded in the README
   * - At ff_1v98_85C 1.8 V devices saw up to 2.15 V across terminals: converters, follower
       gates after a release, bias_dac's off legs, drives.
     - medium
     - Divider capacitor, drv_ref release and keeper, leg parking; the rest listed.
     - project rows terminal_stress_*
   * - The README gave tx_disable's pull-up as about 2 uA (0.6 to 1.7 uA over the corners), and
       described slice_turn_on_off as one slice's delays.
     - low
     - Figure withdrawn; the row is described as slowest turn-on against slowest turn-off.
     - none (documents)
