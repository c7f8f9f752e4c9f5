v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/opin.sym} -400 -400 0 0 {name=p1 lab=vtarget}
C {devices/iopin.sym} -400 -380 0 0 {name=p2 lab=vdd}
C {devices/iopin.sym} -400 -360 0 0 {name=p3 lab=vss}
T {Vgs over R loop} 0 -150 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=d1}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=g}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {15 uA, near its zero-temperature-coefficient current} 40 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 200 0 0 {name=R W=1 L=160 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -20 200 0 0 {name=l5 lab=vss}
C {devices/lab_pin.sym} 0 170 0 0 {name=l6 lab=g}
C {devices/lab_pin.sym} 0 230 0 0 {name=l7 lab=vss}
T {52k, the loop current is Vgs of M1 over R} 40 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 400 0 0 {name=M2 L=0.5 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 0 {name=l8 lab=b}
C {devices/lab_pin.sym} -20 400 0 0 {name=l9 lab=d1}
C {devices/lab_pin.sym} 20 430 0 0 {name=l10 lab=g}
C {devices/lab_pin.sym} 20 400 0 0 {name=l11 lab=g}
T {follower, isolated p-well on its source, so that M4 keeps 0.13 V at 1.62 V} 40 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 0 0 0 {name=M3 L=2 W=40 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 30 0 0 {name=l12 lab=b}
C {devices/lab_pin.sym} 280 0 0 0 {name=l13 lab=b}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l14 lab=vdd}
C {devices/lab_pin.sym} 320 0 0 0 {name=l15 lab=vdd}
T {mirror diode} 340 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 200 0 0 {name=M4 L=2 W=40 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 230 0 0 {name=l16 lab=d1}
C {devices/lab_pin.sym} 280 200 0 0 {name=l17 lab=b}
C {devices/lab_pin.sym} 320 170 0 0 {name=l18 lab=vdd}
C {devices/lab_pin.sym} 320 200 0 0 {name=l19 lab=vdd}
T {feeds M1} 340 140 0 0 0.2 0.2 {}
T {target} 600 -150 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 0 0 0 {name=M5 L=2 W=280 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 30 0 0 {name=l20 lab=vtarget}
C {devices/lab_pin.sym} 580 0 0 0 {name=l21 lab=b}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l22 lab=vdd}
C {devices/lab_pin.sym} 620 0 0 0 {name=l23 lab=vdd}
T {seven times the loop current, about 110 uA} 640 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 200 0 0 {name=RC W=1 L=6.9 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 580 200 0 0 {name=l24 lab=vss}
C {devices/lab_pin.sym} 600 170 0 0 {name=l25 lab=vtarget}
C {devices/lab_pin.sym} 600 230 0 0 {name=l26 lab=vss}
T {matched to R, so that vtarget is 7 Vgs RC/R, 0.30 to 0.32 V} 640 140 0 0 0.2 0.2 {}
T {start-up} 900 -150 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=MS1 L=10 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 30 0 0 {name=l27 lab=st}
C {devices/lab_pin.sym} 880 0 0 0 {name=l28 lab=vss}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 920 0 0 0 {name=l30 lab=vdd}
T {weak pull-up, under 1 uA} 940 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 200 0 0 {name=MS2 L=0.5 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 170 0 0 {name=l31 lab=st}
C {devices/lab_pin.sym} 880 200 0 0 {name=l32 lab=g}
C {devices/lab_pin.sym} 920 230 0 0 {name=l33 lab=vss}
C {devices/lab_pin.sym} 920 200 0 0 {name=l34 lab=vss}
T {clears st once g is up} 940 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 400 0 0 {name=MS3 L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 370 0 0 {name=l35 lab=b}
C {devices/lab_pin.sym} 880 400 0 0 {name=l36 lab=st}
C {devices/lab_pin.sym} 920 430 0 0 {name=l37 lab=g}
C {devices/lab_pin.sym} 920 400 0 0 {name=l38 lab=vss}
T {turns the mirror on from the zero-current state} 940 340 0 0 0.2 0.2 {}
