v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -300 -100 0 0 {name=p1 lab=on}
C {devices/ipin.sym} -300 -80 0 0 {name=p2 lab=onb}
C {devices/iopin.sym} -300 -60 0 0 {name=p3 lab=vdrv}
C {devices/opin.sym} -300 -40 0 0 {name=p4 lab=gate}
C {devices/iopin.sym} -300 -20 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -100 0 0 {name=Mpullup L=0.35 W=16.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -130 0 0 {name=l1 lab=vdrv}
C {devices/lab_pin.sym} 20 -70 0 0 {name=l2 lab=gate}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l3 lab=onb}
C {devices/lab_pin.sym} 20 -100 0 0 {name=l4 lab=vdrv}
T {pull-up from vdrv, lvt with well on vdrv, settles the gate at vdrv} 40 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 100 0 0 {name=Mhelper L=0.15 W=12.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 70 0 0 {name=l5 lab=vdrv}
C {devices/lab_pin.sym} 20 130 0 0 {name=l6 lab=gate}
C {devices/lab_pin.sym} -20 100 0 0 {name=l7 lab=on}
C {devices/lab_pin.sym} 20 100 0 0 {name=l8 lab=vss}
T {helper, full-swing gate, carries most of the turn-on charge} 40 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 100 0 0 {name=Mpulldown L=0.15 W=8.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 70 0 0 {name=l9 lab=gate}
C {devices/lab_pin.sym} 420 130 0 0 {name=l10 lab=vss}
C {devices/lab_pin.sym} 380 100 0 0 {name=l11 lab=onb}
C {devices/lab_pin.sym} 420 100 0 0 {name=l12 lab=vss}
T {pull-down, narrow so turn-off matches the later turn-on} 440 80 0 0 0.2 0.2 {}
