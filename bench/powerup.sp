blue_ladder power-up in both supply orders
.include ../spice/blue_ladder.spice
.include harness.spice
.param bias_code=10 mod_code=10 vanode_first=0

* top symbol held, AB = 10, 50 ohm legs referenced to the ramping vdd
* The low legs sit 0.4 V under vdd, so they dip to -0.4 V while vdd is under 0.4 V. They drive
* gates only.
vhigh input_high vdd 0
va_p input_high sa_p 0
va_n input_high sa_n 0.4
vb_p input_high sb_p 0.4
vb_n input_high sb_n 0
rsa_p sa_p ina_p 50
rsa_n sa_n ina_n 50
rsb_p sb_p inb_p 50
rsb_n sb_n inb_n 50

* supply order for the control section, 0 for vdd first and 1 for vanode first
vorder order 0 {vanode_first}

* VCSEL current
.save i(vknee)

* terminals of the 1.8 V devices
* These are every node that a thin-oxide nfet or pfet of the driver touches, with out_core as
* its extraction (`python3 -m blue_ladder.powerup --nodes RUN_FOLDER` lists them). The post
* script fails if one is missing. out, vanode, the anode-side nodes of bias_dac (pg, vb),
* the anode decoupling and drv_ref's zero node touch only g5v0d10v5 devices, MIM capacitors and
* poly resistors, and the VCSEL and package nodes are the harness's, so they are not saved.
.save bias_0 bias_1 bias_2 bias_3 ina_n ina_p
+ inb_n inb_p iref mod_0 mod_1 mod_2
+ mod_3 tx_disable vdd vssm xdut.cs_x xdut.cs_y
+ xdut.cs_z xdut.dis xdut.en xdut.gate_x xdut.gate_y xdut.gate_z
+ xdut.onb_x xdut.onb_y xdut.onb_z xdut.vbn xdut.vcasc xdut.vdrv_x
+ xdut.vdrv_y xdut.vdrv_z xdut.vg_bias xdut.vg_fol xdut.vg_mod xdut.vrep
+ xdut.vtarget xdut.xcref.b xdut.xcref.c1 xdut.xcref.d1 xdut.xcref.g xdut.xcref.st
+ xdut.xdac.bias_0_n xdut.xdac.bias_1_n xdut.xdac.bias_2_n xdut.xdac.bias_3_n xdut.xdac.d2 xdut.xdac.dcbb0
+ xdut.xdac.dcbb1 xdut.xdac.dcbb2 xdut.xdac.dcbb3 xdut.xdac.dcmb0 xdut.xdac.dcmb1 xdut.xdac.dcmb2
+ xdut.xdac.dcmb3 xdut.xdac.dcmm0 xdut.xdac.dcmm1 xdut.xdac.dcmm2 xdut.xdac.dcmm3 xdut.xdac.dp0
+ xdut.xdac.dpbb0 xdut.xdac.dpbb1 xdut.xdac.dpbb2 xdut.xdac.dpbb3 xdut.xdac.dpbf xdut.xdac.dpmb0
+ xdut.xdac.dpmb1 xdut.xdac.dpmb2 xdut.xdac.dpmb3 xdut.xdac.dpmf xdut.xdac.dpmm0 xdut.xdac.dpmm1
+ xdut.xdac.dpmm2 xdut.xdac.dpmm3 xdut.xdac.dpn xdut.xdac.mod_0_n xdut.xdac.mod_1_n xdut.xdac.mod_2_n
+ xdut.xdac.mod_3_n xdut.xdac.n2 xdut.xdac.nb xdut.xdac.ni xdut.xdac.nk xdut.xdac.nm
+ xdut.xdac.nrg xdut.xdac.pa xdut.xdac.pc xdut.xdac.sb xdut.xdac.sm xdut.xdac.sr
+ xdut.xdac.va xdut.xdac.vbn_d xdut.xdac.x2c xdut.xdrivex.drive_b xdut.xdrivex.drive_h xdut.xdrivex.drive_s
+ xdut.xdrivex.nand_mid xdut.xdrivex.nh1 xdut.xdrivex.nor_mid xdut.xdrivex.nw2 xdut.xdrivex.onb_p xdut.xdrivex.sink
+ xdut.xdrivex.xon xdut.xdrivey.drive_b xdut.xdrivey.drive_h xdut.xdrivey.drive_s xdut.xdrivey.nand_mid xdut.xdrivey.nh1
+ xdut.xdrivey.nor_mid xdut.xdrivey.nw2 xdut.xdrivey.onb_p xdut.xdrivey.sink xdut.xdrivey.xon xdut.xdrivez.drive_b
+ xdut.xdrivez.drive_h xdut.xdrivez.drive_s xdut.xdrivez.nand_mid xdut.xdrivez.nh1 xdut.xdrivez.nor_mid xdut.xdrivez.nw2
+ xdut.xdrivez.onb_p xdut.xdrivez.sink xdut.xdrivez.xon xdut.xhold.casc_ok xdut.xhold.casc_ready xdut.xhold.compare
+ xdut.xhold.mirror xdut.xhold.nand_a xdut.xhold.nand_b xdut.xhold.ref_bias xdut.xhold.ref_mid xdut.xhold.sense
+ xdut.xhold.settle xdut.xhold.settle_sink xdut.xhold.tail xdut.xhold.tail_mid xdut.xhold.tx_enable xdut.xhold.vcasc_ref
+ xdut.xhold.vdd_low xdut.xhold.vdd_ok xdut.xinput.a_n xdut.xinput.a_p xdut.xinput.b_n xdut.xinput.b_p
+ xdut.xinput.on_x xdut.xinput.on_y xdut.xinput.on_z xdut.xinput.x_n xdut.xinput.x_p xdut.xinput.xbufa.tail
+ xdut.xinput.xbufb.tail xdut.xinput.xconvx.dn xdut.xinput.xconvx.dp xdut.xinput.xconvx.dvs xdut.xinput.xconvx.fa xdut.xinput.xconvx.inns
+ xdut.xinput.xconvx.inps xdut.xinput.xconvx.nd xdut.xinput.xconvx.o xdut.xinput.xconvx.ts xdut.xinput.xconvy.dn xdut.xinput.xconvy.dp
+ xdut.xinput.xconvy.dvs xdut.xinput.xconvy.fa xdut.xinput.xconvy.inns xdut.xinput.xconvy.inps xdut.xinput.xconvy.nd xdut.xinput.xconvy.o
+ xdut.xinput.xconvy.ts xdut.xinput.xconvz.dn xdut.xinput.xconvz.dp xdut.xinput.xconvz.dvs xdut.xinput.xconvz.fa xdut.xinput.xconvz.inns
+ xdut.xinput.xconvz.inps xdut.xinput.xconvz.nd xdut.xinput.xconvz.o xdut.xinput.xconvz.ts xdut.xinput.xgatex.mid1 xdut.xinput.xgatex.mid2
+ xdut.xinput.xgatex.tail xdut.xinput.xgatey.mid1 xdut.xinput.xgatey.mid2 xdut.xinput.xgatey.tail xdut.xinput.xgatez.mid1 xdut.xinput.xgatez.mid2
+ xdut.xinput.xgatez.tail xdut.xinput.y_n xdut.xinput.y_p xdut.xinput.z_n xdut.xinput.z_p xdut.xref.n1
+ xdut.xref.na xdut.xref.tail

.control
set num_threads=1
option method=gear

* tighten reltol for the stress scan
* At the default, the drive inverters' first edges fall inside one time step and a floating node
* between two off pfets reads about 0.3 V high. At 1e-4 the peaks come within 6 mV of a run with
* a 20 ps step.
option reltol=1e-4

* ramp times, the later rail 2 us after the first
let vanode_first = @vorder[dc]
let first_start = 0.2u
let later_start = first_start + 2u
let ramp = 100n
let vdd_start = first_start + vanode_first*(later_start - first_start)
let vanode_start = later_start - vanode_first*(later_start - first_start)
let vdd_end = vdd_start + ramp
let vanode_end = vanode_start + ramp
let vdd_half = vdd_start + ramp/2

* ramp the harness supplies and the code pins with vdd
* The harness holds its sources at DC for every other bench, so they get their ramps here.
let vdd_final = @vsupply[dc]
let vanode_final = @vanodesupply[dc]
alter @vsupply[pwl] = [ 0 0 $&vdd_start 0 $&vdd_end $&vdd_final ]
alter @vanodesupply[pwl] = [ 0 0 $&vanode_start 0 $&vanode_end $&vanode_final ]
foreach pin vbias0 vbias1 vbias2 vbias3 vmod0 vmod1 vmod2 vmod3
  let level = @{$pin}[dc]
  alter @{$pin}[pwl] = [ 0 0 $&vdd_start 0 $&vdd_end $&level ]
end

* switch the reference on over the upper half of the vdd ramp
* The harness's ideal 100 uA source would push iref to about 1 V while vdd is still at 0 V. A
* reference supplied from vdd has no output current until vdd gives it headroom.
let iref_final = @iref[dc]
alter @iref[pwl] = [ 0 0 $&vdd_half 0 $&vdd_end $&iref_final ]

tran 1n 16u 0 5n

* write the saved nodes for the stress scan, and the VCSEL current for the datasheet
set filetype=ascii
write powerup.raw
let ivcsel = i(vknee)
set wr_singlescale
set wr_vecnames
wrdata startup.txt ivcsel

* final level from two late windows
* They start 10.8 us after the later ramp, so that a start-up of up to 10.8 us can be shown
* settled.
let level_early = -1
let level_late = -1
meas tran level_early avg i(vknee) from=13u to=14.5u
meas tran level_late avg i(vknee) from=14.5u to=16u

* start-up from the later ramp to the last sample outside 5 % of the final level
* Nothing is printed unless both windows were measured and agree within 0.25 %, a twentieth of
* the band. The time is known to one time step (at most 5 ns).
if level_early > 0 & level_late > 0
  let drift = 100*abs(level_late - level_early)/level_late
  if drift < 0.25
    let outside = (abs(i(vknee) - level_late) gt 0.05*level_late) * (time gt later_start)
    let last_outside = vecmax(time*outside)
    if last_outside > later_start
      let startup = 1e6*(last_outside - later_start)
      let final_ma = 1e3*level_late
      echo "startup_us = $&startup"
      echo "final_ma = $&final_ma"

      * highest VCSEL current of the whole run over the settled level
      let peak_ratio = vecmax(i(vknee))/level_late
      echo "startup_peak_ratio = $&peak_ratio"
    else
      echo "powerup: the VCSEL current never leaves the band after the later ramp"
    end
  else
    echo "powerup: not settled, the late windows differ by $&drift %"
  end
else
  echo "powerup: a late-window measure failed"
end

* cascode-source target with both rails up, near 0 V if casc_ref stayed in its zero-current state
let target_end = -1
meas tran target_end avg xdut.vtarget from=14.5u to=16u
if target_end > 0
  echo "target_v = $&target_end"
else
  echo "powerup: the target measure failed"
end
.endc
.end
