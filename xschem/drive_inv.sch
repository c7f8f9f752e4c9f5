v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -100 0 0 {name=p1 lab=on}
C {devices/ipin.sym} -400 -80 0 0 {name=p2 lab=onb}
C {devices/iopin.sym} -400 -60 0 0 {name=p3 lab=vdrv}
C {devices/opin.sym} -400 -40 0 0 {name=p4 lab=gate}
C {devices/iopin.sym} -400 -20 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -400 0 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -600 0 0 {name=Mbufap L=0.15 W=4.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -630 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 20 -570 0 0 {name=l2 lab=onb_1}
C {devices/lab_pin.sym} -20 -600 0 0 {name=l3 lab=onb}
C {devices/lab_pin.sym} 20 -600 0 0 {name=l4 lab=vdd}
T {buffer, light load on the converter} 40 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -500 0 0 {name=Mbufan L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -530 0 0 {name=l5 lab=onb_1}
C {devices/lab_pin.sym} 20 -470 0 0 {name=l6 lab=vss}
C {devices/lab_pin.sym} -20 -500 0 0 {name=l7 lab=onb}
C {devices/lab_pin.sym} 20 -500 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 -600 0 0 {name=Mbufbp L=0.15 W=16.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -630 0 0 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 320 -570 0 0 {name=l10 lab=drive_b}
C {devices/lab_pin.sym} 280 -600 0 0 {name=l11 lab=onb_1}
C {devices/lab_pin.sym} 320 -600 0 0 {name=l12 lab=vdd}
T {buffer, drives the pull-up and pull-down gates} 340 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -500 0 0 {name=Mbufbn L=0.15 W=8.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -530 0 0 {name=l13 lab=drive_b}
C {devices/lab_pin.sym} 320 -470 0 0 {name=l14 lab=vss}
C {devices/lab_pin.sym} 280 -500 0 0 {name=l15 lab=onb_1}
C {devices/lab_pin.sym} 320 -500 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 -600 0 0 {name=Mhelpap L=0.15 W=4.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -630 0 0 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 620 -570 0 0 {name=l18 lab=on_1}
C {devices/lab_pin.sym} 580 -600 0 0 {name=l19 lab=on}
C {devices/lab_pin.sym} 620 -600 0 0 {name=l20 lab=vdd}
T {buffer, light load on the converter} 640 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -500 0 0 {name=Mhelpan L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -530 0 0 {name=l21 lab=on_1}
C {devices/lab_pin.sym} 620 -470 0 0 {name=l22 lab=vss}
C {devices/lab_pin.sym} 580 -500 0 0 {name=l23 lab=on}
C {devices/lab_pin.sym} 620 -500 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 -600 0 0 {name=Mhelpbp L=0.15 W=12.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -630 0 0 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 920 -570 0 0 {name=l26 lab=drive_h}
C {devices/lab_pin.sym} 880 -600 0 0 {name=l27 lab=on_1}
C {devices/lab_pin.sym} 920 -600 0 0 {name=l28 lab=vdd}
T {buffer, drives the helper gate} 940 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -500 0 0 {name=Mhelpbn L=0.15 W=6.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -530 0 0 {name=l29 lab=drive_h}
C {devices/lab_pin.sym} 920 -470 0 0 {name=l30 lab=vss}
C {devices/lab_pin.sym} 880 -500 0 0 {name=l31 lab=on_1}
C {devices/lab_pin.sym} 920 -500 0 0 {name=l32 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -100 0 0 {name=Mpullup L=0.35 W=80.0 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -130 0 0 {name=l33 lab=vdrv}
C {devices/lab_pin.sym} 20 -70 0 0 {name=l34 lab=gate}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l35 lab=drive_b}
C {devices/lab_pin.sym} 20 -100 0 0 {name=l36 lab=vdrv}
T {pull-up, lvt with its well on vdrv, wide so the gate reaches vdrv at ss} 40 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -100 0 0 {name=Mhelper L=0.15 W=60.0 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -130 0 0 {name=l37 lab=vdrv}
C {devices/lab_pin.sym} 420 -70 0 0 {name=l38 lab=gate}
C {devices/lab_pin.sym} 380 -100 0 0 {name=l39 lab=drive_h}
C {devices/lab_pin.sym} 420 -100 0 0 {name=l40 lab=vss}
T {helper, full-swing gate, carries the first part of the turn-on charge} 440 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -100 0 0 {name=Mpulldown L=0.15 W=10.0 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -130 0 0 {name=l41 lab=gate}
C {devices/lab_pin.sym} 820 -70 0 0 {name=l42 lab=vss}
C {devices/lab_pin.sym} 780 -100 0 0 {name=l43 lab=drive_b}
C {devices/lab_pin.sym} 820 -100 0 0 {name=l44 lab=vss}
T {pull-down, narrow so turn-off is not far ahead of turn-on} 840 -120 0 0 0.2 0.2 {}
