bias_dac into three slice replicas
.param bias_code=10 mod_code=10
.csparam bias_code={bias_code}
.csparam mod_code={mod_code}
.csparam vdd_level={vdd}

* supplies and reference
vsupply vdd 0 {vdd}
vrefsupply vref_supply 0 {vdd}
iref vref_supply iref 100u
vanodesupply vanode 0 {vanode}

* code pins
.include codes.spice

xdac iref bias_0 bias_1 bias_2 bias_3 mod_0 mod_1 mod_2 mod_3 vg_bias vg_mod vcasc vbn vanode vtarget vdd 0 vdd 0 bias_dac
xcref vtarget vanode vdd 0 casc_ref

* the three slices of out_core with their decoupling, cathode held at 0.8 V, followers off
vout out 0 0.8
vreturn vssm 0 0
xcore gate gate gate vdrv_x vdrv_y vdrv_z 0 vrep vg_bias vcasc vbn out vdd 0 vssm cs_x cs_y cs_z out_core
xcoredecap vdrv_x vdrv_y vdrv_z vg_bias vcasc 0 0 core_decap

* modulation gates tied straight to vg_mod (on) or to vss (off); the gates draw no DC current
rgate_on gate vg_mod 1e12
rgate_off gate 0 1

* 1 A AC probe into vcasc, idle in DC
izout 0 vcasc dc 0 ac 1

.save i(vout) i(vsupply) i(vanodesupply) vg_bias vg_mod vcasc vbn
.save cs_x xdac.sm xdac.sb xdac.sr vtarget

.control
set num_threads=1

* settle at the bench codes, slices off then on
op
let value = -i(vout)
set ioff = "$&value"
let value = v(cs_x)
set vcs_off = "$&value"
alter rgate_on = 1
alter rgate_off = 1e12
op
let ion = -i(vout)
let ioff = $ioff
let vcs_off = $vcs_off
let bias_slice = ioff/3*1e3
let step_slice = (ion - ioff)/3*1e3
let bias_law = (6.0 + 0.4*bias_code)/3
let step_law = 1.0 + 0.1*mod_code
let bias_err = (bias_slice/bias_law - 1)*100
let step_err = (step_slice/step_law - 1)*100
let vcs_on = v(cs_x)
let vcs_mref = v(xdac.sm)
let vcs_bref = v(xdac.sb)
let vcs_rep = v(xdac.sr)
let vcasc_v = v(vcasc)
let vgmod_v = v(vg_mod)
let vgbias_v = v(vg_bias)
let vbn_v = v(vbn)
let idd = -i(vsupply)*1e6
let ianode = -i(vanodesupply)*1e6
echo "bias_slice_ma = $&bias_slice"
echo "step_slice_ma = $&step_slice"
echo "bias_error_pct = $&bias_err"
echo "step_error_pct = $&step_err"
echo "vcasc_v = $&vcasc_v"
echo "vg_mod_v = $&vgmod_v"
echo "vg_bias_v = $&vgbias_v"
echo "vbn_v = $&vbn_v"
echo "vcs_on_v = $&vcs_on"
echo "vcs_off_v = $&vcs_off"
echo "vcs_mod_ref_v = $&vcs_mref"
echo "vcs_bias_ref_v = $&vcs_bref"
echo "vcs_vcasc_rep_v = $&vcs_rep"
echo "idd_ua = $&idd"
echo "ianode_ua = $&ianode"

* output impedance of vcasc with every slice on
ac lin 1 100meg 100meg
let zout = mag(v(vcasc))
echo "vcasc_zout_ohm = $&zout"

* sweep the code pairs of the bias law
foreach pair 1010 10 15 1510 1000 1015
  let bc = floor($pair/100)
  let mc = $pair - 100*bc
  let bit0 = vdd_level*(bc - 2*floor(bc/2))
  let bit1 = vdd_level*(floor(bc/2) - 2*floor(bc/4))
  let bit2 = vdd_level*(floor(bc/4) - 2*floor(bc/8))
  let bit3 = vdd_level*(floor(bc/8) - 2*floor(bc/16))
  alter vbias0 dc = $&bit0
  alter vbias1 dc = $&bit1
  alter vbias2 dc = $&bit2
  alter vbias3 dc = $&bit3
  let bit0 = vdd_level*(mc - 2*floor(mc/2))
  let bit1 = vdd_level*(floor(mc/2) - 2*floor(mc/4))
  let bit2 = vdd_level*(floor(mc/4) - 2*floor(mc/8))
  let bit3 = vdd_level*(floor(mc/8) - 2*floor(mc/16))
  alter vmod0 dc = $&bit0
  alter vmod1 dc = $&bit1
  alter vmod2 dc = $&bit2
  alter vmod3 dc = $&bit3
  set tag = b{$&bc}_m{$&mc}
  alter rgate_on = 1e12
  alter rgate_off = 1
  op
  let value = -i(vout)
  set ioff = "$&value"
  alter rgate_on = 1
  alter rgate_off = 1e12
  op
  let bc = floor($pair/100)
  let mc = $pair - 100*bc
  let ion = -i(vout)
  let ioff = $ioff
  let bias_slice = ioff/3*1e3
  let step_slice = (ion - ioff)/3*1e3
  let bias_err = (bias_slice/((6.0 + 0.4*bc)/3) - 1)*100
  let step_err = (step_slice/(1.0 + 0.1*mc) - 1)*100
  echo "bias_ma_$tag = $&bias_slice"
  echo "step_ma_$tag = $&step_slice"
  echo "bias_error_pct_$tag = $&bias_err"
  echo "step_error_pct_$tag = $&step_err"
end
.endc
.end
