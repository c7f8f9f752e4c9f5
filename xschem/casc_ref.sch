v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/opin.sym} -400 -400 0 0 {name=p1 lab=vtarget}
C {devices/iopin.sym} -400 -380 0 0 {name=p4 lab=vanode}
C {devices/iopin.sym} -400 -360 0 0 {name=p2 lab=vdd}
C {devices/iopin.sym} -400 -340 0 0 {name=p3 lab=vss}
T {Vgs over R loop} 0 -150 0 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=d1}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=g}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {about 9 uA; W/L 4/1 puts it near weak inversion, where its Vgs (0.71 V at tt) moves least with process and the resistor corner and rises a little when cold} 40 -60 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -1200 700 0 0 {name=R1 W=1 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -1220 700 0 0 {name=l5 lab=vss}
C {devices/lab_pin.sym} -1200 670 0 0 {name=l6 lab=g}
C {devices/lab_pin.sym} -1200 730 0 0 {name=l7 lab=r1}
T {R: 11 units of 1 by 20 um in series, about 76k at tt; the loop current is Vgs of M1 over R, kept small for the disabled vdd current} -1160 640 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -1140 700 0 0 {name=R2 W=1 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -1160 700 0 0 {name=l8 lab=vss}
C {devices/lab_pin.sym} -1140 670 0 0 {name=l9 lab=r1}
C {devices/lab_pin.sym} -1140 730 0 0 {name=l10 lab=r2}
C {sky130_fd_pr/res_high_po.sym} -1080 700 0 0 {name=R3 W=1 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -1100 700 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} -1080 670 0 0 {name=l12 lab=r2}
C {devices/lab_pin.sym} -1080 730 0 0 {name=l13 lab=r3}
C {sky130_fd_pr/res_high_po.sym} -1020 700 0 0 {name=R4 W=1 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -1040 700 0 0 {name=l14 lab=vss}
C {devices/lab_pin.sym} -1020 670 0 0 {name=l15 lab=r3}
C {devices/lab_pin.sym} -1020 730 0 0 {name=l16 lab=r4}
C {sky130_fd_pr/res_high_po.sym} -960 700 0 0 {name=R5 W=1 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -980 700 0 0 {name=l17 lab=vss}
C {devices/lab_pin.sym} -960 670 0 0 {name=l18 lab=r4}
C {devices/lab_pin.sym} -960 730 0 0 {name=l19 lab=r5}
C {sky130_fd_pr/res_high_po.sym} -900 700 0 0 {name=R6 W=1 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -920 700 0 0 {name=l20 lab=vss}
C {devices/lab_pin.sym} -900 670 0 0 {name=l21 lab=r5}
C {devices/lab_pin.sym} -900 730 0 0 {name=l22 lab=r6}
C {sky130_fd_pr/res_high_po.sym} -840 700 0 0 {name=R7 W=1 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -860 700 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} -840 670 0 0 {name=l24 lab=r6}
C {devices/lab_pin.sym} -840 730 0 0 {name=l25 lab=r7}
C {sky130_fd_pr/res_high_po.sym} -780 700 0 0 {name=R8 W=1 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -800 700 0 0 {name=l26 lab=vss}
C {devices/lab_pin.sym} -780 670 0 0 {name=l27 lab=r7}
C {devices/lab_pin.sym} -780 730 0 0 {name=l28 lab=r8}
C {sky130_fd_pr/res_high_po.sym} -720 700 0 0 {name=R9 W=1 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -740 700 0 0 {name=l29 lab=vss}
C {devices/lab_pin.sym} -720 670 0 0 {name=l30 lab=r8}
C {devices/lab_pin.sym} -720 730 0 0 {name=l31 lab=r9}
C {sky130_fd_pr/res_high_po.sym} -660 700 0 0 {name=R10 W=1 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -680 700 0 0 {name=l32 lab=vss}
C {devices/lab_pin.sym} -660 670 0 0 {name=l33 lab=r9}
C {devices/lab_pin.sym} -660 730 0 0 {name=l34 lab=r10}
C {sky130_fd_pr/res_high_po.sym} -600 700 0 0 {name=R11 W=1 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -620 700 0 0 {name=l35 lab=vss}
C {devices/lab_pin.sym} -600 670 0 0 {name=l36 lab=r10}
C {devices/lab_pin.sym} -600 730 0 0 {name=l37 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 400 0 0 {name=M2 L=0.5 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 0 {name=l38 lab=b}
C {devices/lab_pin.sym} -20 400 0 0 {name=l39 lab=d1}
C {devices/lab_pin.sym} 20 430 0 0 {name=l40 lab=g}
C {devices/lab_pin.sym} 20 400 0 0 {name=l41 lab=g}
T {follower, isolated p-well on its source, so that M4 keeps 0.13 V at 1.62 V} 40 340 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 0 0 0 {name=M3 L=2 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 30 0 0 {name=l42 lab=b}
C {devices/lab_pin.sym} 280 0 0 0 {name=l43 lab=b}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l44 lab=vdd}
C {devices/lab_pin.sym} 320 0 0 0 {name=l45 lab=vdd}
T {mirror diode, L=2 for the mirror's output resistance; two 10 um fingers, each the width of M6} 340 -60 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 200 0 0 {name=M4 L=2 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 230 0 0 {name=l46 lab=d1}
C {devices/lab_pin.sym} 280 200 0 0 {name=l47 lab=b}
C {devices/lab_pin.sym} 320 170 0 0 {name=l48 lab=vdd}
C {devices/lab_pin.sym} 320 200 0 0 {name=l49 lab=vdd}
T {feeds M1, as M3} 340 140 0 0 0 0.2 0.2 {}
T {copy onto the anode rail} 600 -150 0 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 0 0 0 {name=M6 L=2 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 30 0 0 {name=l50 lab=c1}
C {devices/lab_pin.sym} 580 0 0 0 {name=l51 lab=b}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l52 lab=vdd}
C {devices/lab_pin.sym} 620 0 0 0 {name=l53 lab=vdd}
T {half the loop current into the anode-side copy, the only other vdd load} 640 -60 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 200 0 0 {name=M7 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 620 170 0 0 {name=l54 lab=c1}
C {devices/lab_pin.sym} 580 200 0 0 {name=l55 lab=c1}
C {devices/lab_pin.sym} 620 230 0 0 {name=l56 lab=vss}
C {devices/lab_pin.sym} 620 200 0 0 {name=l57 lab=vss}
T {diode; 5 V device since M8 shares its gate; L=2, since at L=1 the copy grew 5 % at ss against ff} 640 140 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 400 0 0 {name=M8 L=2 W=32 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 620 370 0 0 {name=l58 lab=c2}
C {devices/lab_pin.sym} 580 400 0 0 {name=l59 lab=c1}
C {devices/lab_pin.sym} 620 430 0 0 {name=l60 lab=vss}
C {devices/lab_pin.sym} 620 400 0 0 {name=l61 lab=vss}
T {eight fingers of M7's width, so that the ratio holds at every corner; its drain sits near vanode less a Vsg} 640 340 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 0 0 0 {name=M9 L=4 W=32 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 920 30 0 0 {name=l62 lab=c2}
C {devices/lab_pin.sym} 880 0 0 0 {name=l63 lab=c2}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l64 lab=vanode}
C {devices/lab_pin.sym} 920 0 0 0 {name=l65 lab=vanode}
T {diode on the anode rail, about 38 uA, two 16 um fingers; L=4, since at L=2 the output pair took 10 uA more at ss from its 2.8 V Vds} 940 -60 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 200 0 0 {name=M10 L=4 W=112 nf=7 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 920 230 0 0 {name=l66 lab=vtarget}
C {devices/lab_pin.sym} 880 200 0 0 {name=l67 lab=c2}
C {devices/lab_pin.sym} 920 170 0 0 {name=l68 lab=vanode}
C {devices/lab_pin.sym} 920 200 0 0 {name=l69 lab=vanode}
T {seven fingers of M9's width: about 14.5 times the loop current, 137 uA at tt, none from vdd} 940 140 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 900 400 0 0 {name=RC1 W=1 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 880 400 0 0 {name=l70 lab=vss}
C {devices/lab_pin.sym} 900 370 0 0 {name=l71 lab=vtarget}
C {devices/lab_pin.sym} 900 430 0 0 {name=l72 lab=vss}
T {RC: three units of R's size in parallel, so that the contacts match too and vtarget is 14.5 Vgs RC/R = 14.5 Vgs/33, 0.31 V at tt; its 2.3 kOhm keep the replicas' uA on vtarget small} 940 340 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 960 400 0 0 {name=RC2 W=1 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 940 400 0 0 {name=l73 lab=vss}
C {devices/lab_pin.sym} 960 370 0 0 {name=l74 lab=vtarget}
C {devices/lab_pin.sym} 960 430 0 0 {name=l75 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1020 400 0 0 {name=RC3 W=1 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1000 400 0 0 {name=l76 lab=vss}
C {devices/lab_pin.sym} 1020 370 0 0 {name=l77 lab=vtarget}
C {devices/lab_pin.sym} 1020 430 0 0 {name=l78 lab=vss}
T {start-up} 1200 -150 0 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MS1 L=10 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l79 lab=st}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l80 lab=vss}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l81 lab=vdd}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l82 lab=vdd}
T {weak pull-up, under 1 uA} 1240 -60 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 200 0 0 {name=MS2 L=0.5 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 170 0 0 {name=l83 lab=st}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l84 lab=g}
C {devices/lab_pin.sym} 1220 230 0 0 {name=l85 lab=vss}
C {devices/lab_pin.sym} 1220 200 0 0 {name=l86 lab=vss}
T {clears st once g is up} 1240 140 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 400 0 0 {name=MS3 L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 370 0 0 {name=l87 lab=b}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l88 lab=st}
C {devices/lab_pin.sym} 1220 430 0 0 {name=l89 lab=vss}
C {devices/lab_pin.sym} 1220 400 0 0 {name=l90 lab=vss}
T {turns the mirror on from the zero-current state} 1240 340 0 0 0 0.2 0.2 {}
