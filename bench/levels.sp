blue_ladder settled levels
.include ../spice/blue_ladder.spice
.include harness.spice
.param bias_code=10 mod_code=10

* four symbols held 5 ns each: AB = 00, 01, 11, 10 (Gray levels 0 to 3), 80 ps edges, 50 ohm legs
vhigh input_high 0 {vdd}
va_p input_high sa_p pwl(0 0.4 9.96n 0.4 10.04n 0 100n 0)
va_n input_high sa_n pwl(0 0 9.96n 0 10.04n 0.4 100n 0.4)
vb_p input_high sb_p pwl(0 0.4 4.96n 0.4 5.04n 0 14.96n 0 15.04n 0.4 100n 0.4)
vb_n input_high sb_n pwl(0 0 4.96n 0 5.04n 0.4 14.96n 0.4 15.04n 0 100n 0)
rsa_p sa_p ina_p 50
rsa_n sa_n ina_n 50
rsb_p sb_p inb_p 50
rsb_n sb_n inb_n 50

.save vdd i(vknee) i(vreturn) xdut.vg_fol xdut.vg_mod xdut.vdrv_x xdut.vdrv_y xdut.vdrv_z
.save xdut.cs_x xdut.cs_y xdut.cs_z xdut.xdac.sm xdut.xdac.sb out xdut.vtarget xdut.vcasc xdut.xhold.vcasc_ref
* The slice cascodes are extracted devices with no stable names, so their Vdsat is read from
* bias_dac's modulation reference cascode, a copy at the same density and gate voltage.
.save @m.xdut.xdac.xmmc.msky130_fd_pr__nfet_g5v0d10v5[vdsat]

.control
set num_threads=1
option method=gear
tran 5p 20n 0 20p

* settled level currents over the last 0.5 ns of each symbol
meas tran il0 avg i(vknee) from=4.4n to=4.9n
meas tran il1 avg i(vknee) from=9.4n to=9.9n
meas tran il2 avg i(vknee) from=14.4n to=14.9n
meas tran il3 avg i(vknee) from=19.4n to=19.9n
let l0 = il0*1e3
let l1 = il1*1e3
let l2 = il2*1e3
let l3 = il3*1e3
let step1 = l1 - l0
let step2 = l2 - l1
let step3 = l3 - l2
let step_min = step1
let step_max = step1
if step2 < step_min
  let step_min = step2
end
if step3 < step_min
  let step_min = step3
end
if step2 > step_max
  let step_max = step2
end
if step3 > step_max
  let step_max = step3
end
let ratio = step_min/step_max
echo "l0_ma = $&l0"
echo "l1_ma = $&l1"
echo "l2_ma = $&l2"
echo "l3_ma = $&l3"
echo "step_min_ma = $&step_min"
echo "step_max_ma = $&step_max"
echo "step_ratio = $&ratio"

* switched-device return at the lowest symbol
meas tran ireturn0 avg i(vreturn) from=4.4n to=4.9n
let switched = abs(ireturn0)*1e6
echo "switched_l0_ua = $&switched"

* headroom at the top symbol, all three slices on
meas tran csx3 avg xdut.cs_x from=19.4n to=19.9n
meas tran csy3 avg xdut.cs_y from=19.4n to=19.9n
meas tran csz3 avg xdut.cs_z from=19.4n to=19.9n
let vcs_min = csx3
if csy3 < vcs_min
  let vcs_min = csy3
end
if csz3 < vcs_min
  let vcs_min = csz3
end
echo "vcs_min_v = $&vcs_min"
echo "vcs_x_v = $&csx3"
echo "vcs_y_v = $&csy3"
echo "vcs_z_v = $&csz3"

* cascode saturation margin and the source target at the top symbol
meas tran out3 avg out from=19.4n to=19.9n
meas tran vdsat3 avg @m.xdut.xdac.xmmc.msky130_fd_pr__nfet_g5v0d10v5[vdsat] from=19.4n to=19.9n
meas tran target3 avg xdut.vtarget from=19.4n to=19.9n
let casc_margin = out3 - vcs_min - vdsat3
echo "casc_margin_v = $&casc_margin"
echo "vtarget_v = $&target3"

* the hold's comparator margin, vcasc over its reference on the same target
meas tran casc3 avg xdut.vcasc from=19.4n to=19.9n
meas tran casc_ref3 avg xdut.xhold.vcasc_ref from=19.4n to=19.9n
let hold_margin = 1e3*(casc3 - casc_ref3)
echo "hold_margin_mv = $&hold_margin"

* reference stacks against the slices: modulation reference with an on slice, bias reference with an off one
meas tran csm avg xdut.xdac.sm from=19.4n to=19.9n
meas tran csb avg xdut.xdac.sb from=19.4n to=19.9n
meas tran csx0 avg xdut.cs_x from=4.4n to=4.9n
echo "vcs_mod_ref_v = $&csm"
echo "vcs_bias_ref_v = $&csb"
echo "vcs_off_v = $&csx0"
meas tran folmax max xdut.vg_fol from=1n to=20n
meas tran vddnow avg v(vdd) from=1n to=20n
let margin = vddnow - folmax
echo "vfol_margin_v = $&margin"

* drive supply error against the modulation mirror gate, each slice at each symbol
meas tran gmod0 avg xdut.vg_mod from=4.4n to=4.9n
meas tran gmod3 avg xdut.vg_mod from=19.4n to=19.9n
meas tran dx0 avg xdut.vdrv_x from=4.4n to=4.9n
meas tran dy0 avg xdut.vdrv_y from=4.4n to=4.9n
meas tran dz0 avg xdut.vdrv_z from=4.4n to=4.9n
meas tran dx3 avg xdut.vdrv_x from=19.4n to=19.9n
meas tran dy3 avg xdut.vdrv_y from=19.4n to=19.9n
meas tran dz3 avg xdut.vdrv_z from=19.4n to=19.9n
let errors = unitvec(6)
let errors[0] = abs(dx0-gmod0)
let errors[1] = abs(dy0-gmod0)
let errors[2] = abs(dz0-gmod0)
let errors[3] = abs(dx3-gmod3)
let errors[4] = abs(dy3-gmod3)
let errors[5] = abs(dz3-gmod3)
let worst_vdrv_error = 1e3*vecmax(errors)
echo "vdrv_error_mv = $&worst_vdrv_error"
let offset_x = 1e3*(dx3-gmod3)
let offset_y = 1e3*(dy3-gmod3)
let offset_z = 1e3*(dz3-gmod3)
echo "vdrv_offset_x_mv = $&offset_x"
echo "vdrv_offset_y_mv = $&offset_y"
echo "vdrv_offset_z_mv = $&offset_z"

* vdrv dip as the X slice turns on at 5 ns
meas tran dx_before avg xdut.vdrv_x from=4.7n to=4.95n
meas tran dx_min min xdut.vdrv_x from=4.95n to=7n
let dip_mv = 1e3*(dx_before - dx_min)
echo "vdrv_dip_mv = $&dip_mv"
.endc
.end
