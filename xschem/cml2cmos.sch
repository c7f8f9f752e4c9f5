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
C {devices/ipin.sym} -300 -110 0 0 {name=p8 lab=en}
C {devices/ipin.sym} -300 -100 0 0 {name=p9 lab=dis}
C {devices/iopin.sym} -300 -90 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -300 -70 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=R1 W=0.69 L=20.8 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 lab=inp}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 lab=inps}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=vss}
T {divider top, k 0.8 keeps the tail 80 mV above Vdsat at ss} 40 -60 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 250 0 0 0 {name=R2 W=0.69 L=83.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 250 -30 0 0 {name=l4 lab=inps}
C {devices/lab_pin.sym} 250 30 0 0 {name=l5 lab=dvs}
C {devices/lab_pin.sym} 230 0 0 0 {name=l6 lab=vss}
T {divider bottom} 290 -60 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 500 0 0 0 {name=R3 W=0.69 L=20.8 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 500 -30 0 0 {name=l7 lab=inn}
C {devices/lab_pin.sym} 500 30 0 0 {name=l8 lab=inns}
C {devices/lab_pin.sym} 480 0 0 0 {name=l9 lab=vss}
T {divider top, k 0.8 keeps the tail 80 mV above Vdsat at ss} 540 -60 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 750 0 0 0 {name=R4 W=0.69 L=83.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 750 -30 0 0 {name=l10 lab=inns}
C {devices/lab_pin.sym} 750 30 0 0 {name=l11 lab=dvs}
C {devices/lab_pin.sym} 730 0 0 0 {name=l12 lab=vss}
T {divider bottom} 790 -60 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 0 0 0 {name=C1 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 -30 0 0 {name=l13 lab=inp}
C {devices/lab_pin.sym} 1000 30 0 0 {name=l14 lab=inps}
T {compensation top, 0.2 pF} 1040 -60 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 250 0 0 {name=C2 model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 220 0 0 {name=l15 lab=inps}
C {devices/lab_pin.sym} 0 280 0 0 {name=l16 lab=vss}
T {compensation bottom, with the pair gate gives k 0.8} 40 190 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 250 250 0 0 {name=C3 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 250 220 0 0 {name=l17 lab=inn}
C {devices/lab_pin.sym} 250 280 0 0 {name=l18 lab=inns}
T {compensation top, matches C1} 290 190 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 250 0 0 {name=C4 model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 220 0 0 {name=l19 lab=inns}
C {devices/lab_pin.sym} 500 280 0 0 {name=l20 lab=vss}
T {compensation bottom, matches C2} 540 190 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 750 250 0 0 {name=M1 L=0.15 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 770 220 0 0 {name=l21 lab=dn}
C {devices/lab_pin.sym} 730 250 0 0 {name=l22 lab=inns}
C {devices/lab_pin.sym} 770 280 0 0 {name=l23 lab=ts}
C {devices/lab_pin.sym} 770 250 0 0 {name=l24 lab=vss}
T {pair, lvt for tail headroom at ss} 790 190 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 250 0 0 {name=M2 L=0.15 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 220 0 0 {name=l25 lab=dp}
C {devices/lab_pin.sym} 980 250 0 0 {name=l26 lab=inps}
C {devices/lab_pin.sym} 1020 280 0 0 {name=l27 lab=ts}
C {devices/lab_pin.sym} 1020 250 0 0 {name=l28 lab=vss}
T {pair, matches M1} 1040 190 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 500 0 0 {name=M3 L=0.5 W=28 nf=7 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 470 0 0 {name=l29 lab=ts}
C {devices/lab_pin.sym} -20 500 0 0 {name=l30 lab=vbn}
C {devices/lab_pin.sym} 20 530 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 20 500 0 0 {name=l32 lab=vss}
T {0.35 mA tail, 7 units of vbn} 40 440 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 250 500 0 0 {name=M4 L=0.15 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 270 530 0 0 {name=l33 lab=dp}
C {devices/lab_pin.sym} 230 500 0 0 {name=l34 lab=dp}
C {devices/lab_pin.sym} 270 470 0 0 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 270 500 0 0 {name=l36 lab=vdd}
T {diode, pull-up side} 290 440 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 500 0 0 {name=M5 L=0.15 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 530 0 0 {name=l37 lab=o}
C {devices/lab_pin.sym} 480 500 0 0 {name=l38 lab=dp}
C {devices/lab_pin.sym} 520 470 0 0 {name=l39 lab=vdd}
C {devices/lab_pin.sym} 520 500 0 0 {name=l40 lab=vdd}
T {pull-up mirror 1:2, o swings rail to rail} 540 440 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 750 500 0 0 {name=M6 L=0.15 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 770 530 0 0 {name=l41 lab=dn}
C {devices/lab_pin.sym} 730 500 0 0 {name=l42 lab=dn}
C {devices/lab_pin.sym} 770 470 0 0 {name=l43 lab=vdd}
C {devices/lab_pin.sym} 770 500 0 0 {name=l44 lab=vdd}
T {diode, pull-down side, matches M4} 790 440 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 500 0 0 {name=M7 L=0.15 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 530 0 0 {name=l45 lab=nd}
C {devices/lab_pin.sym} 980 500 0 0 {name=l46 lab=dn}
C {devices/lab_pin.sym} 1020 470 0 0 {name=l47 lab=vdd}
C {devices/lab_pin.sym} 1020 500 0 0 {name=l48 lab=vdd}
T {mirror 1:1 into the nfet diode} 1040 440 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 750 0 0 {name=M8 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 720 0 0 {name=l49 lab=nd}
C {devices/lab_pin.sym} -20 750 0 0 {name=l50 lab=nd}
C {devices/lab_pin.sym} 20 780 0 0 {name=l51 lab=vss}
C {devices/lab_pin.sym} 20 750 0 0 {name=l52 lab=vss}
T {nfet diode} 40 690 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 250 750 0 0 {name=M9 L=0.15 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 270 720 0 0 {name=l53 lab=o}
C {devices/lab_pin.sym} 230 750 0 0 {name=l54 lab=nd}
C {devices/lab_pin.sym} 270 780 0 0 {name=l55 lab=vss}
C {devices/lab_pin.sym} 270 750 0 0 {name=l56 lab=vss}
T {pull-down mirror 1:1.25, against M5 sets equal edges} 290 690 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 750 0 0 {name=M10 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 780 0 0 {name=l57 lab=fa}
C {devices/lab_pin.sym} 480 750 0 0 {name=l58 lab=o}
C {devices/lab_pin.sym} 520 720 0 0 {name=l59 lab=vdd}
C {devices/lab_pin.sym} 520 750 0 0 {name=l60 lab=vdd}
T {first inverter, light load on o} 540 690 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 750 750 0 0 {name=M11 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 770 720 0 0 {name=l61 lab=fa}
C {devices/lab_pin.sym} 730 750 0 0 {name=l62 lab=o}
C {devices/lab_pin.sym} 770 780 0 0 {name=l63 lab=vss}
C {devices/lab_pin.sym} 770 750 0 0 {name=l64 lab=vss}
T {first inverter} 790 690 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 750 0 0 {name=M12 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 780 0 0 {name=l65 lab=on}
C {devices/lab_pin.sym} 980 750 0 0 {name=l66 lab=fa}
C {devices/lab_pin.sym} 1020 720 0 0 {name=l67 lab=vdd}
C {devices/lab_pin.sym} 1020 750 0 0 {name=l68 lab=vdd}
T {drives on, strong nfet keeps the edges equal over supply} 1040 690 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1000 0 0 {name=M13 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 970 0 0 {name=l69 lab=on}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l70 lab=fa}
C {devices/lab_pin.sym} 20 1030 0 0 {name=l71 lab=vss}
C {devices/lab_pin.sym} 20 1000 0 0 {name=l72 lab=vss}
T {drives on} 40 940 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 250 1000 0 0 {name=M14 L=0.15 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 270 1030 0 0 {name=l73 lab=onb}
C {devices/lab_pin.sym} 230 1000 0 0 {name=l74 lab=on}
C {devices/lab_pin.sym} 270 970 0 0 {name=l75 lab=vdd}
C {devices/lab_pin.sym} 270 1000 0 0 {name=l76 lab=vdd}
T {drives onb and the drive buffer} 290 940 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 1000 0 0 {name=M15 L=0.15 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 970 0 0 {name=l77 lab=onb}
C {devices/lab_pin.sym} 480 1000 0 0 {name=l78 lab=on}
C {devices/lab_pin.sym} 520 1030 0 0 {name=l79 lab=vss}
C {devices/lab_pin.sym} 520 1000 0 0 {name=l80 lab=vss}
T {drives onb} 540 940 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1200 0 0 {name=Mdv L=0.15 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1170 0 0 {name=l81 lab=dvs}
C {devices/lab_pin.sym} 1180 1200 0 0 {name=l82 lab=en}
C {devices/lab_pin.sym} 1220 1230 0 0 {name=l83 lab=vss}
C {devices/lab_pin.sym} 1220 1200 0 0 {name=l84 lab=vss}
T {divider foot, off while disabled; 0.3 kohm against the 38 kohm leg} 1240 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1200 0 0 {name=Mhold L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 1170 0 0 {name=l85 lab=o}
C {devices/lab_pin.sym} 1480 1200 0 0 {name=l86 lab=dis}
C {devices/lab_pin.sym} 1520 1230 0 0 {name=l87 lab=vss}
C {devices/lab_pin.sym} 1520 1200 0 0 {name=l88 lab=vss}
T {holds the bit low while the tail is off} 1540 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1450 0 0 {name=Mdvcap L=8 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1420 0 0 {name=l97 lab=vss}
C {devices/lab_pin.sym} 1180 1450 0 0 {name=l98 lab=dvs}
C {devices/lab_pin.sym} 1220 1480 0 0 {name=l99 lab=vss}
C {devices/lab_pin.sym} 1220 1450 0 0 {name=l100 lab=vss}
T {0.7 pF on dvs takes the charge that en couples through XMdv at release} 1240 1390 0 0 0.2 0.2 {}
