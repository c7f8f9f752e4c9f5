Design review
=============

The plan was reviewed before design work by reviewers who had no part in it, working concrete
cases through it at the worst corner. A second set of cases was later found by reading the plan
and the specification. The table keeps every finding, its fix and the bench or run that covers
it. Bench names are those of ``signoff/blue_ladder.toml``. Project rows are the ones that the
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
       its own instance.
     - locked row step_ratio_mismatch (30 samples), ``make mc`` prints each slice's vdrv offset
   * - Wide cascodes load out with 1.1 to 1.5 pF.
     - medium
     - Cascodes of W 400 um at about 0.35 V of overdrive, with vcasc from a replica at the same
       density, and the out pole counted in the eye budget.
     - project row out_load (out_load bench, at most 1.0 pF with the pad) at every corner, and
       the locked eye rows; the out capacitance of the extracted core is not measured yet (the
       core is not drawn)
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
     - not built yet: the drawn core (listed in signoff/pending)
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
     - Once out_core is drawn, prbs, levels (with its mismatch run) and the model take the netlist
       extracted in the same run, and fail when it is absent.
     - not built yet: the drawn core; until then every figure is marked schematic
