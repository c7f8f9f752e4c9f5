v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -780 0 0 {name=p1 lab=iref}
C {devices/ipin.sym} -400 -760 0 0 {name=p2 lab=bias_0}
C {devices/ipin.sym} -400 -740 0 0 {name=p3 lab=bias_1}
C {devices/ipin.sym} -400 -720 0 0 {name=p4 lab=bias_2}
C {devices/ipin.sym} -400 -700 0 0 {name=p5 lab=bias_3}
C {devices/ipin.sym} -400 -680 0 0 {name=p6 lab=mod_0}
C {devices/ipin.sym} -400 -660 0 0 {name=p7 lab=mod_1}
C {devices/ipin.sym} -400 -640 0 0 {name=p8 lab=mod_2}
C {devices/ipin.sym} -400 -620 0 0 {name=p9 lab=mod_3}
C {devices/opin.sym} -400 -600 0 0 {name=p10 lab=vg_bias}
C {devices/opin.sym} -400 -580 0 0 {name=p11 lab=vg_mod}
C {devices/opin.sym} -400 -560 0 0 {name=p12 lab=vcasc}
C {devices/opin.sym} -400 -540 0 0 {name=p13 lab=vbn}
C {devices/iopin.sym} -400 -520 0 0 {name=p14 lab=vanode}
C {devices/iopin.sym} -400 -500 0 0 {name=p15 lab=vdd}
C {devices/iopin.sym} -400 -480 0 0 {name=p16 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MI0 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=iref}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=iref}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {iref diode, L 2 so the copy holds at 0.4 V more Vds} 40 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MI1 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l5 lab=iref}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 lab=iref}
C {devices/lab_pin.sym} 320 30 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 320 0 0 0 {name=l8 lab=vss}
T {second 50 uA finger} 340 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MI2 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l9 lab=pbias}
C {devices/lab_pin.sym} 580 0 0 0 {name=l10 lab=iref}
C {devices/lab_pin.sym} 620 30 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 620 0 0 0 {name=l12 lab=vss}
T {50 uA copy into the PMOS master} 640 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 0 0 0 {name=MP0 L=2 W=120 nf=60 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 880 0 0 0 {name=l14 lab=pbias}
C {devices/lab_pin.sym} 920 30 0 0 {name=l15 lab=pbias}
C {devices/lab_pin.sym} 920 0 0 0 {name=l16 lab=vdd}
T {master, 60 fingers of Iref/120} 940 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 0 0 0 {name=MPN L=2 W=120 nf=60 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l18 lab=pbias}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l19 lab=vbn_d}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l20 lab=vdd}
T {50 uA into the vbn diode} 1240 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=MN0 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -30 0 0 {name=l21 lab=vbn_d}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l22 lab=vbn_d}
C {devices/lab_pin.sym} 1520 30 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l24 lab=vss}
T {vbn diode, the tail unit at 50 uA} 1540 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1800 0 0 0 {name=RN W=0.35 L=10 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l25 lab=vss}
C {devices/lab_pin.sym} 1800 -30 0 0 {name=l26 lab=vbn_d}
C {devices/lab_pin.sym} 1800 30 0 0 {name=l27 lab=vbn}
T {11k vbn filter, no DC current} 1840 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 0 0 0 {name=CN model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 -30 0 0 {name=l28 lab=vbn}
C {devices/lab_pin.sym} 2100 30 0 0 {name=l29 lab=vss}
T {1.8 pF vbn filter} 2140 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=MV0P L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 0 {name=l30 lab=vdd}
C {devices/lab_pin.sym} -20 300 0 0 {name=l31 lab=bias_0}
C {devices/lab_pin.sym} 20 330 0 0 {name=l32 lab=bias_0_n}
C {devices/lab_pin.sym} 20 300 0 0 {name=l33 lab=vdd}
T {bit inverter} 40 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 500 0 0 {name=MV0N L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 470 0 0 {name=l34 lab=bias_0_n}
C {devices/lab_pin.sym} -20 500 0 0 {name=l35 lab=bias_0}
C {devices/lab_pin.sym} 20 530 0 0 {name=l36 lab=vss}
C {devices/lab_pin.sym} 20 500 0 0 {name=l37 lab=vss}
T {bit inverter} 40 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 300 0 0 {name=MV1P L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 270 0 0 {name=l38 lab=vdd}
C {devices/lab_pin.sym} 280 300 0 0 {name=l39 lab=bias_1}
C {devices/lab_pin.sym} 320 330 0 0 {name=l40 lab=bias_1_n}
C {devices/lab_pin.sym} 320 300 0 0 {name=l41 lab=vdd}
T {bit inverter} 340 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 500 0 0 {name=MV1N L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 470 0 0 {name=l42 lab=bias_1_n}
C {devices/lab_pin.sym} 280 500 0 0 {name=l43 lab=bias_1}
C {devices/lab_pin.sym} 320 530 0 0 {name=l44 lab=vss}
C {devices/lab_pin.sym} 320 500 0 0 {name=l45 lab=vss}
T {bit inverter} 340 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 300 0 0 {name=MV2P L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 270 0 0 {name=l46 lab=vdd}
C {devices/lab_pin.sym} 580 300 0 0 {name=l47 lab=bias_2}
C {devices/lab_pin.sym} 620 330 0 0 {name=l48 lab=bias_2_n}
C {devices/lab_pin.sym} 620 300 0 0 {name=l49 lab=vdd}
T {bit inverter} 640 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 500 0 0 {name=MV2N L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 470 0 0 {name=l50 lab=bias_2_n}
C {devices/lab_pin.sym} 580 500 0 0 {name=l51 lab=bias_2}
C {devices/lab_pin.sym} 620 530 0 0 {name=l52 lab=vss}
C {devices/lab_pin.sym} 620 500 0 0 {name=l53 lab=vss}
T {bit inverter} 640 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 300 0 0 {name=MV3P L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 270 0 0 {name=l54 lab=vdd}
C {devices/lab_pin.sym} 880 300 0 0 {name=l55 lab=bias_3}
C {devices/lab_pin.sym} 920 330 0 0 {name=l56 lab=bias_3_n}
C {devices/lab_pin.sym} 920 300 0 0 {name=l57 lab=vdd}
T {bit inverter} 940 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 500 0 0 {name=MV3N L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 470 0 0 {name=l58 lab=bias_3_n}
C {devices/lab_pin.sym} 880 500 0 0 {name=l59 lab=bias_3}
C {devices/lab_pin.sym} 920 530 0 0 {name=l60 lab=vss}
C {devices/lab_pin.sym} 920 500 0 0 {name=l61 lab=vss}
T {bit inverter} 940 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 300 0 0 {name=MV4P L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 270 0 0 {name=l62 lab=vdd}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l63 lab=mod_0}
C {devices/lab_pin.sym} 1220 330 0 0 {name=l64 lab=mod_0_n}
C {devices/lab_pin.sym} 1220 300 0 0 {name=l65 lab=vdd}
T {bit inverter} 1240 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 500 0 0 {name=MV4N L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 470 0 0 {name=l66 lab=mod_0_n}
C {devices/lab_pin.sym} 1180 500 0 0 {name=l67 lab=mod_0}
C {devices/lab_pin.sym} 1220 530 0 0 {name=l68 lab=vss}
C {devices/lab_pin.sym} 1220 500 0 0 {name=l69 lab=vss}
T {bit inverter} 1240 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 300 0 0 {name=MV5P L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 270 0 0 {name=l70 lab=vdd}
C {devices/lab_pin.sym} 1480 300 0 0 {name=l71 lab=mod_1}
C {devices/lab_pin.sym} 1520 330 0 0 {name=l72 lab=mod_1_n}
C {devices/lab_pin.sym} 1520 300 0 0 {name=l73 lab=vdd}
T {bit inverter} 1540 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 500 0 0 {name=MV5N L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 470 0 0 {name=l74 lab=mod_1_n}
C {devices/lab_pin.sym} 1480 500 0 0 {name=l75 lab=mod_1}
C {devices/lab_pin.sym} 1520 530 0 0 {name=l76 lab=vss}
C {devices/lab_pin.sym} 1520 500 0 0 {name=l77 lab=vss}
T {bit inverter} 1540 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 300 0 0 {name=MV6P L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 270 0 0 {name=l78 lab=vdd}
C {devices/lab_pin.sym} 1780 300 0 0 {name=l79 lab=mod_2}
C {devices/lab_pin.sym} 1820 330 0 0 {name=l80 lab=mod_2_n}
C {devices/lab_pin.sym} 1820 300 0 0 {name=l81 lab=vdd}
T {bit inverter} 1840 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 500 0 0 {name=MV6N L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 470 0 0 {name=l82 lab=mod_2_n}
C {devices/lab_pin.sym} 1780 500 0 0 {name=l83 lab=mod_2}
C {devices/lab_pin.sym} 1820 530 0 0 {name=l84 lab=vss}
C {devices/lab_pin.sym} 1820 500 0 0 {name=l85 lab=vss}
T {bit inverter} 1840 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 300 0 0 {name=MV7P L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 270 0 0 {name=l86 lab=vdd}
C {devices/lab_pin.sym} 2080 300 0 0 {name=l87 lab=mod_3}
C {devices/lab_pin.sym} 2120 330 0 0 {name=l88 lab=mod_3_n}
C {devices/lab_pin.sym} 2120 300 0 0 {name=l89 lab=vdd}
T {bit inverter} 2140 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 500 0 0 {name=MV7N L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 470 0 0 {name=l90 lab=mod_3_n}
C {devices/lab_pin.sym} 2080 500 0 0 {name=l91 lab=mod_3}
C {devices/lab_pin.sym} 2120 530 0 0 {name=l92 lab=vss}
C {devices/lab_pin.sym} 2120 500 0 0 {name=l93 lab=vss}
T {bit inverter} 2140 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 800 0 0 {name=MPMF L=2 W=540 nf=270 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 770 0 0 {name=l94 lab=vdd}
C {devices/lab_pin.sym} -20 800 0 0 {name=l95 lab=pbias}
C {devices/lab_pin.sym} 20 830 0 0 {name=l96 lab=dmF}
C {devices/lab_pin.sym} 20 800 0 0 {name=l97 lab=vdd}
T {fixed 90 units, 225 uA} 40 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1000 0 0 {name=MSMF L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 970 0 0 {name=l98 lab=dmF}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l99 lab=vss}
C {devices/lab_pin.sym} 20 1030 0 0 {name=l100 lab=nm}
C {devices/lab_pin.sym} 20 1000 0 0 {name=l101 lab=vdd}
T {leg switch} 40 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 800 0 0 {name=MPMM0 L=2 W=18 nf=9 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 770 0 0 {name=l102 lab=vdd}
C {devices/lab_pin.sym} 280 800 0 0 {name=l103 lab=pbias}
C {devices/lab_pin.sym} 320 830 0 0 {name=l104 lab=dmM0}
C {devices/lab_pin.sym} 320 800 0 0 {name=l105 lab=vdd}
T {mod bit 0, 3 units} 340 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1000 0 0 {name=MSMM0 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 970 0 0 {name=l106 lab=dmM0}
C {devices/lab_pin.sym} 280 1000 0 0 {name=l107 lab=mod_0_n}
C {devices/lab_pin.sym} 320 1030 0 0 {name=l108 lab=nm}
C {devices/lab_pin.sym} 320 1000 0 0 {name=l109 lab=vdd}
T {leg switch} 340 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 800 0 0 {name=MPMM1 L=2 W=36 nf=18 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 770 0 0 {name=l110 lab=vdd}
C {devices/lab_pin.sym} 580 800 0 0 {name=l111 lab=pbias}
C {devices/lab_pin.sym} 620 830 0 0 {name=l112 lab=dmM1}
C {devices/lab_pin.sym} 620 800 0 0 {name=l113 lab=vdd}
T {mod bit 1, 6 units} 640 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1000 0 0 {name=MSMM1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 970 0 0 {name=l114 lab=dmM1}
C {devices/lab_pin.sym} 580 1000 0 0 {name=l115 lab=mod_1_n}
C {devices/lab_pin.sym} 620 1030 0 0 {name=l116 lab=nm}
C {devices/lab_pin.sym} 620 1000 0 0 {name=l117 lab=vdd}
T {leg switch} 640 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 800 0 0 {name=MPMM2 L=2 W=72 nf=36 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 770 0 0 {name=l118 lab=vdd}
C {devices/lab_pin.sym} 880 800 0 0 {name=l119 lab=pbias}
C {devices/lab_pin.sym} 920 830 0 0 {name=l120 lab=dmM2}
C {devices/lab_pin.sym} 920 800 0 0 {name=l121 lab=vdd}
T {mod bit 2, 12 units} 940 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 1000 0 0 {name=MSMM2 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 970 0 0 {name=l122 lab=dmM2}
C {devices/lab_pin.sym} 880 1000 0 0 {name=l123 lab=mod_2_n}
C {devices/lab_pin.sym} 920 1030 0 0 {name=l124 lab=nm}
C {devices/lab_pin.sym} 920 1000 0 0 {name=l125 lab=vdd}
T {leg switch} 940 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 800 0 0 {name=MPMM3 L=2 W=144 nf=72 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 770 0 0 {name=l126 lab=vdd}
C {devices/lab_pin.sym} 1180 800 0 0 {name=l127 lab=pbias}
C {devices/lab_pin.sym} 1220 830 0 0 {name=l128 lab=dmM3}
C {devices/lab_pin.sym} 1220 800 0 0 {name=l129 lab=vdd}
T {mod bit 3, 24 units} 1240 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1000 0 0 {name=MSMM3 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 970 0 0 {name=l130 lab=dmM3}
C {devices/lab_pin.sym} 1180 1000 0 0 {name=l131 lab=mod_3_n}
C {devices/lab_pin.sym} 1220 1030 0 0 {name=l132 lab=nm}
C {devices/lab_pin.sym} 1220 1000 0 0 {name=l133 lab=vdd}
T {leg switch} 1240 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 800 0 0 {name=MPMB0 L=2 W=24 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 770 0 0 {name=l134 lab=vdd}
C {devices/lab_pin.sym} 1480 800 0 0 {name=l135 lab=pbias}
C {devices/lab_pin.sym} 1520 830 0 0 {name=l136 lab=dmB0}
C {devices/lab_pin.sym} 1520 800 0 0 {name=l137 lab=vdd}
T {bias bit 0, 4 units} 1540 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1000 0 0 {name=MSMB0 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 970 0 0 {name=l138 lab=dmB0}
C {devices/lab_pin.sym} 1480 1000 0 0 {name=l139 lab=bias_0_n}
C {devices/lab_pin.sym} 1520 1030 0 0 {name=l140 lab=nm}
C {devices/lab_pin.sym} 1520 1000 0 0 {name=l141 lab=vdd}
T {leg switch} 1540 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 800 0 0 {name=MPMB1 L=2 W=48 nf=24 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 770 0 0 {name=l142 lab=vdd}
C {devices/lab_pin.sym} 1780 800 0 0 {name=l143 lab=pbias}
C {devices/lab_pin.sym} 1820 830 0 0 {name=l144 lab=dmB1}
C {devices/lab_pin.sym} 1820 800 0 0 {name=l145 lab=vdd}
T {bias bit 1, 8 units} 1840 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1000 0 0 {name=MSMB1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 970 0 0 {name=l146 lab=dmB1}
C {devices/lab_pin.sym} 1780 1000 0 0 {name=l147 lab=bias_1_n}
C {devices/lab_pin.sym} 1820 1030 0 0 {name=l148 lab=nm}
C {devices/lab_pin.sym} 1820 1000 0 0 {name=l149 lab=vdd}
T {leg switch} 1840 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 800 0 0 {name=MPMB2 L=2 W=96 nf=48 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2120 770 0 0 {name=l150 lab=vdd}
C {devices/lab_pin.sym} 2080 800 0 0 {name=l151 lab=pbias}
C {devices/lab_pin.sym} 2120 830 0 0 {name=l152 lab=dmB2}
C {devices/lab_pin.sym} 2120 800 0 0 {name=l153 lab=vdd}
T {bias bit 2, 16 units} 2140 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 1000 0 0 {name=MSMB2 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 970 0 0 {name=l154 lab=dmB2}
C {devices/lab_pin.sym} 2080 1000 0 0 {name=l155 lab=bias_2_n}
C {devices/lab_pin.sym} 2120 1030 0 0 {name=l156 lab=nm}
C {devices/lab_pin.sym} 2120 1000 0 0 {name=l157 lab=vdd}
T {leg switch} 2140 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 800 0 0 {name=MPMB3 L=2 W=192 nf=96 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2420 770 0 0 {name=l158 lab=vdd}
C {devices/lab_pin.sym} 2380 800 0 0 {name=l159 lab=pbias}
C {devices/lab_pin.sym} 2420 830 0 0 {name=l160 lab=dmB3}
C {devices/lab_pin.sym} 2420 800 0 0 {name=l161 lab=vdd}
T {bias bit 3, 32 units} 2440 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 1000 0 0 {name=MSMB3 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 970 0 0 {name=l162 lab=dmB3}
C {devices/lab_pin.sym} 2380 1000 0 0 {name=l163 lab=bias_3_n}
C {devices/lab_pin.sym} 2420 1030 0 0 {name=l164 lab=nm}
C {devices/lab_pin.sym} 2420 1000 0 0 {name=l165 lab=vdd}
T {leg switch} 2440 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1300 0 0 {name=MPBF L=2 W=120 nf=60 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1270 0 0 {name=l166 lab=vdd}
C {devices/lab_pin.sym} -20 1300 0 0 {name=l167 lab=pbias}
C {devices/lab_pin.sym} 20 1330 0 0 {name=l168 lab=dbF}
C {devices/lab_pin.sym} 20 1300 0 0 {name=l169 lab=vdd}
T {fixed 15 units, 50 uA} 40 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1500 0 0 {name=MSBF L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1470 0 0 {name=l170 lab=dbF}
C {devices/lab_pin.sym} -20 1500 0 0 {name=l171 lab=vss}
C {devices/lab_pin.sym} 20 1530 0 0 {name=l172 lab=nb}
C {devices/lab_pin.sym} 20 1500 0 0 {name=l173 lab=vdd}
T {leg switch} 40 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 1300 0 0 {name=MPBB0 L=2 W=8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 1270 0 0 {name=l174 lab=vdd}
C {devices/lab_pin.sym} 280 1300 0 0 {name=l175 lab=pbias}
C {devices/lab_pin.sym} 320 1330 0 0 {name=l176 lab=dbB0}
C {devices/lab_pin.sym} 320 1300 0 0 {name=l177 lab=vdd}
T {bias bit 0, 1 units} 340 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1500 0 0 {name=MSBB0 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1470 0 0 {name=l178 lab=dbB0}
C {devices/lab_pin.sym} 280 1500 0 0 {name=l179 lab=bias_0_n}
C {devices/lab_pin.sym} 320 1530 0 0 {name=l180 lab=nb}
C {devices/lab_pin.sym} 320 1500 0 0 {name=l181 lab=vdd}
T {leg switch} 340 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 1300 0 0 {name=MPBB1 L=2 W=16 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 1270 0 0 {name=l182 lab=vdd}
C {devices/lab_pin.sym} 580 1300 0 0 {name=l183 lab=pbias}
C {devices/lab_pin.sym} 620 1330 0 0 {name=l184 lab=dbB1}
C {devices/lab_pin.sym} 620 1300 0 0 {name=l185 lab=vdd}
T {bias bit 1, 2 units} 640 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1500 0 0 {name=MSBB1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1470 0 0 {name=l186 lab=dbB1}
C {devices/lab_pin.sym} 580 1500 0 0 {name=l187 lab=bias_1_n}
C {devices/lab_pin.sym} 620 1530 0 0 {name=l188 lab=nb}
C {devices/lab_pin.sym} 620 1500 0 0 {name=l189 lab=vdd}
T {leg switch} 640 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 1300 0 0 {name=MPBB2 L=2 W=32 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 1270 0 0 {name=l190 lab=vdd}
C {devices/lab_pin.sym} 880 1300 0 0 {name=l191 lab=pbias}
C {devices/lab_pin.sym} 920 1330 0 0 {name=l192 lab=dbB2}
C {devices/lab_pin.sym} 920 1300 0 0 {name=l193 lab=vdd}
T {bias bit 2, 4 units} 940 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 1500 0 0 {name=MSBB2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 1470 0 0 {name=l194 lab=dbB2}
C {devices/lab_pin.sym} 880 1500 0 0 {name=l195 lab=bias_2_n}
C {devices/lab_pin.sym} 920 1530 0 0 {name=l196 lab=nb}
C {devices/lab_pin.sym} 920 1500 0 0 {name=l197 lab=vdd}
T {leg switch} 940 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 1300 0 0 {name=MPBB3 L=2 W=64 nf=32 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 1270 0 0 {name=l198 lab=vdd}
C {devices/lab_pin.sym} 1180 1300 0 0 {name=l199 lab=pbias}
C {devices/lab_pin.sym} 1220 1330 0 0 {name=l200 lab=dbB3}
C {devices/lab_pin.sym} 1220 1300 0 0 {name=l201 lab=vdd}
T {bias bit 3, 8 units} 1240 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1500 0 0 {name=MSBB3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1470 0 0 {name=l202 lab=dbB3}
C {devices/lab_pin.sym} 1180 1500 0 0 {name=l203 lab=bias_3_n}
C {devices/lab_pin.sym} 1220 1530 0 0 {name=l204 lab=nb}
C {devices/lab_pin.sym} 1220 1500 0 0 {name=l205 lab=vdd}
T {leg switch} 1240 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 1800 0 0 {name=MMC L=0.5 W=37.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 1770 0 0 {name=l206 lab=nm}
C {devices/lab_pin.sym} -20 1800 0 0 {name=l207 lab=vcasc}
C {devices/lab_pin.sym} 20 1830 0 0 {name=l208 lab=sm}
C {devices/lab_pin.sym} 20 1800 0 0 {name=l209 lab=vss}
T {cascode 500/13.3, on-slice density} 40 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2000 0 0 {name=MMR L=0.15 W=11.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1970 0 0 {name=l210 lab=sm}
C {devices/lab_pin.sym} -20 2000 0 0 {name=l211 lab=nm}
C {devices/lab_pin.sym} 20 2030 0 0 {name=l212 lab=vss}
C {devices/lab_pin.sym} 20 2000 0 0 {name=l213 lab=vss}
T {modulation reference 150/13.3, W above 7 to dodge narrow-width shift} 40 1940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 2000 0 0 {name=MMB L=0.5 W=22.65 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1970 0 0 {name=l214 lab=sm}
C {devices/lab_pin.sym} 280 2000 0 0 {name=l215 lab=vg_bias}
C {devices/lab_pin.sym} 320 2030 0 0 {name=l216 lab=vss}
C {devices/lab_pin.sym} 320 2000 0 0 {name=l217 lab=vss}
T {bias-split copy 300/13.3} 340 1940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 700 1800 0 0 {name=MBC L=0.5 W=12.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 720 1770 0 0 {name=l218 lab=nb}
C {devices/lab_pin.sym} 680 1800 0 0 {name=l219 lab=vcasc}
C {devices/lab_pin.sym} 720 1830 0 0 {name=l220 lab=sb}
C {devices/lab_pin.sym} 720 1800 0 0 {name=l221 lab=vss}
T {cascode 500/40, off-slice density} 740 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 2000 0 0 {name=MBR L=0.5 W=7.63 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 1970 0 0 {name=l222 lab=sb}
C {devices/lab_pin.sym} 680 2000 0 0 {name=l223 lab=nb}
C {devices/lab_pin.sym} 720 2030 0 0 {name=l224 lab=vss}
C {devices/lab_pin.sym} 720 2000 0 0 {name=l225 lab=vss}
T {bias reference 300/40, widened 1.7% for its width against 30 um fingers} 740 1940 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1100 1800 0 0 {name=RM W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1080 1800 0 0 {name=l226 lab=vss}
C {devices/lab_pin.sym} 1100 1770 0 0 {name=l227 lab=nm}
C {devices/lab_pin.sym} 1100 1830 0 0 {name=l228 lab=vg_mod}
T {22k, 40 ns with CM} 1140 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 2000 0 0 {name=CM model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1100 1970 0 0 {name=l229 lab=vg_mod}
C {devices/lab_pin.sym} 1100 2030 0 0 {name=l230 lab=vss}
T {1.8 pF} 1140 1940 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1400 1800 0 0 {name=RB W=0.35 L=10 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1380 1800 0 0 {name=l231 lab=vss}
C {devices/lab_pin.sym} 1400 1770 0 0 {name=l232 lab=nb}
C {devices/lab_pin.sym} 1400 1830 0 0 {name=l233 lab=vg_bias}
T {11k, 60 ns with CB and the slice gates} 1440 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 2000 0 0 {name=CB0 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 1970 0 0 {name=l234 lab=vg_bias}
C {devices/lab_pin.sym} 1400 2030 0 0 {name=l235 lab=vss}
T {1.8 pF} 1440 1940 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 2000 0 0 {name=CB1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1700 1970 0 0 {name=l236 lab=vg_bias}
C {devices/lab_pin.sym} 1700 2030 0 0 {name=l237 lab=vss}
T {1.8 pF} 1740 1940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 2400 0 0 {name=MPA L=1 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 2370 0 0 {name=l238 lab=vanode}
C {devices/lab_pin.sym} -20 2400 0 0 {name=l239 lab=pg}
C {devices/lab_pin.sym} 20 2430 0 0 {name=l240 lab=pg}
C {devices/lab_pin.sym} 20 2400 0 0 {name=l241 lab=vanode}
T {vanode mirror, 133 uA} 40 2340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 2400 0 0 {name=MPG L=1 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 320 2370 0 0 {name=l242 lab=vanode}
C {devices/lab_pin.sym} 280 2400 0 0 {name=l243 lab=pg}
C {devices/lab_pin.sym} 320 2430 0 0 {name=l244 lab=vcasc}
C {devices/lab_pin.sym} 320 2400 0 0 {name=l245 lab=vanode}
T {1:1 into the generator diode} 340 2340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 2650 0 0 {name=MRC L=0.5 W=12.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 2620 0 0 {name=l246 lab=pg}
C {devices/lab_pin.sym} -20 2650 0 0 {name=l247 lab=vcasc}
C {devices/lab_pin.sym} 20 2680 0 0 {name=l248 lab=sr}
C {devices/lab_pin.sym} 20 2650 0 0 {name=l249 lab=vss}
T {replica cascode 500/40} 40 2590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2850 0 0 {name=MRB L=0.5 W=7.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2820 0 0 {name=l250 lab=sr}
C {devices/lab_pin.sym} -20 2850 0 0 {name=l251 lab=vg_bias}
C {devices/lab_pin.sym} 20 2880 0 0 {name=l252 lab=vss}
C {devices/lab_pin.sym} 20 2850 0 0 {name=l253 lab=vss}
T {bias-split copy 300/40} 40 2790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 2850 0 0 {name=MRM L=0.15 W=4.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 2820 0 0 {name=l254 lab=sr}
C {devices/lab_pin.sym} 280 2850 0 0 {name=l255 lab=vg_mod}
C {devices/lab_pin.sym} 320 2880 0 0 {name=l256 lab=vss}
C {devices/lab_pin.sym} 320 2850 0 0 {name=l257 lab=vss}
T {modulation copy, 150/40 widened for narrow-width loss} 340 2790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 700 2650 0 0 {name=MCD L=0.5 W=12.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 720 2620 0 0 {name=l258 lab=vcasc}
C {devices/lab_pin.sym} 680 2650 0 0 {name=l259 lab=vcasc}
C {devices/lab_pin.sym} 720 2680 0 0 {name=l260 lab=rc}
C {devices/lab_pin.sym} 720 2650 0 0 {name=l261 lab=vss}
T {generator diode 500/40, on-slice density} 740 2590 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 700 2900 0 0 {name=RC W=1 L=5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 680 2900 0 0 {name=l262 lab=vss}
C {devices/lab_pin.sym} 700 2870 0 0 {name=l263 lab=rc}
C {devices/lab_pin.sym} 700 2930 0 0 {name=l264 lab=vss}
T {0.25 V at 133 uA, body effect of the cascode} 740 2840 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1000 2650 0 0 {name=RS W=0.35 L=360 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 980 2650 0 0 {name=l265 lab=vss}
C {devices/lab_pin.sym} 1000 2620 0 0 {name=l266 lab=vanode}
C {devices/lab_pin.sym} 1000 2680 0 0 {name=l267 lab=vcasc}
T {start-up, 5 uA keeps the replica out of its zero state} 1040 2590 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 2650 0 0 {name=CC0 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 2620 0 0 {name=l268 lab=vcasc}
C {devices/lab_pin.sym} 1300 2680 0 0 {name=l269 lab=vss}
T {vcasc decoupling} 1340 2590 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 2650 0 0 {name=CC1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 2620 0 0 {name=l270 lab=vcasc}
C {devices/lab_pin.sym} 1600 2680 0 0 {name=l271 lab=vss}
T {vcasc decoupling} 1640 2590 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 2650 0 0 {name=CC2 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1900 2620 0 0 {name=l272 lab=vcasc}
C {devices/lab_pin.sym} 1900 2680 0 0 {name=l273 lab=vss}
T {vcasc decoupling} 1940 2590 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 2650 0 0 {name=CC3 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2200 2620 0 0 {name=l274 lab=vcasc}
C {devices/lab_pin.sym} 2200 2680 0 0 {name=l275 lab=vss}
T {vcasc decoupling} 2240 2590 0 0 0.2 0.2 {}
