v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {core_decap: MIM and MOS decoupling of the drive supplies and the slice bias lines} -400 -560 0 0 0.2 0.2 {}
C {devices/iopin.sym} -400 -500 0 0 {name=p1 lab=vdrv_x}
C {devices/iopin.sym} -400 -480 0 0 {name=p2 lab=vdrv_y}
C {devices/iopin.sym} -400 -460 0 0 {name=p3 lab=vdrv_z}
C {devices/iopin.sym} -400 -440 0 0 {name=p4 lab=vg_bias}
C {devices/iopin.sym} -400 -420 0 0 {name=p5 lab=vcasc}
C {devices/ipin.sym} -400 -410 0 0 {name=p7 lab=dis}
C {devices/iopin.sym} -400 -400 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 500 0 0 {name=Cdrv_x model=cap_mim_m3_1 W=30 L=30 MF=25 spiceprefix=X}
C {devices/lab_pin.sym} 200 470 0 0 {name=l273 lab=vdrv_x}
C {devices/lab_pin.sym} 200 530 0 0 {name=l274 lab=vss}
T {vdrv decoupling 45 pF: a turn-on takes 65 fC, a 1.4 mV dip (1.3% of a step) that the 13 mS follower restores in 3.5 ns} 230 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 500 0 0 {name=Cdrv_y model=cap_mim_m3_1 W=30 L=30 MF=25 spiceprefix=X}
C {devices/lab_pin.sym} 900 470 0 0 {name=l295 lab=vdrv_y}
C {devices/lab_pin.sym} 900 530 0 0 {name=l296 lab=vss}
T {vdrv decoupling 45 pF: a turn-on takes 65 fC, a 1.4 mV dip (1.3% of a step) that the 13 mS follower restores in 3.5 ns} 930 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 500 0 0 {name=Cdrv_z model=cap_mim_m3_1 W=30 L=30 MF=25 spiceprefix=X}
C {devices/lab_pin.sym} 1600 470 0 0 {name=l317 lab=vdrv_z}
C {devices/lab_pin.sym} 1600 530 0 0 {name=l318 lab=vss}
T {vdrv decoupling 45 pF: a turn-on takes 65 fC, a 1.4 mV dip (1.3% of a step) that the 13 mS follower restores in 3.5 ns} 1630 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3000 500 0 0 {name=Cbias model=cap_mim_m3_1 W=30 L=30 MF=18 spiceprefix=X}
C {devices/lab_pin.sym} 3000 470 0 0 {name=l339 lab=vg_bias}
C {devices/lab_pin.sym} 3000 530 0 0 {name=l340 lab=vss}
T {vg_bias decoupling 33 pF against the slices' Cgd kicks} 3030 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3300 500 0 0 {name=Mcascdecap0 L=10 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3320 470 0 0 {name=l341 lab=vss}
C {devices/lab_pin.sym} 3320 530 0 0 {name=l342 lab=vss}
C {devices/lab_pin.sym} 3280 500 0 0 {name=l343 lab=vcasc}
C {devices/lab_pin.sym} 3320 500 0 0 {name=l344 lab=vss}
T {vcasc decoupling, 6 x 1.7 pF MOS} 3340 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3420 500 0 0 {name=Mcascdecap1 L=10 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3440 470 0 0 {name=l345 lab=vss}
C {devices/lab_pin.sym} 3440 530 0 0 {name=l346 lab=vss}
C {devices/lab_pin.sym} 3400 500 0 0 {name=l347 lab=vcasc}
C {devices/lab_pin.sym} 3440 500 0 0 {name=l348 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3540 500 0 0 {name=Mcascdecap2 L=10 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3560 470 0 0 {name=l349 lab=vss}
C {devices/lab_pin.sym} 3560 530 0 0 {name=l350 lab=vss}
C {devices/lab_pin.sym} 3520 500 0 0 {name=l351 lab=vcasc}
C {devices/lab_pin.sym} 3560 500 0 0 {name=l352 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3660 500 0 0 {name=Mcascdecap3 L=10 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3680 470 0 0 {name=l353 lab=vss}
C {devices/lab_pin.sym} 3680 530 0 0 {name=l354 lab=vss}
C {devices/lab_pin.sym} 3640 500 0 0 {name=l355 lab=vcasc}
C {devices/lab_pin.sym} 3680 500 0 0 {name=l356 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3780 500 0 0 {name=Mcascdecap4 L=10 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3800 470 0 0 {name=l357 lab=vss}
C {devices/lab_pin.sym} 3800 530 0 0 {name=l358 lab=vss}
C {devices/lab_pin.sym} 3760 500 0 0 {name=l359 lab=vcasc}
C {devices/lab_pin.sym} 3800 500 0 0 {name=l360 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3900 500 0 0 {name=Mcascdecap5 L=10 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3920 470 0 0 {name=l361 lab=vss}
C {devices/lab_pin.sym} 3920 530 0 0 {name=l362 lab=vss}
C {devices/lab_pin.sym} 3880 500 0 0 {name=l363 lab=vcasc}
C {devices/lab_pin.sym} 3920 500 0 0 {name=l364 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 900 0 0 {name=Mhold_x L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 870 0 0 {name=l365 lab=vdrv_x}
C {devices/lab_pin.sym} 180 900 0 0 {name=l366 lab=dis}
C {devices/lab_pin.sym} 220 930 0 0 {name=l367 lab=vss}
C {devices/lab_pin.sym} 220 900 0 0 {name=l368 lab=vss}
T {empties vdrv_x while disabled, so a release starts the modulation gates from 0} 240 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 900 0 0 {name=Mhold_y L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 870 0 0 {name=l369 lab=vdrv_y}
C {devices/lab_pin.sym} 880 900 0 0 {name=l370 lab=dis}
C {devices/lab_pin.sym} 920 930 0 0 {name=l371 lab=vss}
C {devices/lab_pin.sym} 920 900 0 0 {name=l372 lab=vss}
T {empties vdrv_y while disabled, so a release starts the modulation gates from 0} 940 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 900 0 0 {name=Mhold_z L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 870 0 0 {name=l373 lab=vdrv_z}
C {devices/lab_pin.sym} 1580 900 0 0 {name=l374 lab=dis}
C {devices/lab_pin.sym} 1620 930 0 0 {name=l375 lab=vss}
C {devices/lab_pin.sym} 1620 900 0 0 {name=l376 lab=vss}
T {empties vdrv_z while disabled, so a release starts the modulation gates from 0} 1640 840 0 0 0.2 0.2 {}
