v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -300 -200 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -300 -180 0 0 {name=p2 lab=inn}
C {devices/opin.sym} -300 -160 0 0 {name=p3 lab=on}
C {devices/opin.sym} -300 -140 0 0 {name=p4 lab=onb}
C {devices/ipin.sym} -300 -120 0 0 {name=p5 lab=vbn}
C {devices/iopin.sym} -300 -100 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -300 -80 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=R1 W=0.69 L=20.0 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 lab=inp}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 lab=inps}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=vss}
T {divider top, k near 0.56 puts the input at vdd/2} 40 -60 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 200 0 0 0 {name=R2 W=0.69 L=26.0 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 -30 0 0 {name=l4 lab=inps}
C {devices/lab_pin.sym} 200 30 0 0 {name=l5 lab=vss}
C {devices/lab_pin.sym} 180 0 0 0 {name=l6 lab=vss}
T {divider bottom} 240 -60 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 0 0 0 {name=C1 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 -30 0 0 {name=l7 lab=inp}
C {devices/lab_pin.sym} 400 30 0 0 {name=l8 lab=inps}
T {compensation, top} 440 -60 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 0 0 0 {name=C2 model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l9 lab=inps}
C {devices/lab_pin.sym} 600 30 0 0 {name=l10 lab=vss}
T {compensation, bottom with the pair gates} 640 -60 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 800 0 0 0 {name=R3 W=0.69 L=20.0 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 -30 0 0 {name=l11 lab=inn}
C {devices/lab_pin.sym} 800 30 0 0 {name=l12 lab=inns}
C {devices/lab_pin.sym} 780 0 0 0 {name=l13 lab=vss}
T {divider top, k near 0.56 puts the input at vdd/2} 840 -60 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 0 250 0 0 {name=R4 W=0.69 L=26.0 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 220 0 0 {name=l14 lab=inns}
C {devices/lab_pin.sym} 0 280 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} -20 250 0 0 {name=l16 lab=vss}
T {divider bottom} 40 190 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 250 0 0 {name=C3 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 220 0 0 {name=l17 lab=inn}
C {devices/lab_pin.sym} 200 280 0 0 {name=l18 lab=inns}
T {compensation, top} 240 190 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 250 0 0 {name=C4 model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 220 0 0 {name=l19 lab=inns}
C {devices/lab_pin.sym} 400 280 0 0 {name=l20 lab=vss}
T {compensation, bottom with the pair gates} 440 190 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 250 0 0 {name=M1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 220 0 0 {name=l21 lab=vbp}
C {devices/lab_pin.sym} 580 250 0 0 {name=l22 lab=inps}
C {devices/lab_pin.sym} 620 280 0 0 {name=l23 lab=nsp}
C {devices/lab_pin.sym} 620 250 0 0 {name=l24 lab=vss}
T {self-biased pair, lvt for ss} 640 190 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 250 0 0 {name=M2 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 220 0 0 {name=l25 lab=bp}
C {devices/lab_pin.sym} 780 250 0 0 {name=l26 lab=inns}
C {devices/lab_pin.sym} 820 280 0 0 {name=l27 lab=nsp}
C {devices/lab_pin.sym} 820 250 0 0 {name=l28 lab=vss}
T {matches the pair} 840 190 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 500 0 0 {name=M3 L=0.35 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 530 0 0 {name=l29 lab=vbp}
C {devices/lab_pin.sym} -20 500 0 0 {name=l30 lab=inps}
C {devices/lab_pin.sym} 20 470 0 0 {name=l31 lab=psp}
C {devices/lab_pin.sym} 20 500 0 0 {name=l32 lab=vdd}
T {complementary pair} 40 440 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 500 0 0 {name=M4 L=0.35 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 530 0 0 {name=l33 lab=bp}
C {devices/lab_pin.sym} 180 500 0 0 {name=l34 lab=inns}
C {devices/lab_pin.sym} 220 470 0 0 {name=l35 lab=psp}
C {devices/lab_pin.sym} 220 500 0 0 {name=l36 lab=vdd}
T {matches it} 240 440 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 500 0 0 {name=M5 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 470 0 0 {name=l37 lab=nsp}
C {devices/lab_pin.sym} 380 500 0 0 {name=l38 lab=vbp}
C {devices/lab_pin.sym} 420 530 0 0 {name=l39 lab=vss}
C {devices/lab_pin.sym} 420 500 0 0 {name=l40 lab=vss}
T {tail, biased from its own side} 440 440 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 500 0 0 {name=M6 L=0.35 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 530 0 0 {name=l41 lab=psp}
C {devices/lab_pin.sym} 580 500 0 0 {name=l42 lab=vbp}
C {devices/lab_pin.sym} 620 470 0 0 {name=l43 lab=vdd}
C {devices/lab_pin.sym} 620 500 0 0 {name=l44 lab=vdd}
T {tail, biased from its own side} 640 440 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 500 0 0 {name=M7 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 470 0 0 {name=l45 lab=vbq}
C {devices/lab_pin.sym} 780 500 0 0 {name=l46 lab=inns}
C {devices/lab_pin.sym} 820 530 0 0 {name=l47 lab=nsn}
C {devices/lab_pin.sym} 820 500 0 0 {name=l48 lab=vss}
T {self-biased pair, lvt for ss} 840 440 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 750 0 0 {name=M8 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 720 0 0 {name=l49 lab=bn}
C {devices/lab_pin.sym} -20 750 0 0 {name=l50 lab=inps}
C {devices/lab_pin.sym} 20 780 0 0 {name=l51 lab=nsn}
C {devices/lab_pin.sym} 20 750 0 0 {name=l52 lab=vss}
T {matches the pair} 40 690 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 750 0 0 {name=M9 L=0.35 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 780 0 0 {name=l53 lab=vbq}
C {devices/lab_pin.sym} 180 750 0 0 {name=l54 lab=inns}
C {devices/lab_pin.sym} 220 720 0 0 {name=l55 lab=psn}
C {devices/lab_pin.sym} 220 750 0 0 {name=l56 lab=vdd}
T {complementary pair} 240 690 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 750 0 0 {name=M10 L=0.35 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 780 0 0 {name=l57 lab=bn}
C {devices/lab_pin.sym} 380 750 0 0 {name=l58 lab=inps}
C {devices/lab_pin.sym} 420 720 0 0 {name=l59 lab=psn}
C {devices/lab_pin.sym} 420 750 0 0 {name=l60 lab=vdd}
T {matches it} 440 690 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 750 0 0 {name=M11 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 720 0 0 {name=l61 lab=nsn}
C {devices/lab_pin.sym} 580 750 0 0 {name=l62 lab=vbq}
C {devices/lab_pin.sym} 620 780 0 0 {name=l63 lab=vss}
C {devices/lab_pin.sym} 620 750 0 0 {name=l64 lab=vss}
T {tail, biased from its own side} 640 690 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 750 0 0 {name=M12 L=0.35 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 780 0 0 {name=l65 lab=psn}
C {devices/lab_pin.sym} 780 750 0 0 {name=l66 lab=vbq}
C {devices/lab_pin.sym} 820 720 0 0 {name=l67 lab=vdd}
C {devices/lab_pin.sym} 820 750 0 0 {name=l68 lab=vdd}
T {tail, biased from its own side} 840 690 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1000 0 0 {name=M13 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 970 0 0 {name=l69 lab=mp}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l70 lab=bp}
C {devices/lab_pin.sym} 20 1030 0 0 {name=l71 lab=vss}
C {devices/lab_pin.sym} 20 1000 0 0 {name=l72 lab=vss}
T {first inverter, light load on the amplifier} 40 940 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1000 0 0 {name=M14 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1030 0 0 {name=l73 lab=mp}
C {devices/lab_pin.sym} 180 1000 0 0 {name=l74 lab=bp}
C {devices/lab_pin.sym} 220 970 0 0 {name=l75 lab=vdd}
C {devices/lab_pin.sym} 220 1000 0 0 {name=l76 lab=vdd}
T {first inverter} 240 940 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1000 0 0 {name=M15 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 970 0 0 {name=l77 lab=on}
C {devices/lab_pin.sym} 380 1000 0 0 {name=l78 lab=mp}
C {devices/lab_pin.sym} 420 1030 0 0 {name=l79 lab=vss}
C {devices/lab_pin.sym} 420 1000 0 0 {name=l80 lab=vss}
T {output inverter, sized for its load} 440 940 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1000 0 0 {name=M16 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1030 0 0 {name=l81 lab=on}
C {devices/lab_pin.sym} 580 1000 0 0 {name=l82 lab=mp}
C {devices/lab_pin.sym} 620 970 0 0 {name=l83 lab=vdd}
C {devices/lab_pin.sym} 620 1000 0 0 {name=l84 lab=vdd}
T {output inverter} 640 940 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1000 0 0 {name=M17 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 970 0 0 {name=l85 lab=mn}
C {devices/lab_pin.sym} 780 1000 0 0 {name=l86 lab=bn}
C {devices/lab_pin.sym} 820 1030 0 0 {name=l87 lab=vss}
C {devices/lab_pin.sym} 820 1000 0 0 {name=l88 lab=vss}
T {first inverter, light load on the amplifier} 840 940 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1250 0 0 {name=M18 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1280 0 0 {name=l89 lab=mn}
C {devices/lab_pin.sym} -20 1250 0 0 {name=l90 lab=bn}
C {devices/lab_pin.sym} 20 1220 0 0 {name=l91 lab=vdd}
C {devices/lab_pin.sym} 20 1250 0 0 {name=l92 lab=vdd}
T {first inverter} 40 1190 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1250 0 0 {name=M19 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1220 0 0 {name=l93 lab=onb}
C {devices/lab_pin.sym} 180 1250 0 0 {name=l94 lab=mn}
C {devices/lab_pin.sym} 220 1280 0 0 {name=l95 lab=vss}
C {devices/lab_pin.sym} 220 1250 0 0 {name=l96 lab=vss}
T {output inverter, sized for its load} 240 1190 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1250 0 0 {name=M20 L=0.15 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1280 0 0 {name=l97 lab=onb}
C {devices/lab_pin.sym} 380 1250 0 0 {name=l98 lab=mn}
C {devices/lab_pin.sym} 420 1220 0 0 {name=l99 lab=vdd}
C {devices/lab_pin.sym} 420 1250 0 0 {name=l100 lab=vdd}
T {output inverter} 440 1190 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1250 0 0 {name=M21 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1220 0 0 {name=l101 lab=mn}
C {devices/lab_pin.sym} 580 1250 0 0 {name=l102 lab=mp}
C {devices/lab_pin.sym} 620 1280 0 0 {name=l103 lab=vss}
C {devices/lab_pin.sym} 620 1250 0 0 {name=l104 lab=vss}
T {weak cross-couple, aligns on and onb} 640 1190 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1250 0 0 {name=M22 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1280 0 0 {name=l105 lab=mn}
C {devices/lab_pin.sym} 780 1250 0 0 {name=l106 lab=mp}
C {devices/lab_pin.sym} 820 1220 0 0 {name=l107 lab=vdd}
C {devices/lab_pin.sym} 820 1250 0 0 {name=l108 lab=vdd}
T {weak cross-couple} 840 1190 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1500 0 0 {name=M23 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1470 0 0 {name=l109 lab=mp}
C {devices/lab_pin.sym} -20 1500 0 0 {name=l110 lab=mn}
C {devices/lab_pin.sym} 20 1530 0 0 {name=l111 lab=vss}
C {devices/lab_pin.sym} 20 1500 0 0 {name=l112 lab=vss}
T {weak cross-couple} 40 1440 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1500 0 0 {name=M24 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1530 0 0 {name=l113 lab=mp}
C {devices/lab_pin.sym} 180 1500 0 0 {name=l114 lab=mn}
C {devices/lab_pin.sym} 220 1470 0 0 {name=l115 lab=vdd}
C {devices/lab_pin.sym} 220 1500 0 0 {name=l116 lab=vdd}
T {weak cross-couple} 240 1440 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1500 0 0 {name=M25 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1470 0 0 {name=l117 lab=vss}
C {devices/lab_pin.sym} 380 1500 0 0 {name=l118 lab=mp}
C {devices/lab_pin.sym} 420 1530 0 0 {name=l119 lab=vss}
C {devices/lab_pin.sym} 420 1500 0 0 {name=l120 lab=vss}
T {dummy gate, evens mp with mn} 440 1440 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1500 0 0 {name=M26 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1530 0 0 {name=l121 lab=vdd}
C {devices/lab_pin.sym} 580 1500 0 0 {name=l122 lab=mp}
C {devices/lab_pin.sym} 620 1470 0 0 {name=l123 lab=vdd}
C {devices/lab_pin.sym} 620 1500 0 0 {name=l124 lab=vdd}
T {dummy gate, evens mp with mn} 640 1440 0 0 0.15 0.15 {}
