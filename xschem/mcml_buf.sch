v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -300 -200 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -300 -180 0 0 {name=p2 lab=inn}
C {devices/opin.sym} -300 -160 0 0 {name=p3 lab=outp}
C {devices/opin.sym} -300 -140 0 0 {name=p4 lab=outn}
C {devices/ipin.sym} -300 -120 0 0 {name=p5 lab=vbn}
C {devices/iopin.sym} -300 -100 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -300 -80 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=outn}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=inp}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=tail}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {pair, switches fully on 0.4 V} 40 -60 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=M2 L=0.15 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l5 lab=outp}
C {devices/lab_pin.sym} 180 0 0 0 {name=l6 lab=inn}
C {devices/lab_pin.sym} 220 30 0 0 {name=l7 lab=tail}
C {devices/lab_pin.sym} 220 0 0 0 {name=l8 lab=vss}
T {pair, matches M1} 240 -60 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=M3 L=0.5 W=40 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l9 lab=tail}
C {devices/lab_pin.sym} 380 0 0 0 {name=l10 lab=vbn}
C {devices/lab_pin.sym} 420 30 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 420 0 0 0 {name=l12 lab=vss}
T {0.5 mA tail, 10 units of vbn} 440 -60 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 600 0 0 0 {name=R1 W=2 L=3.7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 600 30 0 0 {name=l14 lab=outp}
C {devices/lab_pin.sym} 580 0 0 0 {name=l15 lab=vss}
T {800 ohm, 0.4 V swing at 0.5 mA} 640 -60 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 800 0 0 0 {name=R2 W=2 L=3.7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 -30 0 0 {name=l16 lab=vdd}
C {devices/lab_pin.sym} 800 30 0 0 {name=l17 lab=outn}
C {devices/lab_pin.sym} 780 0 0 0 {name=l18 lab=vss}
T {800 ohm, matches R1} 840 -60 0 0 0.15 0.15 {}
