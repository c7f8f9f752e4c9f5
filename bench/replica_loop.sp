replica follower loop of drv_ref around out_core
.param bias_code=10 mod_code=10
.csparam vdd_level={vdd}

* supplies and reference
vsupply vdd 0 {vdd}
vrefsupply vref_supply 0 {vdd}
iref vref_supply iref 100u
vanodesupply vanode 0 {vanode}
vreturn vssm 0 0

* code pins
.include codes.spice

xdac iref bias_0 bias_1 bias_2 bias_3 mod_0 mod_1 mod_2 mod_3 vg_bias vg_mod vcasc vbn vanode vtarget vdd 0 vdd 0 bias_dac

* cascode-source target
xcref vtarget vanode vdd 0 casc_ref

* loop broken at vg_fol: DC closes through the choke, AC enters through the coupling cap
xota vg_mod vrep vg_fol_ota vbn vdd 0 vdd 0 drv_ref
lbreak vg_fol_ota vg_fol 1g
cbreak vg_fol inject 1k
vinject inject 0 dc 0 ac 1

* out_core with its modulation gates low and the cathode held at 0.8 V
vout out 0 0.8
xcore 0 0 0 vdrv_x vdrv_y vdrv_z vg_fol vrep vg_bias vcasc vbn out vdd 0 vssm cs_x cs_y cs_z out_core
xcoredecap vdrv_x vdrv_y vdrv_z vg_bias vcasc 0 0 core_decap

.save vg_fol vg_fol_ota vrep vg_mod

.control
set num_threads=1

* DC error of the follower loop
op
let offset = abs(v(vrep) - v(vg_mod))*1e3
let vfol = v(vg_fol)
let margin = vdd_level - v(vg_fol)
echo "offset_mv = $&offset"
echo "vg_fol_v = $&vfol"
echo "vfol_margin_v = $&margin"

* loop gain T = -v(vg_fol_ota)/v(vg_fol)
ac dec 40 1k 10g
let loopgain = -v(vg_fol_ota)/v(vg_fol)
let gain_db = db(loopgain)
let phase_deg = 180/pi*cph(loopgain)
meas ac dc_gain find gain_db at=1k
meas ac ugf when gain_db=0 fall=1
meas ac phase_ugf find phase_deg when gain_db=0 fall=1
meas ac f180 when phase_deg=-180 fall=1
if length(ugf) > 0
  let ugf_mhz = ugf/1e6
  let pm = 180 + phase_ugf
  echo "dc_gain_db = $&dc_gain"
  echo "ugf_mhz = $&ugf_mhz"
  echo "phase_margin_deg = $&pm"
end
meas ac gain180 find gain_db when phase_deg=-180 fall=1
let gm = -gain180
echo "gain_margin_db = $&gm"
.endc
.end
