out_load: capacitance on the cathode pad at the top symbol, whole driver at the corner's own bias
.include ../spice/blue_ladder.spice
.include harness.spice
.param bias_code=10 mod_code=10

* A high and B low, the top symbol with all three slices on, 50 ohm legs
vhigh input_high 0 {vdd}
va_p input_high sa_p 0
va_n input_high sa_n 0.4
vb_p input_high sb_p 0.4
vb_n input_high sb_n 0
rsa_p sa_p ina_p 50
rsa_n sa_n ina_n 50
rsb_p sb_p inb_p 50
rsb_n sb_n inb_n 50

* 1 A AC probe into out; the VCSEL branch's share is taken out below
iprobe 0 out dc 0 ac 1

.control
set num_threads=1
op
let ilevel = i(vknee)*1e3
let vout_dc = v(out)
let vcs_dc = v(xdut.cs_x)
let vgmod_dc = v(xdut.vg_mod)
let vgbias_dc = v(xdut.vg_bias)
let vcasc_dc = v(xdut.vcasc)
echo "top_level_ma = $&ilevel"
echo "out_v = $&vout_dc"
echo "vcs_x_v = $&vcs_dc"
echo "vg_mod_v = $&vgmod_dc"
echo "vg_bias_v = $&vgbias_dc"
echo "vcasc_v = $&vcasc_dc"

* admittance of out less the VCSEL branch, at 1 GHz
ac lin 1 1g 1g
let ycore = (1 + lwire_cathode#branch)/v(out)
let total_pf = imag(ycore)/(2*pi*1e9)*1e12
let total = real(total_pf)
echo "out_total_pf = $&total"
.endc
.end
