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
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=outn}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=inp}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=tail}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {pair, steers 0.75 mA fully on 0.4 V} 40 -60 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 250 0 0 0 {name=M2 L=0.15 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 270 -30 0 0 {name=l5 lab=outp}
C {devices/lab_pin.sym} 230 0 0 0 {name=l6 lab=inn}
C {devices/lab_pin.sym} 270 30 0 0 {name=l7 lab=tail}
C {devices/lab_pin.sym} 270 0 0 0 {name=l8 lab=vss}
T {pair, matches M1} 290 -60 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 0 0 0 {name=M3 L=0.5 W=60 nf=15 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -30 0 0 {name=l9 lab=tail}
C {devices/lab_pin.sym} 480 0 0 0 {name=l10 lab=vbn}
C {devices/lab_pin.sym} 520 30 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 520 0 0 0 {name=l12 lab=vss}
T {0.75 mA tail, 15 units of vbn, drives the fanout of A} 540 -60 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 750 0 0 0 {name=R1 W=3 L=3.7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 750 -30 0 0 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 750 30 0 0 {name=l14 lab=outp}
C {devices/lab_pin.sym} 730 0 0 0 {name=l15 lab=vss}
T {about 530 ohm, 0.4 V swing at 0.75 mA} 790 -60 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1000 0 0 0 {name=R2 W=3 L=3.7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1000 -30 0 0 {name=l16 lab=vdd}
C {devices/lab_pin.sym} 1000 30 0 0 {name=l17 lab=outn}
C {devices/lab_pin.sym} 980 0 0 0 {name=l18 lab=vss}
T {matches R1} 1040 -60 0 0 0.15 0.15 {}
