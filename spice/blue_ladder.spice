* blue_ladder top level

* input buffers, thermometer encoder and converters, shared with the front_end bench
.subckt input_chain ina_p ina_n inb_p inb_n onb_x onb_y onb_z vbn en dis vdd vss
* buffers
xbufa ina_p ina_n a_p a_n vbn vdd vss mcml_buf
xbufb inb_p inb_n b_p b_n vbn vdd vss mcml_buf

* thermometer encoder, OR side on the true legs and a NOR stack on the complements
* X = A OR B
xgatex a_p a_n b_p b_n x_p x_n vbn vdd vss mcml_gate
* Y = A on the b pair, the a pair held at 0 (true leg off, stack device on at vdd), so that only
* one device of each stack switches, as in X and Z
xgatey vss vdd a_p a_n y_p y_n vbn vdd vss mcml_gate
* Z = A AND NOT B, taken as NOT (NOT A OR B)
xgatez a_n a_p b_p b_n z_n z_p vbn vdd vss mcml_gate

* converters
xconvx x_p x_n on_x onb_x vbn en dis vdd vss cml2cmos
xconvy y_p y_n on_y onb_y vbn en dis vdd vss cml2cmos
xconvz z_p z_n on_z onb_z vbn en dis vdd vss cml2cmos

* estimated wire loads, about 50 um of metal 2 between cells
cw_ap a_p vss 10f
cw_an a_n vss 10f
cw_bp b_p vss 10f
cw_bn b_n vss 10f
cw_xp x_p vss 10f
cw_xn x_n vss 10f
cw_yp y_p vss 10f
cw_yn y_n vss 10f
cw_zp z_p vss 10f
cw_zn z_n vss 10f
cw_onx on_x vss 10f
cw_ony on_y vss 10f
cw_onz on_z vss 10f
.ends input_chain

.subckt blue_ladder ina_p ina_n inb_p inb_n bias_0 bias_1 bias_2 bias_3 mod_0 mod_1 mod_2 mod_3
+ iref tx_disable out vanode vdd vss vssm

* input buffers, thermometer encoder and converters
xinput ina_p ina_n inb_p inb_n onb_x onb_y onb_z vbn en dis vdd vss input_chain

* drive inverters
xdrivex onb_x vdrv_x gate_x vbn vdd vss drive_inv
xdrivey onb_y vdrv_y gate_y vbn vdd vss drive_inv
xdrivez onb_z vdrv_z gate_z vbn vdd vss drive_inv

* output slices and followers
xcore gate_x gate_y gate_z vdrv_x vdrv_y vdrv_z vg_fol vrep vg_bias vcasc vbn out vdd vss vssm cs_x cs_y cs_z out_core
xcoredecap vdrv_x vdrv_y vdrv_z vg_bias vcasc dis vss core_decap

* follower reference loop
xref vg_mod vrep vg_fol vbn en dis vdd vss drv_ref

* bias and code mirrors
xdac iref bias_0 bias_1 bias_2 bias_3 mod_0 mod_1 mod_2 mod_3 vg_bias vg_mod vcasc vbn vanode vtarget en dis vdd vss bias_dac

* cascode-source target, independent of the resistor corner
xcref vtarget vanode vdd vss casc_ref

* disable input and power-on hold
xhold tx_disable iref vcasc vtarget en dis vdd vss tx_hold

* anode rail decoupling
xdecap vanode vss anode_decap

* estimated wire loads outside the drawn core
* Converter outputs run about 50 um of metal 2 to the drive inverters and the gate lines about
* 50 um to the core's edge (10 fF), the vdrv lines reach the drive inverters and the decoupling
* (30 fF), the bias lines cross the macro (60 fF), and vtarget reaches bias_dac and tx_hold (30 fF). Wiring inside out_core comes from its
* extraction.
cw_onbx onb_x vss 10f
cw_onby onb_y vss 10f
cw_onbz onb_z vss 10f
cw_gx gate_x vss 10f
cw_gy gate_y vss 10f
cw_gz gate_z vss 10f
cw_dx vdrv_x vss 30f
cw_dy vdrv_y vss 30f
cw_dz vdrv_z vss 30f
cw_fol vg_fol vss 60f
cw_rep vrep vss 30f
cw_gmod vg_mod vss 60f
cw_gbias vg_bias vss 60f
cw_casc vcasc vss 60f
cw_target vtarget vss 30f
cw_vbn vbn vss 60f
.ends blue_ladder
