v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -780 0 0 {name=p1 lab=vanode}
C {devices/iopin.sym} -400 -760 0 0 {name=p2 lab=vss}
C {sky130_fd_pr/res_generic_po.sym} 0 0 0 0 {name=RD0 W=2 L=4.0 model=res_generic_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 lab=vanode}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 lab=top0}
T {damping, Q near 1 with the bond wire} 40 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 200 0 0 {name=CD0 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 170 0 0 {name=l3 lab=top0}
C {devices/lab_pin.sym} 0 230 0 0 {name=l4 lab=vss}
T {1.8 pF unit} 40 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_po.sym} 300 0 0 0 {name=RD1 W=2 L=4.0 model=res_generic_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 -30 0 0 {name=l5 lab=vanode}
C {devices/lab_pin.sym} 300 30 0 0 {name=l6 lab=top1}
T {damping, Q near 1 with the bond wire} 340 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 200 0 0 {name=CD1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 170 0 0 {name=l7 lab=top1}
C {devices/lab_pin.sym} 300 230 0 0 {name=l8 lab=vss}
T {1.8 pF unit} 340 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_po.sym} 600 0 0 0 {name=RD2 W=2 L=4.0 model=res_generic_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l9 lab=vanode}
C {devices/lab_pin.sym} 600 30 0 0 {name=l10 lab=top2}
T {damping, Q near 1 with the bond wire} 640 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 200 0 0 {name=CD2 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 170 0 0 {name=l11 lab=top2}
C {devices/lab_pin.sym} 600 230 0 0 {name=l12 lab=vss}
T {1.8 pF unit} 640 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_po.sym} 900 0 0 0 {name=RD3 W=2 L=4.0 model=res_generic_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 -30 0 0 {name=l13 lab=vanode}
C {devices/lab_pin.sym} 900 30 0 0 {name=l14 lab=top3}
T {damping, Q near 1 with the bond wire} 940 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 200 0 0 {name=CD3 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 170 0 0 {name=l15 lab=top3}
C {devices/lab_pin.sym} 900 230 0 0 {name=l16 lab=vss}
T {1.8 pF unit} 940 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_po.sym} 1200 0 0 0 {name=RD4 W=2 L=4.0 model=res_generic_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 -30 0 0 {name=l17 lab=vanode}
C {devices/lab_pin.sym} 1200 30 0 0 {name=l18 lab=top4}
T {damping, Q near 1 with the bond wire} 1240 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 200 0 0 {name=CD4 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 170 0 0 {name=l19 lab=top4}
C {devices/lab_pin.sym} 1200 230 0 0 {name=l20 lab=vss}
T {1.8 pF unit} 1240 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_po.sym} 1500 0 0 0 {name=RD5 W=2 L=4.0 model=res_generic_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 -30 0 0 {name=l21 lab=vanode}
C {devices/lab_pin.sym} 1500 30 0 0 {name=l22 lab=top5}
T {damping, Q near 1 with the bond wire} 1540 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 200 0 0 {name=CD5 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 170 0 0 {name=l23 lab=top5}
C {devices/lab_pin.sym} 1500 230 0 0 {name=l24 lab=vss}
T {1.8 pF unit} 1540 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_po.sym} 1800 0 0 0 {name=RD6 W=2 L=4.0 model=res_generic_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1800 -30 0 0 {name=l25 lab=vanode}
C {devices/lab_pin.sym} 1800 30 0 0 {name=l26 lab=top6}
T {damping, Q near 1 with the bond wire} 1840 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 200 0 0 {name=CD6 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 170 0 0 {name=l27 lab=top6}
C {devices/lab_pin.sym} 1800 230 0 0 {name=l28 lab=vss}
T {1.8 pF unit} 1840 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_po.sym} 2100 0 0 0 {name=RD7 W=2 L=4.0 model=res_generic_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2100 -30 0 0 {name=l29 lab=vanode}
C {devices/lab_pin.sym} 2100 30 0 0 {name=l30 lab=top7}
T {damping, Q near 1 with the bond wire} 2140 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 200 0 0 {name=CD7 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 170 0 0 {name=l31 lab=top7}
C {devices/lab_pin.sym} 2100 230 0 0 {name=l32 lab=vss}
T {1.8 pF unit} 2140 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_po.sym} 2400 0 0 0 {name=RD8 W=2 L=4.0 model=res_generic_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2400 -30 0 0 {name=l33 lab=vanode}
C {devices/lab_pin.sym} 2400 30 0 0 {name=l34 lab=top8}
T {damping, Q near 1 with the bond wire} 2440 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 200 0 0 {name=CD8 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2400 170 0 0 {name=l35 lab=top8}
C {devices/lab_pin.sym} 2400 230 0 0 {name=l36 lab=vss}
T {1.8 pF unit} 2440 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_po.sym} 2700 0 0 0 {name=RD9 W=2 L=4.0 model=res_generic_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2700 -30 0 0 {name=l37 lab=vanode}
C {devices/lab_pin.sym} 2700 30 0 0 {name=l38 lab=top9}
T {damping, Q near 1 with the bond wire} 2740 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2700 200 0 0 {name=CD9 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2700 170 0 0 {name=l39 lab=top9}
C {devices/lab_pin.sym} 2700 230 0 0 {name=l40 lab=vss}
T {1.8 pF unit} 2740 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_po.sym} 3000 0 0 0 {name=RD10 W=2 L=4.0 model=res_generic_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3000 -30 0 0 {name=l41 lab=vanode}
C {devices/lab_pin.sym} 3000 30 0 0 {name=l42 lab=top10}
T {damping, Q near 1 with the bond wire} 3040 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3000 200 0 0 {name=CD10 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3000 170 0 0 {name=l43 lab=top10}
C {devices/lab_pin.sym} 3000 230 0 0 {name=l44 lab=vss}
T {1.8 pF unit} 3040 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_po.sym} 3300 0 0 0 {name=RD11 W=2 L=4.0 model=res_generic_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3300 -30 0 0 {name=l45 lab=vanode}
C {devices/lab_pin.sym} 3300 30 0 0 {name=l46 lab=top11}
T {damping, Q near 1 with the bond wire} 3340 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3300 200 0 0 {name=CD11 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3300 170 0 0 {name=l47 lab=top11}
C {devices/lab_pin.sym} 3300 230 0 0 {name=l48 lab=vss}
T {1.8 pF unit} 3340 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_po.sym} 3600 0 0 0 {name=RD12 W=2 L=4.0 model=res_generic_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3600 -30 0 0 {name=l49 lab=vanode}
C {devices/lab_pin.sym} 3600 30 0 0 {name=l50 lab=top12}
T {damping, Q near 1 with the bond wire} 3640 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3600 200 0 0 {name=CD12 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3600 170 0 0 {name=l51 lab=top12}
C {devices/lab_pin.sym} 3600 230 0 0 {name=l52 lab=vss}
T {1.8 pF unit} 3640 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_po.sym} 3900 0 0 0 {name=RD13 W=2 L=4.0 model=res_generic_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3900 -30 0 0 {name=l53 lab=vanode}
C {devices/lab_pin.sym} 3900 30 0 0 {name=l54 lab=top13}
T {damping, Q near 1 with the bond wire} 3940 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3900 200 0 0 {name=CD13 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3900 170 0 0 {name=l55 lab=top13}
C {devices/lab_pin.sym} 3900 230 0 0 {name=l56 lab=vss}
T {1.8 pF unit} 3940 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_po.sym} 4200 0 0 0 {name=RD14 W=2 L=4.0 model=res_generic_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 4200 -30 0 0 {name=l57 lab=vanode}
C {devices/lab_pin.sym} 4200 30 0 0 {name=l58 lab=top14}
T {damping, Q near 1 with the bond wire} 4240 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4200 200 0 0 {name=CD14 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 4200 170 0 0 {name=l59 lab=top14}
C {devices/lab_pin.sym} 4200 230 0 0 {name=l60 lab=vss}
T {1.8 pF unit} 4240 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_po.sym} 4500 0 0 0 {name=RD15 W=2 L=4.0 model=res_generic_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 4500 -30 0 0 {name=l61 lab=vanode}
C {devices/lab_pin.sym} 4500 30 0 0 {name=l62 lab=top15}
T {damping, Q near 1 with the bond wire} 4540 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4500 200 0 0 {name=CD15 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 4500 170 0 0 {name=l63 lab=top15}
C {devices/lab_pin.sym} 4500 230 0 0 {name=l64 lab=vss}
T {1.8 pF unit} 4540 140 0 0 0.2 0.2 {}
