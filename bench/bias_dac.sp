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

xdac iref bias_0 bias_1 bias_2 bias_3 mod_0 mod_1 mod_2 mod_3 vg_bias vg_mod vcasc vbn vanode vdd 0 bias_dac

* one output slice as drawn in out_core
.subckt slice_load out vcasc vg_bias gate vss
xcasc out vcasc cs vss sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=500 nf=10 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W'
xm0 cs gate vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=15 ad=4.35 as=4.35 pd=30.58 ps=30.58
xm1 cs gate vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=15 ad=4.35 as=4.35 pd=30.58 ps=30.58
xm2 cs gate vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=15 ad=4.35 as=4.35 pd=30.58 ps=30.58
xm3 cs gate vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=15 ad=4.35 as=4.35 pd=30.58 ps=30.58
xm4 cs gate vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=15 ad=4.35 as=4.35 pd=30.58 ps=30.58
xm5 cs gate vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=15 ad=4.35 as=4.35 pd=30.58 ps=30.58
xm6 cs gate vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=15 ad=4.35 as=4.35 pd=30.58 ps=30.58
xm7 cs gate vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=15 ad=4.35 as=4.35 pd=30.58 ps=30.58
xm8 cs gate vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=15 ad=4.35 as=4.35 pd=30.58 ps=30.58
xm9 cs gate vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=15 ad=4.35 as=4.35 pd=30.58 ps=30.58
xb0 cs vg_bias vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=30 ad=8.7 as=8.7 pd=60.58 ps=60.58
xb1 cs vg_bias vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=30 ad=8.7 as=8.7 pd=60.58 ps=60.58
xb2 cs vg_bias vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=30 ad=8.7 as=8.7 pd=60.58 ps=60.58
xb3 cs vg_bias vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=30 ad=8.7 as=8.7 pd=60.58 ps=60.58
xb4 cs vg_bias vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=30 ad=8.7 as=8.7 pd=60.58 ps=60.58
xb5 cs vg_bias vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=30 ad=8.7 as=8.7 pd=60.58 ps=60.58
xb6 cs vg_bias vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=30 ad=8.7 as=8.7 pd=60.58 ps=60.58
xb7 cs vg_bias vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=30 ad=8.7 as=8.7 pd=60.58 ps=60.58
xb8 cs vg_bias vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=30 ad=8.7 as=8.7 pd=60.58 ps=60.58
xb9 cs vg_bias vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=30 ad=8.7 as=8.7 pd=60.58 ps=60.58
.ends

* three slices, cathode held at 0.8 V
vout out 0 0.8
xsx out vcasc vg_bias gate 0 slice_load
xsy out vcasc vg_bias gate 0 slice_load
xsz out vcasc vg_bias gate 0 slice_load

* modulation gates tied straight to vg_mod (on) or to vss (off); the gates draw no DC current
rgate_on gate vg_mod 1e12
rgate_off gate 0 1

* 1 A AC probe into vcasc, idle in DC
izout 0 vcasc dc 0 ac 1

.save i(vout) i(vsupply) i(vanodesupply) vg_bias vg_mod vcasc vbn
.save xsx.cs xdac.sm xdac.sb xdac.sr xdac.rc

.control
set num_threads=1

* settle at the bench codes, slices off then on
op
let value = -i(vout)
set ioff = "$&value"
let value = v(xsx.cs)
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
let vcs_on = v(xsx.cs)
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
