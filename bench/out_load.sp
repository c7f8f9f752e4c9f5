out_core capacitance on the cathode pad
.param vgm=0.82 vgb=0.83 vcas=1.40 vgf=1.40

* slice biases from ideal sources, one slice on, out held at the top-symbol voltage
vdd vdd 0 {vdd}
vgx gate_x 0 {vgm}
vgy gate_y 0 0
vgz gate_z 0 0
vfol vg_fol 0 {vgf}
vbias vg_bias 0 {vgb}
vcasc vcasc 0 {vcas}
ibn vdd vbn 50u
xbn vbn vbn 0 0 sky130_fd_pr__nfet_01v8 l=0.5 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
vout out 0 dc 0.8 ac 1
vssm vssm 0 0
xcore gate_x gate_y gate_z vdrv_x vdrv_y vdrv_z vg_fol vrep vg_bias vcasc vbn out vdd 0 vssm out_core

.control
set num_threads=1
op
ac lin 1 1g 1g
let core = imag(i(vout))/(2*pi*1e9)
let core_pf = abs(core)*1e12
let total_pf = core_pf + 0.150
echo "out_core_pf = $&core_pf"
echo "out_total_pf = $&total_pf"
.endc
.end
