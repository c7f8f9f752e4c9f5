v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -300 -200 0 0 {name=p1 lab=a}
C {devices/ipin.sym} -300 -180 0 0 {name=p2 lab=an}
C {devices/ipin.sym} -300 -160 0 0 {name=p3 lab=b}
C {devices/ipin.sym} -300 -140 0 0 {name=p4 lab=bn}
C {devices/opin.sym} -300 -120 0 0 {name=p5 lab=outp}
C {devices/opin.sym} -300 -100 0 0 {name=p6 lab=outn}
C {devices/ipin.sym} -300 -80 0 0 {name=p7 lab=vbn}
C {devices/iopin.sym} -300 -60 0 0 {name=p8 lab=vdd}
C {devices/iopin.sym} -300 -40 0 0 {name=p9 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=outn}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=a}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=tail}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {OR side, input a} 40 -60 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 250 0 0 0 {name=M2 L=0.15 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 270 -30 0 0 {name=l5 lab=outn}
C {devices/lab_pin.sym} 230 0 0 0 {name=l6 lab=b}
C {devices/lab_pin.sym} 270 30 0 0 {name=l7 lab=tail}
C {devices/lab_pin.sym} 270 0 0 0 {name=l8 lab=vss}
T {OR side, input b, matches M1} 290 -60 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 0 0 0 {name=M3 L=0.15 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -30 0 0 {name=l9 lab=outp}
C {devices/lab_pin.sym} 480 0 0 0 {name=l10 lab=bn}
C {devices/lab_pin.sym} 520 30 0 0 {name=l11 lab=mid1}
C {devices/lab_pin.sym} 520 0 0 0 {name=l12 lab=vss}
T {NOR stack, bn on top, as wide as M1, so that both stacks switch against one leg at zero input} 540 -60 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 750 0 0 0 {name=M5 L=0.15 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 770 -30 0 0 {name=l13 lab=mid1}
C {devices/lab_pin.sym} 730 0 0 0 {name=l14 lab=an}
C {devices/lab_pin.sym} 770 30 0 0 {name=l15 lab=tail}
C {devices/lab_pin.sym} 770 0 0 0 {name=l16 lab=vss}
T {NOR stack, an below, matches M3} 790 -60 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=M6 L=0.15 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l17 lab=outp}
C {devices/lab_pin.sym} 980 0 0 0 {name=l18 lab=an}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l19 lab=mid2}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l20 lab=vss}
T {second stack in the other order, so a and b each switch a top device} 1040 -60 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 250 0 0 {name=M7 L=0.15 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 220 0 0 {name=l21 lab=mid2}
C {devices/lab_pin.sym} -20 250 0 0 {name=l22 lab=bn}
C {devices/lab_pin.sym} 20 280 0 0 {name=l23 lab=tail}
C {devices/lab_pin.sym} 20 250 0 0 {name=l24 lab=vss}
T {second stack, bn below, matches M3} 40 190 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 250 250 0 0 {name=M4 L=0.5 W=40 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 270 220 0 0 {name=l25 lab=tail}
C {devices/lab_pin.sym} 230 250 0 0 {name=l26 lab=vbn}
C {devices/lab_pin.sym} 270 280 0 0 {name=l27 lab=vss}
C {devices/lab_pin.sym} 270 250 0 0 {name=l28 lab=vss}
T {0.5 mA tail, 10 units of vbn} 290 190 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 500 250 0 0 {name=R1 W=2 L=3.7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 500 220 0 0 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 500 280 0 0 {name=l30 lab=outp}
C {devices/lab_pin.sym} 480 250 0 0 {name=l31 lab=vss}
T {800 ohm, 0.4 V swing at 0.5 mA} 540 190 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 750 250 0 0 {name=R2 W=2 L=3.7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 750 220 0 0 {name=l32 lab=vdd}
C {devices/lab_pin.sym} 750 280 0 0 {name=l33 lab=outn}
C {devices/lab_pin.sym} 730 250 0 0 {name=l34 lab=vss}
T {800 ohm, matches R1} 790 190 0 0 0.15 0.15 {}
