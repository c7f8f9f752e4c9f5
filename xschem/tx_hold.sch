v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -400 0 0 {name=p1 lab=tx_disable}
C {devices/ipin.sym} -400 -380 0 0 {name=p2 lab=iref}
C {devices/ipin.sym} -400 -360 0 0 {name=p3 lab=vcasc}
C {devices/ipin.sym} -400 -350 0 0 {name=p8 lab=vtarget}
C {devices/opin.sym} -400 -340 0 0 {name=p4 lab=en}
C {devices/opin.sym} -400 -320 0 0 {name=p5 lab=dis}
C {devices/iopin.sym} -400 -300 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -400 -280 0 0 {name=p7 lab=vss}
T {pin pull-up and input} 0 -150 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=Mpin L=10 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 0 {name=l1 lab=tx_disable}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=vss}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {weak pull-up, an open pin disables} 40 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=Mtxp L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 230 0 0 {name=l5 lab=tx_enable}
C {devices/lab_pin.sym} -20 200 0 0 {name=l6 lab=tx_disable}
C {devices/lab_pin.sym} 20 170 0 0 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 20 200 0 0 {name=l8 lab=vdd}
T {input inverter} 40 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=Mtxn L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 0 {name=l9 lab=tx_enable}
C {devices/lab_pin.sym} -20 400 0 0 {name=l10 lab=tx_disable}
C {devices/lab_pin.sym} 20 430 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 20 400 0 0 {name=l12 lab=vss}
T {input inverter} 40 340 0 0 0.2 0.2 {}
T {vdd detector} 400 -150 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=Msense L=0.5 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 30 0 0 {name=l13 lab=sense}
C {devices/lab_pin.sym} 380 0 0 0 {name=l14 lab=sense}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 420 0 0 0 {name=l16 lab=vdd}
T {diode, vdd less one pfet threshold} 440 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=Msense_load L=10 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 170 0 0 {name=l17 lab=sense}
C {devices/lab_pin.sym} 380 200 0 0 {name=l18 lab=vdd}
C {devices/lab_pin.sym} 420 230 0 0 {name=l19 lab=vss}
C {devices/lab_pin.sym} 420 200 0 0 {name=l20 lab=vss}
T {weak pull-down, 1 to 3 uA} 440 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 400 0 0 {name=Mlow L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 370 0 0 {name=l21 lab=vdd_low}
C {devices/lab_pin.sym} 380 400 0 0 {name=l22 lab=sense}
C {devices/lab_pin.sym} 420 430 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 420 400 0 0 {name=l24 lab=vss}
T {lvt, so the trip stays under 1.62 V at ss and 0 C} 440 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 600 0 0 {name=Mlow_load L=10 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 630 0 0 {name=l25 lab=vdd_low}
C {devices/lab_pin.sym} 380 600 0 0 {name=l26 lab=vss}
C {devices/lab_pin.sym} 420 570 0 0 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 420 600 0 0 {name=l28 lab=vdd}
T {weak pull-up, vdd_low is high until vdd is up} 440 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 800 0 0 {name=Mokp L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 830 0 0 {name=l29 lab=vdd_ok}
C {devices/lab_pin.sym} 380 800 0 0 {name=l30 lab=vdd_low}
C {devices/lab_pin.sym} 420 770 0 0 {name=l31 lab=vdd}
C {devices/lab_pin.sym} 420 800 0 0 {name=l32 lab=vdd}
T {output inverter} 440 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1000 0 0 {name=Mokn L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 970 0 0 {name=l33 lab=vdd_ok}
C {devices/lab_pin.sym} 380 1000 0 0 {name=l34 lab=vdd_low}
C {devices/lab_pin.sym} 420 1030 0 0 {name=l35 lab=vss}
C {devices/lab_pin.sym} 420 1000 0 0 {name=l36 lab=vss}
T {output inverter} 440 940 0 0 0.2 0.2 {}
T {cascode gate reference} 800 -150 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 0 0 0 {name=Mref_casc L=1 W=6.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l37 lab=ref_bias}
C {devices/lab_pin.sym} 780 0 0 0 {name=l38 lab=iref}
C {devices/lab_pin.sym} 820 30 0 0 {name=l39 lab=ref_mid}
C {devices/lab_pin.sym} 820 0 0 0 {name=l40 lab=vss}
T {cascode of the copy, as the iref diode} 840 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 200 0 0 {name=Mref_copy L=2 W=0.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 170 0 0 {name=l41 lab=ref_mid}
C {devices/lab_pin.sym} 780 200 0 0 {name=l42 lab=iref}
C {devices/lab_pin.sym} 820 230 0 0 {name=l43 lab=vss}
C {devices/lab_pin.sym} 820 200 0 0 {name=l44 lab=vss}
T {10 uA copy of iref} 840 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 400 0 0 {name=Mref_diode L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 430 0 0 {name=l45 lab=ref_bias}
C {devices/lab_pin.sym} 780 400 0 0 {name=l46 lab=ref_bias}
C {devices/lab_pin.sym} 820 370 0 0 {name=l47 lab=vdd}
C {devices/lab_pin.sym} 820 400 0 0 {name=l48 lab=vdd}
T {pfet diode of the reference current} 840 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 600 0 0 {name=Mref_source L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 630 0 0 {name=l49 lab=vcasc_ref}
C {devices/lab_pin.sym} 780 600 0 0 {name=l50 lab=ref_bias}
C {devices/lab_pin.sym} 820 570 0 0 {name=l51 lab=vdd}
C {devices/lab_pin.sym} 820 600 0 0 {name=l52 lab=vdd}
T {10 uA into the scaled cascode, 0.2 V headroom at ss} 840 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 800 0 0 {name=Mref_cascode L=0.5 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 820 770 0 0 {name=l53 lab=vcasc_ref}
C {devices/lab_pin.sym} 780 800 0 0 {name=l54 lab=vcasc_ref}
C {devices/lab_pin.sym} 820 830 0 0 {name=l55 lab=vtarget}
C {devices/lab_pin.sym} 820 800 0 0 {name=l56 lab=vss}
T {the output cascode's law at 0.6 of its density, on the casc_ref target} 840 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1000 0 0 {name=Mref_sink L=2 W=0.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 970 0 0 {name=l9101 lab=vtarget}
C {devices/lab_pin.sym} 780 1000 0 0 {name=l9102 lab=iref}
C {devices/lab_pin.sym} 820 1030 0 0 {name=l9103 lab=vss}
C {devices/lab_pin.sym} 820 1000 0 0 {name=l9104 lab=vss}
T {returns the 10 uA from the target node; vcasc_ref sits 100 to 130 mV under vcasc} 840 940 0 0 0.2 0.2 {}
T {comparator, compare low once vcasc passes vcasc_ref} 1300 -150 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 0 0 0 {name=Mtail_casc L=1 W=6.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1320 -30 0 0 {name=l60 lab=tail}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l61 lab=iref}
C {devices/lab_pin.sym} 1320 30 0 0 {name=l62 lab=tail_mid}
C {devices/lab_pin.sym} 1320 0 0 0 {name=l63 lab=vss}
T {tail cascode} 1340 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 200 0 0 {name=Mtail L=2 W=0.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 170 0 0 {name=l64 lab=tail_mid}
C {devices/lab_pin.sym} 1280 200 0 0 {name=l65 lab=iref}
C {devices/lab_pin.sym} 1320 230 0 0 {name=l66 lab=vss}
C {devices/lab_pin.sym} 1320 200 0 0 {name=l67 lab=vss}
T {10 uA tail from iref} 1340 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 400 0 0 {name=Mina L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 370 0 0 {name=l68 lab=mirror}
C {devices/lab_pin.sym} 1280 400 0 0 {name=l69 lab=vcasc_ref}
C {devices/lab_pin.sym} 1320 430 0 0 {name=l70 lab=tail}
C {devices/lab_pin.sym} 1320 400 0 0 {name=l71 lab=vss}
T {pair, 4 um2 for a few mV of offset} 1340 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 600 0 0 {name=Minb L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 570 0 0 {name=l72 lab=compare}
C {devices/lab_pin.sym} 1280 600 0 0 {name=l73 lab=vcasc}
C {devices/lab_pin.sym} 1320 630 0 0 {name=l74 lab=tail}
C {devices/lab_pin.sym} 1320 600 0 0 {name=l75 lab=vss}
T {pair, inputs up to 1.5 V} 1340 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 800 0 0 {name=Mloada L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1320 830 0 0 {name=l76 lab=mirror}
C {devices/lab_pin.sym} 1280 800 0 0 {name=l77 lab=mirror}
C {devices/lab_pin.sym} 1320 770 0 0 {name=l78 lab=vdd}
C {devices/lab_pin.sym} 1320 800 0 0 {name=l79 lab=vdd}
T {lvt load, keeps the pair saturated at 1.62 V} 1340 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 1000 0 0 {name=Mloadb L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1320 1030 0 0 {name=l80 lab=compare}
C {devices/lab_pin.sym} 1280 1000 0 0 {name=l81 lab=mirror}
C {devices/lab_pin.sym} 1320 970 0 0 {name=l82 lab=vdd}
C {devices/lab_pin.sym} 1320 1000 0 0 {name=l83 lab=vdd}
T {lvt load} 1340 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 1200 0 0 {name=Mleak L=10 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 1230 0 0 {name=l84 lab=compare}
C {devices/lab_pin.sym} 1280 1200 0 0 {name=l85 lab=vss}
C {devices/lab_pin.sym} 1320 1170 0 0 {name=l86 lab=vdd}
C {devices/lab_pin.sym} 1320 1200 0 0 {name=l87 lab=vdd}
T {weak pull-up, not ok while iref is absent} 1340 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 1400 0 0 {name=Mcokp L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 1430 0 0 {name=l88 lab=casc_ok}
C {devices/lab_pin.sym} 1280 1400 0 0 {name=l89 lab=compare}
C {devices/lab_pin.sym} 1320 1370 0 0 {name=l90 lab=vdd}
C {devices/lab_pin.sym} 1320 1400 0 0 {name=l91 lab=vdd}
T {output inverter} 1340 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1600 0 0 {name=Mcokn L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 1570 0 0 {name=l92 lab=casc_ok}
C {devices/lab_pin.sym} 1280 1600 0 0 {name=l93 lab=compare}
C {devices/lab_pin.sym} 1320 1630 0 0 {name=l94 lab=vss}
C {devices/lab_pin.sym} 1320 1600 0 0 {name=l95 lab=vss}
T {output inverter} 1340 1540 0 0 0.2 0.2 {}
T {settling delay, slow to set and fast to clear} 1800 -150 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=Mset L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -30 0 0 {name=l96 lab=settle_sink}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l97 lab=casc_ok}
C {devices/lab_pin.sym} 1820 30 0 0 {name=l98 lab=vss}
C {devices/lab_pin.sym} 1820 0 0 0 {name=l99 lab=vss}
T {starts the delay, below the sink, so that no node between them floats up while Mreset holds settle at vdd} 1840 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 200 0 0 {name=Mset_sink L=8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 170 0 0 {name=l100 lab=settle}
C {devices/lab_pin.sym} 1780 200 0 0 {name=l101 lab=iref}
C {devices/lab_pin.sym} 1820 230 0 0 {name=l102 lab=settle_sink}
C {devices/lab_pin.sym} 1820 200 0 0 {name=l103 lab=vss}
T {about 1 uA, 0.3 to 0.6 us of delay} 1840 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 400 0 0 {name=Mclear L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 430 0 0 {name=l104 lab=settle}
C {devices/lab_pin.sym} 1780 400 0 0 {name=l105 lab=casc_ok}
C {devices/lab_pin.sym} 1820 370 0 0 {name=l106 lab=vdd}
C {devices/lab_pin.sym} 1820 400 0 0 {name=l107 lab=vdd}
T {clears at once} 1840 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 600 0 0 {name=Csettle model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 570 0 0 {name=l108 lab=settle}
C {devices/lab_pin.sym} 1800 630 0 0 {name=l109 lab=vss}
T {0.5 pF} 1820 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 800 0 0 {name=Mreadyp L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 830 0 0 {name=l110 lab=casc_ready}
C {devices/lab_pin.sym} 1780 800 0 0 {name=l111 lab=settle}
C {devices/lab_pin.sym} 1820 770 0 0 {name=l112 lab=vdd}
C {devices/lab_pin.sym} 1820 800 0 0 {name=l113 lab=vdd}
T {output inverter, 2 um to hold casc_ready at vdd when a tx_enable fall lifts the stack top} 1840 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1000 0 0 {name=Mreadyn L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 970 0 0 {name=l114 lab=casc_ready}
C {devices/lab_pin.sym} 1780 1000 0 0 {name=l115 lab=settle}
C {devices/lab_pin.sym} 1820 1030 0 0 {name=l116 lab=vss}
C {devices/lab_pin.sym} 1820 1000 0 0 {name=l117 lab=vss}
T {output inverter} 1840 940 0 0 0.2 0.2 {}
T {dis = NAND(tx_enable, vdd_ok, casc_ready), en its complement} 2200 -150 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 0 0 0 {name=Mnandpa L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 30 0 0 {name=l118 lab=dis}
C {devices/lab_pin.sym} 2180 0 0 0 {name=l119 lab=tx_enable}
C {devices/lab_pin.sym} 2220 -30 0 0 {name=l120 lab=vdd}
C {devices/lab_pin.sym} 2220 0 0 0 {name=l121 lab=vdd}
T {NAND} 2240 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 200 0 0 {name=Mnandpb L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 230 0 0 {name=l122 lab=dis}
C {devices/lab_pin.sym} 2180 200 0 0 {name=l123 lab=vdd_ok}
C {devices/lab_pin.sym} 2220 170 0 0 {name=l124 lab=vdd}
C {devices/lab_pin.sym} 2220 200 0 0 {name=l125 lab=vdd}
T {NAND} 2240 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 400 0 0 {name=Mnandpc L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 430 0 0 {name=l126 lab=dis}
C {devices/lab_pin.sym} 2180 400 0 0 {name=l127 lab=casc_ready}
C {devices/lab_pin.sym} 2220 370 0 0 {name=l128 lab=vdd}
C {devices/lab_pin.sym} 2220 400 0 0 {name=l129 lab=vdd}
T {NAND} 2240 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 600 0 0 {name=Mnandna L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 570 0 0 {name=l130 lab=dis}
C {devices/lab_pin.sym} 2180 600 0 0 {name=l131 lab=casc_ready}
C {devices/lab_pin.sym} 2220 630 0 0 {name=l132 lab=nand_a}
C {devices/lab_pin.sym} 2220 600 0 0 {name=l133 lab=vss}
T {casc_ready on top, so that its fall lifts no channel under a held gate, 0.5 um for little charge when lifted} 2240 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 800 0 0 {name=Mnandnb L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 770 0 0 {name=l134 lab=nand_a}
C {devices/lab_pin.sym} 2180 800 0 0 {name=l135 lab=tx_enable}
C {devices/lab_pin.sym} 2220 830 0 0 {name=l136 lab=nand_b}
C {devices/lab_pin.sym} 2220 800 0 0 {name=l137 lab=vss}
T {NAND stack} 2240 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 1000 0 0 {name=Mnandnc L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 970 0 0 {name=l138 lab=nand_b}
C {devices/lab_pin.sym} 2180 1000 0 0 {name=l139 lab=vdd_ok}
C {devices/lab_pin.sym} 2220 1030 0 0 {name=l140 lab=vss}
C {devices/lab_pin.sym} 2220 1000 0 0 {name=l141 lab=vss}
T {NAND stack, vdd_ok at the foot, as it falls only with vdd} 2240 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 1200 0 0 {name=Menp L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 1230 0 0 {name=l142 lab=en}
C {devices/lab_pin.sym} 2180 1200 0 0 {name=l143 lab=dis}
C {devices/lab_pin.sym} 2220 1170 0 0 {name=l144 lab=vdd}
C {devices/lab_pin.sym} 2220 1200 0 0 {name=l145 lab=vdd}
T {drives the switch gates} 2240 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 1400 0 0 {name=Menn L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 1370 0 0 {name=l146 lab=en}
C {devices/lab_pin.sym} 2180 1400 0 0 {name=l147 lab=dis}
C {devices/lab_pin.sym} 2220 1430 0 0 {name=l148 lab=vss}
C {devices/lab_pin.sym} 2220 1400 0 0 {name=l149 lab=vss}
T {drives the switch gates} 2240 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -600 1200 0 0 {name=Cpor model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -600 1170 0 0 {name=l900 lab=vdd}
C {devices/lab_pin.sym} -600 1230 0 0 {name=l901 lab=vdd_low}
T {about 55 fF from vdd: vdd_low rides up with a fast vdd ramp, so that vdd_ok reads not ok until Mlow pulls vdd_low down; Mlow_load alone is too weak to follow a 100 ns ramp} -560 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -300 1200 0 0 {name=Csense model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -300 1170 0 0 {name=l902 lab=sense}
C {devices/lab_pin.sym} -300 1230 0 0 {name=l903 lab=vss}
T {about 130 fF to vss, more than Msense's gate capacitance to vdd, so that sense follows the diode and not the ramp's coupling} -260 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1500 0 0 {name=Mreset L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1470 0 0 {name=l904 lab=vdd}
C {devices/lab_pin.sym} 20 1530 0 0 {name=l905 lab=settle}
C {devices/lab_pin.sym} -20 1500 0 0 {name=l906 lab=vdd_ok}
C {devices/lab_pin.sym} 20 1500 0 0 {name=l907 lab=vdd}
T {holds settle at vdd, casc_ready low, while vdd_ok is low, so that the settling delay starts only once vdd is up} 40 1440 0 0 0.2 0.2 {}
