v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {drive_inv: follower drive of one modulation gate from vdrv} -400 -560 0 0 0.2 0.2 {}
C {devices/ipin.sym} -400 -500 0 0 {name=p1 lab=onb}
C {devices/iopin.sym} -400 -480 0 0 {name=p2 lab=vdrv}
C {devices/opin.sym} -400 -460 0 0 {name=p3 lab=gate}
C {devices/ipin.sym} -400 -440 0 0 {name=p4 lab=vbn}
C {devices/iopin.sym} -400 -420 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -400 -400 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -400 0 0 {name=Minp L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -430 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 20 -370 0 0 {name=l2 lab=xon}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l3 lab=onb_p}
C {devices/lab_pin.sym} 20 -400 0 0 {name=l4 lab=vdd}
T {input inverter; its pfet gate comes through Rinp, so it lets go of xon slowly at turn-off} 40 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -300 -250 0 0 {name=Rinp W=0.69 L=4.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -300 -280 0 0 {name=l103 lab=onb}
C {devices/lab_pin.sym} -300 -220 0 0 {name=l104 lab=onb_p}
C {devices/lab_pin.sym} -320 -250 0 0 {name=l105 lab=vss}
T {about 2 kOhm: at turn-off xon falls through Minn before Minp's release reaches it, which was the kick above vdd} -280 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 -130 0 0 {name=Minbyp L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -280 -160 0 0 {name=l106 lab=onb_p}
C {devices/lab_pin.sym} -280 -100 0 0 {name=l107 lab=onb}
C {devices/lab_pin.sym} -320 -130 0 0 {name=l108 lab=nh1}
C {devices/lab_pin.sym} -280 -130 0 0 {name=l109 lab=vss}
T {bypass of Rinp, on while nh1 is high, so turn-on reaches Minp's gate at once} -260 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -300 0 0 {name=Minn L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -330 0 0 {name=l5 lab=xon}
C {devices/lab_pin.sym} 20 -270 0 0 {name=l6 lab=vss}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l7 lab=onb}
C {devices/lab_pin.sym} 20 -300 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 -400 0 0 {name=Mh1p L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -430 0 0 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 320 -370 0 0 {name=l10 lab=nh1}
C {devices/lab_pin.sym} 280 -400 0 0 {name=l11 lab=xon}
C {devices/lab_pin.sym} 320 -400 0 0 {name=l12 lab=vdd}
T {helper path} 340 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -300 0 0 {name=Mh1n L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -330 0 0 {name=l13 lab=nh1}
C {devices/lab_pin.sym} 320 -270 0 0 {name=l14 lab=vss}
C {devices/lab_pin.sym} 280 -300 0 0 {name=l15 lab=xon}
C {devices/lab_pin.sym} 320 -300 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 -400 0 0 {name=Mh2p L=0.15 W=48 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -430 0 0 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 620 -370 0 0 {name=l18 lab=drive_h}
C {devices/lab_pin.sym} 580 -400 0 0 {name=l19 lab=nh1}
C {devices/lab_pin.sym} 620 -400 0 0 {name=l20 lab=vdd}
T {helper gate, fast and equal edges, so that both edges cross at one drive_h level early in its swing} 640 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -300 0 0 {name=Mh2n L=0.15 W=24 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -330 0 0 {name=l21 lab=drive_h}
C {devices/lab_pin.sym} 620 -270 0 0 {name=l22 lab=vss}
C {devices/lab_pin.sym} 580 -300 0 0 {name=l23 lab=nh1}
C {devices/lab_pin.sym} 620 -300 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 -400 0 0 {name=Mdelayp L=0.15 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -430 0 0 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 920 -370 0 0 {name=l26 lab=nw2}
C {devices/lab_pin.sym} 880 -400 0 0 {name=l27 lab=nh1}
C {devices/lab_pin.sym} 920 -400 0 0 {name=l28 lab=vdd}
T {delay, one inverter into a heavy load: nw2 rises slowly, so its edge lifts drive_b by only a few millivolts} 940 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -300 0 0 {name=Mdelayn L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -330 0 0 {name=l29 lab=nw2}
C {devices/lab_pin.sym} 920 -270 0 0 {name=l30 lab=vss}
C {devices/lab_pin.sym} 880 -300 0 0 {name=l31 lab=nh1}
C {devices/lab_pin.sym} 920 -300 0 0 {name=l32 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -300 0 0 {name=Mdelaycap L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -330 0 0 {name=l33 lab=vss}
C {devices/lab_pin.sym} 1220 -270 0 0 {name=l34 lab=vss}
C {devices/lab_pin.sym} 1180 -300 0 0 {name=l35 lab=nw2}
C {devices/lab_pin.sym} 1220 -300 0 0 {name=l36 lab=vss}
T {MOS load of about 34 fF with nw2 high: sets the delay with the NAND and NOR gates, and takes the kicks of drive_b and nor_mid at turn-off} 1240 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=Mnandpa L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -130 0 0 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 20 -70 0 0 {name=l50 lab=drive_b}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l51 lab=xon}
C {devices/lab_pin.sym} 20 -100 0 0 {name=l52 lab=vdd}
T {NAND: sink on from the start of turn-off until the delay has seen turn-on} 40 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=Mnandpb L=0.15 W=24 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l53 lab=vdd}
C {devices/lab_pin.sym} 20 30 0 0 {name=l54 lab=drive_b}
C {devices/lab_pin.sym} -20 0 0 0 {name=l55 lab=nw2}
C {devices/lab_pin.sym} 20 0 0 0 {name=l56 lab=vdd}
T {24 um, so that it holds drive_b at vdd while xon and the modulation gate rise} 40 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=Mnandna L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 70 0 0 {name=l57 lab=drive_b}
C {devices/lab_pin.sym} 20 130 0 0 {name=l58 lab=nand_mid}
C {devices/lab_pin.sym} -20 100 0 0 {name=l59 lab=xon}
C {devices/lab_pin.sym} 20 100 0 0 {name=l60 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=Mnandnb L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 0 {name=l61 lab=nand_mid}
C {devices/lab_pin.sym} 20 230 0 0 {name=l62 lab=vss}
C {devices/lab_pin.sym} -20 200 0 0 {name=l63 lab=nw2}
C {devices/lab_pin.sym} 20 200 0 0 {name=l64 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 500 -100 0 0 {name=Mnorpa L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -130 0 0 {name=l65 lab=vdd}
C {devices/lab_pin.sym} 520 -70 0 0 {name=l66 lab=nor_mid}
C {devices/lab_pin.sym} 480 -100 0 0 {name=l67 lab=xon}
C {devices/lab_pin.sym} 520 -100 0 0 {name=l68 lab=vdd}
T {NOR: strong pull-down once the delay has seen turn-off; the xon pfet at 4 um, since its release at turn-on lifts nor_mid} 540 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 0 0 0 {name=Mnorpb L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -30 0 0 {name=l69 lab=nor_mid}
C {devices/lab_pin.sym} 520 30 0 0 {name=l70 lab=drive_s}
C {devices/lab_pin.sym} 480 0 0 0 {name=l71 lab=nw2}
C {devices/lab_pin.sym} 520 0 0 0 {name=l72 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 500 100 0 0 {name=Mnorna L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 70 0 0 {name=l73 lab=drive_s}
C {devices/lab_pin.sym} 520 130 0 0 {name=l74 lab=vss}
C {devices/lab_pin.sym} 480 100 0 0 {name=l75 lab=xon}
C {devices/lab_pin.sym} 520 100 0 0 {name=l76 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 200 0 0 {name=Mnornb L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 170 0 0 {name=l77 lab=drive_s}
C {devices/lab_pin.sym} 520 230 0 0 {name=l78 lab=vss}
C {devices/lab_pin.sym} 480 200 0 0 {name=l79 lab=nw2}
C {devices/lab_pin.sym} 520 200 0 0 {name=l80 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 400 0 0 {name=Mpullup L=0.35 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 0 {name=l81 lab=vdrv}
C {devices/lab_pin.sym} 20 430 0 0 {name=l82 lab=gate}
C {devices/lab_pin.sym} -20 400 0 0 {name=l83 lab=drive_b}
C {devices/lab_pin.sym} 20 400 0 0 {name=l84 lab=vdrv}
T {pull-up, lvt with its well on vdrv, lands the gate on vdrv after the sink lets go} 40 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 550 0 0 {name=Msinksw L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 520 0 0 {name=l85 lab=gate}
C {devices/lab_pin.sym} 20 580 0 0 {name=l86 lab=sink}
C {devices/lab_pin.sym} -20 550 0 0 {name=l87 lab=drive_b}
C {devices/lab_pin.sym} 20 550 0 0 {name=l88 lab=vss}
T {sink switch, 1 um for 50 uA: its channel rides up with the gate at turn-on and couples into drive_b} 40 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 700 0 0 {name=Msink L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 670 0 0 {name=l89 lab=sink}
C {devices/lab_pin.sym} 20 730 0 0 {name=l90 lab=vss}
C {devices/lab_pin.sym} -20 700 0 0 {name=l91 lab=vbn}
C {devices/lab_pin.sym} 20 700 0 0 {name=l92 lab=vss}
T {50 uA sink, one vbn unit; it keeps the helper a follower through both edges} 40 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 400 0 0 {name=Mhelper L=0.15 W=100 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 370 0 0 {name=l93 lab=vdrv}
C {devices/lab_pin.sym} 620 430 0 0 {name=l94 lab=gate}
C {devices/lab_pin.sym} 580 400 0 0 {name=l95 lab=drive_h}
C {devices/lab_pin.sym} 620 400 0 0 {name=l96 lab=gate}
T {helper, lvt follower in an isolated p-well on its source: no body effect, so it lands the gate at ss} 640 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 600 600 0 0 {name=Dpwell model=diode_pw2nd_05v5 area=300e-12 perim=80e-6 spiceprefix=X}
C {devices/lab_pin.sym} 600 630 0 0 {name=l97 lab=gate}
C {devices/lab_pin.sym} 600 570 0 0 {name=l98 lab=vdd}
T {helper p-well to its deep n-well on vdd} 630 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 400 0 0 {name=Mstrong L=0.15 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 370 0 0 {name=l99 lab=gate}
C {devices/lab_pin.sym} 1220 430 0 0 {name=l100 lab=vss}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l101 lab=drive_s}
C {devices/lab_pin.sym} 1220 400 0 0 {name=l102 lab=vss}
T {pull-down, holds the gate at 0 between on symbols} 1240 380 0 0 0.2 0.2 {}
