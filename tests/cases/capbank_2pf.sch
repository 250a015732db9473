v {xschem version=3.4.5 file_version=1.2}
T {Test input of tests/test_combiner_sweep.py: the MIM halves of a bank of 2.0 pF units, 22.21 um squares} 0 -60 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 100 0 0 {name=C0a model=cap_mim_m3_1 W=22.21 L=22.21 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 550 100 0 0 {name=C0b model=cap_mim_m3_1 W=22.21 L=22.21 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 340 0 0 {name=C1a model=cap_mim_m3_1 W=22.21 L=22.21 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 550 340 0 0 {name=C1b model=cap_mim_m3_1 W=22.21 L=22.21 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 580 0 0 {name=C2a model=cap_mim_m3_1 W=22.21 L=22.21 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 550 580 0 0 {name=C2b model=cap_mim_m3_1 W=22.21 L=22.21 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 820 0 0 {name=C3a model=cap_mim_m3_1 W=22.21 L=22.21 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 550 820 0 0 {name=C3b model=cap_mim_m3_1 W=22.21 L=22.21 MF=1 spiceprefix=X}
