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
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=R1 W=0.69 L=14.8 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 lab=inps}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 lab=inp}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=vss}
T {divider top, k = 0.85, o low state sets tail Vds} 30 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 250 0 0 0 {name=R2 W=0.69 L=89.1 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 250 -30 0 0 {name=l4 lab=vss}
C {devices/lab_pin.sym} 250 30 0 0 {name=l5 lab=inps}
C {devices/lab_pin.sym} 230 0 0 0 {name=l6 lab=vss}
T {divider bottom} 280 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 0 0 0 {name=C1 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 -30 0 0 {name=l7 lab=inp}
C {devices/lab_pin.sym} 500 30 0 0 {name=l8 lab=inps}
T {speed-up cap across R1, 0.2 pF} 530 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 750 0 0 0 {name=R3 W=0.69 L=14.8 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 750 -30 0 0 {name=l9 lab=inns}
C {devices/lab_pin.sym} 750 30 0 0 {name=l10 lab=inn}
C {devices/lab_pin.sym} 730 0 0 0 {name=l11 lab=vss}
T {divider top, matches R1} 780 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1000 0 0 0 {name=R4 W=0.69 L=89.1 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1000 -30 0 0 {name=l12 lab=vss}
C {devices/lab_pin.sym} 1000 30 0 0 {name=l13 lab=inns}
C {devices/lab_pin.sym} 980 0 0 0 {name=l14 lab=vss}
T {divider bottom, matches R2} 1030 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 250 0 0 {name=C2 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 220 0 0 {name=l15 lab=inn}
C {devices/lab_pin.sym} 0 280 0 0 {name=l16 lab=inns}
T {speed-up cap, matches C1} 30 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 250 250 0 0 {name=M1 L=0.15 W=20.0 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 270 220 0 0 {name=l17 lab=d1}
C {devices/lab_pin.sym} 270 280 0 0 {name=l18 lab=ts}
C {devices/lab_pin.sym} 230 250 0 0 {name=l19 lab=inps}
C {devices/lab_pin.sym} 270 250 0 0 {name=l20 lab=vss}
T {pair, lvt for tail headroom at ss} 290 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 250 0 0 {name=M2 L=0.15 W=20.0 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 220 0 0 {name=l21 lab=o}
C {devices/lab_pin.sym} 520 280 0 0 {name=l22 lab=ts}
C {devices/lab_pin.sym} 480 250 0 0 {name=l23 lab=inns}
C {devices/lab_pin.sym} 520 250 0 0 {name=l24 lab=vss}
T {pair, matches M1, o high when inp high} 540 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 750 250 0 0 {name=M3 L=0.5 W=40.0 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 770 220 0 0 {name=l25 lab=ts}
C {devices/lab_pin.sym} 770 280 0 0 {name=l26 lab=vss}
C {devices/lab_pin.sym} 730 250 0 0 {name=l27 lab=vbn}
C {devices/lab_pin.sym} 770 250 0 0 {name=l28 lab=vss}
T {0.5 mA tail, 10 units of vbn} 790 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 250 0 0 {name=M15 L=5.0 W=10.0 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 220 0 0 {name=l29 lab=vss}
C {devices/lab_pin.sym} 1020 280 0 0 {name=l30 lab=vss}
C {devices/lab_pin.sym} 980 250 0 0 {name=l31 lab=ts}
C {devices/lab_pin.sym} 1020 250 0 0 {name=l32 lab=vss}
T {MOS cap, 0.4 pF, eases the tail dip at the crossing} 1040 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 500 0 0 {name=M4 L=0.15 W=16.0 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 470 0 0 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 20 530 0 0 {name=l34 lab=d1}
C {devices/lab_pin.sym} -20 500 0 0 {name=l35 lab=d1}
C {devices/lab_pin.sym} 20 500 0 0 {name=l36 lab=vdd}
T {mirror diode, wide so M1 stays saturated} 40 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 250 500 0 0 {name=M5 L=0.15 W=16.0 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 270 470 0 0 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 270 530 0 0 {name=l38 lab=o}
C {devices/lab_pin.sym} 230 500 0 0 {name=l39 lab=d1}
C {devices/lab_pin.sym} 270 500 0 0 {name=l40 lab=vdd}
T {mirror output, matches M4} 290 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 500 0 0 {name=M6 L=0.15 W=8.0 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 470 0 0 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 520 530 0 0 {name=l42 lab=fa}
C {devices/lab_pin.sym} 480 500 0 0 {name=l43 lab=o}
C {devices/lab_pin.sym} 520 500 0 0 {name=l44 lab=vdd}
T {full-swing inverter, trip high for o low near 0.4 vdd} 540 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 750 500 0 0 {name=M7 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 770 470 0 0 {name=l45 lab=fa}
C {devices/lab_pin.sym} 770 530 0 0 {name=l46 lab=vss}
C {devices/lab_pin.sym} 730 500 0 0 {name=l47 lab=o}
C {devices/lab_pin.sym} 770 500 0 0 {name=l48 lab=vss}
T {full-swing inverter, light load on o} 790 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 500 0 0 {name=M8 L=0.15 W=5.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 470 0 0 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 1020 530 0 0 {name=l50 lab=on}
C {devices/lab_pin.sym} 980 500 0 0 {name=l51 lab=fa}
C {devices/lab_pin.sym} 1020 500 0 0 {name=l52 lab=vdd}
T {taper, drives on} 1040 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 750 0 0 {name=M9 L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 720 0 0 {name=l53 lab=on}
C {devices/lab_pin.sym} 20 780 0 0 {name=l54 lab=vss}
C {devices/lab_pin.sym} -20 750 0 0 {name=l55 lab=fa}
C {devices/lab_pin.sym} 20 750 0 0 {name=l56 lab=vss}
T {taper, drives on} 40 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 250 750 0 0 {name=M10 L=0.15 W=16.0 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 270 720 0 0 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 270 780 0 0 {name=l58 lab=onb}
C {devices/lab_pin.sym} 230 750 0 0 {name=l59 lab=on}
C {devices/lab_pin.sym} 270 750 0 0 {name=l60 lab=vdd}
T {taper, drives onb} 290 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 750 0 0 {name=M11 L=0.15 W=8.0 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 720 0 0 {name=l61 lab=onb}
C {devices/lab_pin.sym} 520 780 0 0 {name=l62 lab=vss}
C {devices/lab_pin.sym} 480 750 0 0 {name=l63 lab=on}
C {devices/lab_pin.sym} 520 750 0 0 {name=l64 lab=vss}
T {taper, drives onb} 540 730 0 0 0.2 0.2 {}
