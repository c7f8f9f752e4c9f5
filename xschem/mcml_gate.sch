v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -300 -200 0 0 {name=p1 lab=a}
C {devices/ipin.sym} -300 -180 0 0 {name=p2 lab=b}
C {devices/opin.sym} -300 -160 0 0 {name=p3 lab=outp}
C {devices/opin.sym} -300 -140 0 0 {name=p4 lab=outn}
C {devices/ipin.sym} -300 -120 0 0 {name=p5 lab=vbn}
C {devices/iopin.sym} -300 -100 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -300 -80 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=outn}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=a}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=tail}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {input a, small to keep the buffer load low} 40 -60 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=M2 L=0.15 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l5 lab=outn}
C {devices/lab_pin.sym} 180 0 0 0 {name=l6 lab=b}
C {devices/lab_pin.sym} 220 30 0 0 {name=l7 lab=tail}
C {devices/lab_pin.sym} 220 0 0 0 {name=l8 lab=vss}
T {input b, matches M1} 240 -60 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=M3 L=0.15 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l9 lab=outp}
C {devices/lab_pin.sym} 380 0 0 0 {name=l10 lab=vref}
C {devices/lab_pin.sym} 420 30 0 0 {name=l11 lab=tail}
C {devices/lab_pin.sym} 420 0 0 0 {name=l12 lab=vss}
T {reference side, matches M1} 440 -60 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M4 L=0.5 W=40 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l13 lab=tail}
C {devices/lab_pin.sym} 580 0 0 0 {name=l14 lab=vbn}
C {devices/lab_pin.sym} 620 30 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 620 0 0 0 {name=l16 lab=vss}
T {0.5 mA tail, 10 units of vbn} 640 -60 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 800 0 0 0 {name=R1 W=2 L=3.7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 -30 0 0 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 800 30 0 0 {name=l18 lab=outp}
C {devices/lab_pin.sym} 780 0 0 0 {name=l19 lab=vss}
T {800 ohm, 0.4 V swing at 0.5 mA} 840 -60 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 0 250 0 0 {name=R2 W=2 L=3.7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 220 0 0 {name=l20 lab=vdd}
C {devices/lab_pin.sym} 0 280 0 0 {name=l21 lab=outn}
C {devices/lab_pin.sym} -20 250 0 0 {name=l22 lab=vss}
T {800 ohm, matches R1} 40 190 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 200 250 0 0 {name=R3 W=2 L=3.7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 220 0 0 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 200 280 0 0 {name=l24 lab=r1}
C {devices/lab_pin.sym} 180 250 0 0 {name=l25 lab=vss}
T {replica, five loads in series at 50 uA give vdd - 0.2 V} 240 190 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 400 250 0 0 {name=R4 W=2 L=3.7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 220 0 0 {name=l26 lab=r1}
C {devices/lab_pin.sym} 400 280 0 0 {name=l27 lab=r2}
C {devices/lab_pin.sym} 380 250 0 0 {name=l28 lab=vss}
T {replica, five loads in series at 50 uA give vdd - 0.2 V} 440 190 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 600 250 0 0 {name=R5 W=2 L=3.7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 220 0 0 {name=l29 lab=r2}
C {devices/lab_pin.sym} 600 280 0 0 {name=l30 lab=r3}
C {devices/lab_pin.sym} 580 250 0 0 {name=l31 lab=vss}
T {replica, five loads in series at 50 uA give vdd - 0.2 V} 640 190 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 800 250 0 0 {name=R6 W=2 L=3.7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 220 0 0 {name=l32 lab=r3}
C {devices/lab_pin.sym} 800 280 0 0 {name=l33 lab=r4}
C {devices/lab_pin.sym} 780 250 0 0 {name=l34 lab=vss}
T {replica, five loads in series at 50 uA give vdd - 0.2 V} 840 190 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 0 500 0 0 {name=R7 W=2 L=3.7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 470 0 0 {name=l35 lab=r4}
C {devices/lab_pin.sym} 0 530 0 0 {name=l36 lab=vref}
C {devices/lab_pin.sym} -20 500 0 0 {name=l37 lab=vss}
T {replica, five loads in series at 50 uA give vdd - 0.2 V} 40 440 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 500 0 0 {name=M5 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 470 0 0 {name=l38 lab=vref}
C {devices/lab_pin.sym} 180 500 0 0 {name=l39 lab=vbn}
C {devices/lab_pin.sym} 220 530 0 0 {name=l40 lab=vss}
C {devices/lab_pin.sym} 220 500 0 0 {name=l41 lab=vss}
T {replica sink, one unit of vbn} 240 440 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 500 0 0 {name=C1 model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 470 0 0 {name=l42 lab=vref}
C {devices/lab_pin.sym} 400 530 0 0 {name=l43 lab=vdd}
T {0.45 pF, holds vref against the tail kick} 440 440 0 0 0.15 0.15 {}
