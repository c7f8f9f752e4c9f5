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
.include terminals.spice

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
