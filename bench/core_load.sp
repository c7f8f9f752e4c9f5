core_load: out_core alone at the top symbol, capacitance on out
* slice biases at each corner's top-symbol operating point, read from the out_load bench
.param vgm={vdd < 1.7 ? 0.825 : vdd > 1.9 ? 0.739 : 0.781}
.param vgb={vdd < 1.7 ? 0.851 : vdd > 1.9 ? 0.797 : 0.826}
.param vcas={vdd < 1.7 ? 1.493 : vdd > 1.9 ? 1.445 : 1.496}
.param vtop={vdd < 1.7 ? 0.630 : vdd > 1.9 ? 0.934 : 0.785}

* all three slices on, followers off
vdd vdd 0 {vdd}
vgate gate 0 {vgm}
vbias vg_bias 0 {vgb}
vcasc vcasc 0 {vcas}
ibn vdd vbn 50u
xbn vbn vbn 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vreturn vssm 0 0
vout out 0 dc {vtop} ac 1
xcore gate gate gate vdrv_x vdrv_y vdrv_z 0 vrep vg_bias vcasc vbn out vdd 0 vssm cs_x cs_y cs_z out_core

.control
set num_threads=1
op
let islices = -i(vout)*1e3
echo "top_slices_ma = $&islices"
ac lin 1 1g 1g
let core = imag(-i(vout))/(2*pi*1e9)
let core_pf = real(core)*1e12
let total_pf = core_pf + 0.150
echo "out_core_pf = $&core_pf"
echo "out_total_pf = $&total_pf"
.endc
.end
