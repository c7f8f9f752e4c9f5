v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -780 0 0 {name=p1 lab=vg_mod}
C {devices/ipin.sym} -400 -760 0 0 {name=p2 lab=vrep}
C {devices/opin.sym} -400 -740 0 0 {name=p3 lab=vg_fol}
C {devices/ipin.sym} -400 -720 0 0 {name=p4 lab=vbn}
C {devices/ipin.sym} -400 -710 0 0 {name=p7 lab=en}
C {devices/ipin.sym} -400 -700 0 0 {name=p8 lab=dis}
C {devices/iopin.sym} -400 -690 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -400 -670 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MT L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 0 {name=l1 lab=tail}
C {devices/lab_pin.sym} -20 300 0 0 {name=l2 lab=vbn}
C {devices/lab_pin.sym} 20 330 0 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 300 0 0 {name=l4 lab=vss}
T {tail, 30 uA at vbn} 40 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 100 0 0 {name=MA L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -180 70 0 0 {name=l5 lab=na}
C {devices/lab_pin.sym} -220 100 0 0 {name=l6 lab=vrep}
C {devices/lab_pin.sym} -180 130 0 0 {name=l7 lab=tail}
C {devices/lab_pin.sym} -180 100 0 0 {name=l8 lab=vss}
T {pair, L 1 for first-stage gain} -160 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 100 0 0 {name=MB L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 70 0 0 {name=l9 lab=n1}
C {devices/lab_pin.sym} 180 100 0 0 {name=l10 lab=vg_mod}
C {devices/lab_pin.sym} 220 130 0 0 {name=l11 lab=tail}
C {devices/lab_pin.sym} 220 100 0 0 {name=l12 lab=vss}
T {pair, non-inverting side} 240 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 -150 0 0 {name=MLA L=0.5 W=40 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -180 -180 0 0 {name=l13 lab=vdd}
C {devices/lab_pin.sym} -220 -150 0 0 {name=l14 lab=na}
C {devices/lab_pin.sym} -180 -120 0 0 {name=l15 lab=na}
C {devices/lab_pin.sym} -180 -150 0 0 {name=l16 lab=vdd}
T {mirror diode at the output's density} -160 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -150 0 0 {name=MLB L=0.5 W=40 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -180 0 0 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 180 -150 0 0 {name=l18 lab=na}
C {devices/lab_pin.sym} 220 -120 0 0 {name=l19 lab=n1}
C {devices/lab_pin.sym} 220 -150 0 0 {name=l20 lab=vdd}
T {mirror output} 240 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -150 0 0 {name=MO0 L=0.5 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -180 0 0 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 580 -150 0 0 {name=l22 lab=n1}
C {devices/lab_pin.sym} 620 -120 0 0 {name=l23 lab=vg_fol}
C {devices/lab_pin.sym} 620 -150 0 0 {name=l24 lab=vdd}
T {output finger; weak inversion keeps it saturated at 0.1 V} 640 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -150 0 0 {name=MO1 L=0.5 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -180 0 0 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 880 -150 0 0 {name=l26 lab=n1}
C {devices/lab_pin.sym} 920 -120 0 0 {name=l27 lab=vg_fol}
C {devices/lab_pin.sym} 920 -150 0 0 {name=l28 lab=vdd}
T {output finger; weak inversion keeps it saturated at 0.1 V} 940 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -150 0 0 {name=MO2 L=0.5 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -180 0 0 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 1180 -150 0 0 {name=l30 lab=n1}
C {devices/lab_pin.sym} 1220 -120 0 0 {name=l31 lab=vg_fol}
C {devices/lab_pin.sym} 1220 -150 0 0 {name=l32 lab=vdd}
T {output finger; weak inversion keeps it saturated at 0.1 V} 1240 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -150 0 0 {name=MO3 L=0.5 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -180 0 0 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 1480 -150 0 0 {name=l34 lab=n1}
C {devices/lab_pin.sym} 1520 -120 0 0 {name=l35 lab=vg_fol}
C {devices/lab_pin.sym} 1520 -150 0 0 {name=l36 lab=vdd}
T {output finger; weak inversion keeps it saturated at 0.1 V} 1540 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 750 300 0 0 {name=MS L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 770 270 0 0 {name=l37 lab=vg_fol}
C {devices/lab_pin.sym} 730 300 0 0 {name=l38 lab=vbn}
C {devices/lab_pin.sym} 770 330 0 0 {name=l39 lab=vss}
C {devices/lab_pin.sym} 770 300 0 0 {name=l40 lab=vss}
T {output sink, same unit as the tail} 790 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1800 -150 0 0 {name=RZ W=0.35 L=4.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1780 -150 0 0 {name=l41 lab=vss}
C {devices/lab_pin.sym} 1800 -180 0 0 {name=l42 lab=vg_fol}
C {devices/lab_pin.sym} 1800 -120 0 0 {name=l43 lab=nz}
T {Miller zero, about 1/gm of the output} 1840 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 100 0 0 {name=CC model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 70 0 0 {name=l44 lab=nz}
C {devices/lab_pin.sym} 1800 130 0 0 {name=l45 lab=n1}
T {Miller cap, about 1 pF} 1840 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 700 0 0 {name=MHN L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 730 0 0 {name=l46 lab=n1}
C {devices/lab_pin.sym} 2180 700 0 0 {name=l47 lab=tail_up}
C {devices/lab_pin.sym} 2220 670 0 0 {name=l48 lab=vdd}
C {devices/lab_pin.sym} 2220 700 0 0 {name=l49 lab=vdd}
T {n1 at vdd until the tail current is up, and while disabled, when vbn is at vss} 2240 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 700 0 0 {name=MHF L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 670 0 0 {name=l50 lab=vg_fol}
C {devices/lab_pin.sym} 2480 700 0 0 {name=l51 lab=dis}
C {devices/lab_pin.sym} 2520 730 0 0 {name=l52 lab=vss}
C {devices/lab_pin.sym} 2520 700 0 0 {name=l53 lab=vss}
T {follower gates at vss, so vdrv is not charged while disabled} 2540 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 700 0 0 {name=MDF L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 670 0 0 {name=l54 lab=vg_fol}
C {devices/lab_pin.sym} 2780 700 0 0 {name=l55 lab=en}
C {devices/lab_pin.sym} 2820 730 0 0 {name=l56 lab=vg_fol}
C {devices/lab_pin.sym} 2820 700 0 0 {name=l57 lab=vss}
T {half of MHF, takes back its channel charge from vg_fol at the release} 2840 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1050 300 0 0 {name=MK L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1070 270 0 0 {name=l58 lab=vdd}
C {devices/lab_pin.sym} 1030 300 0 0 {name=l59 lab=vbn}
C {devices/lab_pin.sym} 1070 330 0 0 {name=l60 lab=vg_fol}
C {devices/lab_pin.sym} 1070 300 0 0 {name=l61 lab=vss}
T {two tail units, keeps vg_fol above vss while CC discharges at a release} 1090 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 1000 0 0 {name=MRP L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 970 0 0 {name=l62 lab=vdd}
C {devices/lab_pin.sym} 2180 1000 0 0 {name=l63 lab=vss}
C {devices/lab_pin.sym} 2220 1030 0 0 {name=l64 lab=tail_low}
C {devices/lab_pin.sym} 2220 1000 0 0 {name=l65 lab=vdd}
T {tail detector load, 1 to 4 uA} 2240 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 1300 0 0 {name=MRN L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 1270 0 0 {name=l66 lab=tail_low}
C {devices/lab_pin.sym} 2180 1300 0 0 {name=l67 lab=vbn}
C {devices/lab_pin.sym} 2220 1330 0 0 {name=l68 lab=vss}
C {devices/lab_pin.sym} 2220 1300 0 0 {name=l69 lab=vss}
T {half a tail unit, trips near a quarter of the tail current} 2240 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 1000 0 0 {name=MIP L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 970 0 0 {name=l70 lab=vdd}
C {devices/lab_pin.sym} 2480 1000 0 0 {name=l71 lab=tail_low}
C {devices/lab_pin.sym} 2520 1030 0 0 {name=l72 lab=tail_up}
C {devices/lab_pin.sym} 2520 1000 0 0 {name=l73 lab=vdd}
T {detector inverter} 2540 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 1300 0 0 {name=MIN L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 1270 0 0 {name=l74 lab=tail_up}
C {devices/lab_pin.sym} 2480 1300 0 0 {name=l75 lab=tail_low}
C {devices/lab_pin.sym} 2520 1330 0 0 {name=l76 lab=vss}
C {devices/lab_pin.sym} 2520 1300 0 0 {name=l77 lab=vss}
T {detector inverter} 2540 1240 0 0 0.2 0.2 {}
