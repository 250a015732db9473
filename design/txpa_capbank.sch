v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 100 0 0 {name=p1 lab=txo}
C {iopin.sym} -300 140 0 0 {name=p2 lab=bot0}
C {iopin.sym} -300 180 0 0 {name=p3 lab=bot1}
C {iopin.sym} -300 220 0 0 {name=p4 lab=bot2}
C {iopin.sym} -300 260 0 0 {name=p5 lab=bot3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 100 0 0 {name=C0a model=cap_mim_m3_1 W=17.91 L=17.91 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 550 100 0 0 {name=C0b model=cap_mim_m3_1 W=17.91 L=17.91 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 340 0 0 {name=C1a model=cap_mim_m3_1 W=17.91 L=17.91 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 550 340 0 0 {name=C1b model=cap_mim_m3_1 W=17.91 L=17.91 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 580 0 0 {name=C2a model=cap_mim_m3_1 W=17.91 L=17.91 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 550 580 0 0 {name=C2b model=cap_mim_m3_1 W=17.91 L=17.91 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 820 0 0 {name=C3a model=cap_mim_m3_1 W=17.91 L=17.91 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 550 820 0 0 {name=C3b model=cap_mim_m3_1 W=17.91 L=17.91 MF=1 spiceprefix=X}
C {lab_pin.sym} 100 70 0 1 {name=l1 lab=txo}
C {lab_pin.sym} 100 130 0 1 {name=l2 lab=bot0}
C {lab_pin.sym} 550 70 0 1 {name=l3 lab=txo}
C {lab_pin.sym} 550 130 0 1 {name=l4 lab=bot0}
C {lab_pin.sym} 100 310 0 1 {name=l5 lab=txo}
C {lab_pin.sym} 100 370 0 1 {name=l6 lab=bot1}
C {lab_pin.sym} 550 310 0 1 {name=l7 lab=txo}
C {lab_pin.sym} 550 370 0 1 {name=l8 lab=bot1}
C {lab_pin.sym} 100 550 0 1 {name=l9 lab=txo}
C {lab_pin.sym} 100 610 0 1 {name=l10 lab=bot2}
C {lab_pin.sym} 550 550 0 1 {name=l11 lab=txo}
C {lab_pin.sym} 550 610 0 1 {name=l12 lab=bot2}
C {lab_pin.sym} 100 790 0 1 {name=l13 lab=txo}
C {lab_pin.sym} 100 850 0 1 {name=l14 lab=bot3}
C {lab_pin.sym} 550 790 0 1 {name=l15 lab=txo}
C {lab_pin.sym} 550 850 0 1 {name=l16 lab=bot3}
T {Each 1.3 pF unit is two 0.65 pF halves, placed side by side like the bank's drivers and matched as pairs} -100 -10 0 0 0.4 0.4 {}
T {17.91 um square, 0.65 pF at 2.0 fF/um2; the unit was chosen with the combiner} 40 150 0 0 0.15 0.15 {}
T {17.91 um square, 0.65 pF at 2.0 fF/um2; the unit was chosen with the combiner} 40 390 0 0 0.15 0.15 {}
T {17.91 um square, 0.65 pF at 2.0 fF/um2; the unit was chosen with the combiner} 40 630 0 0 0.15 0.15 {}
T {17.91 um square, 0.65 pF at 2.0 fF/um2; the unit was chosen with the combiner} 40 870 0 0 0.15 0.15 {}
T {second half of unit 0, same size, its own mismatch draw} 490 150 0 0 0.15 0.15 {}
T {second half of unit 1, same size, its own mismatch draw} 490 390 0 0 0.15 0.15 {}
T {second half of unit 2, same size, its own mismatch draw} 490 630 0 0 0.15 0.15 {}
T {second half of unit 3, same size, its own mismatch draw} 490 870 0 0 0.15 0.15 {}
