v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 100 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 140 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 180 0 0 {name=p3 lab=rf_inp}
C {ipin.sym} -300 220 0 0 {name=p4 lab=rf_inn}
C {ipin.sym} -300 260 0 0 {name=p5 lab=awake}
C {opin.sym} -300 300 0 0 {name=p6 lab=clk}
C {opin.sym} -300 340 0 0 {name=p7 lab=clkb}
C {sky130_fd_pr/pfet_01v8.sym} 100 100 0 0 {name=MPA
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 400 100 0 0 {name=MNA
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 340 0 0 {name=CCp model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 400 340 0 0 {name=RFp
W=0.35
L=21
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 340 0 0 {name=MTNp
L=0.15
W=8
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 340 0 0 {name=MTPp
L=0.35
W=8
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1300 340 0 0 {name=MCLp
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1600 340 0 0 {name=MHp
L=0.15
W=40
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1900 340 0 0 {name=MCOp
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 580 0 0 {name=MP1p
L=0.35
W=4
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 580 0 0 {name=MN1p
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 580 0 0 {name=MP2p
L=0.35
W=4
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 580 0 0 {name=MN2p
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 1300 580 0 0 {name=MP3p
L=0.15
W=7.5
nf=3
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1600 580 0 0 {name=MN3p
L=0.15
W=2.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 100 820 0 0 {name=MP4p
L=0.15
W=21
nf=7
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 400 820 0 0 {name=MN4p
L=0.15
W=6
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 1060 0 0 {name=CCn model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 400 1060 0 0 {name=RFn
W=0.35
L=21
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 1060 0 0 {name=MTNn
L=0.15
W=8
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 1060 0 0 {name=MTPn
L=0.35
W=8
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1060 0 0 {name=MCLn
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1600 1060 0 0 {name=MHn
L=0.15
W=40
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1900 1060 0 0 {name=MCOn
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 1300 0 0 {name=MP1n
L=0.35
W=4
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 1300 0 0 {name=MN1n
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 1300 0 0 {name=MP2n
L=0.35
W=4
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 1300 0 0 {name=MN2n
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 1300 1300 0 0 {name=MP3n
L=0.15
W=7.5
nf=3
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1300 0 0 {name=MN3n
L=0.15
W=2.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 100 1540 0 0 {name=MP4n
L=0.15
W=21
nf=7
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 400 1540 0 0 {name=MN4n
L=0.15
W=6
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 120 70 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 120 130 0 1 {name=l2 lab=awake_n}
C {lab_pin.sym} 80 100 0 0 {name=l3 lab=awake}
C {lab_pin.sym} 120 100 0 1 {name=l4 lab=vdd}
C {lab_pin.sym} 420 70 0 1 {name=l5 lab=awake_n}
C {lab_pin.sym} 420 130 0 1 {name=l6 lab=vss}
C {lab_pin.sym} 380 100 0 0 {name=l7 lab=awake}
C {lab_pin.sym} 420 100 0 1 {name=l8 lab=vss}
C {lab_pin.sym} 100 310 0 1 {name=l9 lab=gp}
C {lab_pin.sym} 100 370 0 1 {name=l10 lab=rf_inp}
C {lab_pin.sym} 400 310 0 1 {name=l11 lab=op1}
C {lab_pin.sym} 400 370 0 1 {name=l12 lab=fp}
C {lab_pin.sym} 380 340 0 0 {name=l13 lab=vss}
C {lab_pin.sym} 720 310 0 1 {name=l14 lab=fp}
C {lab_pin.sym} 720 370 0 1 {name=l15 lab=gp}
C {lab_pin.sym} 680 340 0 0 {name=l16 lab=awake}
C {lab_pin.sym} 720 340 0 1 {name=l17 lab=vss}
C {lab_pin.sym} 1020 310 0 1 {name=l18 lab=gp}
C {lab_pin.sym} 1020 370 0 1 {name=l19 lab=fp}
C {lab_pin.sym} 980 340 0 0 {name=l20 lab=awake_n}
C {lab_pin.sym} 1020 340 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 1320 310 0 1 {name=l22 lab=gp}
C {lab_pin.sym} 1320 370 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 1280 340 0 0 {name=l24 lab=awake_n}
C {lab_pin.sym} 1320 340 0 1 {name=l25 lab=vss}
C {lab_pin.sym} 1620 310 0 1 {name=l26 lab=vdd}
C {lab_pin.sym} 1620 370 0 1 {name=l27 lab=vhp}
C {lab_pin.sym} 1580 340 0 0 {name=l28 lab=awake_n}
C {lab_pin.sym} 1620 340 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 1920 310 0 1 {name=l30 lab=op2}
C {lab_pin.sym} 1920 370 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 1880 340 0 0 {name=l32 lab=awake_n}
C {lab_pin.sym} 1920 340 0 1 {name=l33 lab=vss}
C {lab_pin.sym} 120 550 0 1 {name=l34 lab=vhp}
C {lab_pin.sym} 120 610 0 1 {name=l35 lab=op1}
C {lab_pin.sym} 80 580 0 0 {name=l36 lab=gp}
C {lab_pin.sym} 120 580 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 420 550 0 1 {name=l38 lab=op1}
C {lab_pin.sym} 420 610 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 380 580 0 0 {name=l40 lab=gp}
C {lab_pin.sym} 420 580 0 1 {name=l41 lab=vss}
C {lab_pin.sym} 720 550 0 1 {name=l42 lab=vhp}
C {lab_pin.sym} 720 610 0 1 {name=l43 lab=op2}
C {lab_pin.sym} 680 580 0 0 {name=l44 lab=op1}
C {lab_pin.sym} 720 580 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 1020 550 0 1 {name=l46 lab=op2}
C {lab_pin.sym} 1020 610 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 980 580 0 0 {name=l48 lab=op1}
C {lab_pin.sym} 1020 580 0 1 {name=l49 lab=vss}
C {lab_pin.sym} 1320 550 0 1 {name=l50 lab=vdd}
C {lab_pin.sym} 1320 610 0 1 {name=l51 lab=op3}
C {lab_pin.sym} 1280 580 0 0 {name=l52 lab=op2}
C {lab_pin.sym} 1320 580 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 1620 550 0 1 {name=l54 lab=op3}
C {lab_pin.sym} 1620 610 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 1580 580 0 0 {name=l56 lab=op2}
C {lab_pin.sym} 1620 580 0 1 {name=l57 lab=vss}
C {lab_pin.sym} 120 790 0 1 {name=l58 lab=vdd}
C {lab_pin.sym} 120 850 0 1 {name=l59 lab=clk}
C {lab_pin.sym} 80 820 0 0 {name=l60 lab=op3}
C {lab_pin.sym} 120 820 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 420 790 0 1 {name=l62 lab=clk}
C {lab_pin.sym} 420 850 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 380 820 0 0 {name=l64 lab=op3}
C {lab_pin.sym} 420 820 0 1 {name=l65 lab=vss}
C {lab_pin.sym} 100 1030 0 1 {name=l66 lab=gn}
C {lab_pin.sym} 100 1090 0 1 {name=l67 lab=rf_inn}
C {lab_pin.sym} 400 1030 0 1 {name=l68 lab=on1}
C {lab_pin.sym} 400 1090 0 1 {name=l69 lab=fn}
C {lab_pin.sym} 380 1060 0 0 {name=l70 lab=vss}
C {lab_pin.sym} 720 1030 0 1 {name=l71 lab=fn}
C {lab_pin.sym} 720 1090 0 1 {name=l72 lab=gn}
C {lab_pin.sym} 680 1060 0 0 {name=l73 lab=awake}
C {lab_pin.sym} 720 1060 0 1 {name=l74 lab=vss}
C {lab_pin.sym} 1020 1030 0 1 {name=l75 lab=gn}
C {lab_pin.sym} 1020 1090 0 1 {name=l76 lab=fn}
C {lab_pin.sym} 980 1060 0 0 {name=l77 lab=awake_n}
C {lab_pin.sym} 1020 1060 0 1 {name=l78 lab=vdd}
C {lab_pin.sym} 1320 1030 0 1 {name=l79 lab=gn}
C {lab_pin.sym} 1320 1090 0 1 {name=l80 lab=vss}
C {lab_pin.sym} 1280 1060 0 0 {name=l81 lab=awake_n}
C {lab_pin.sym} 1320 1060 0 1 {name=l82 lab=vss}
C {lab_pin.sym} 1620 1030 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 1620 1090 0 1 {name=l84 lab=vhn}
C {lab_pin.sym} 1580 1060 0 0 {name=l85 lab=awake_n}
C {lab_pin.sym} 1620 1060 0 1 {name=l86 lab=vdd}
C {lab_pin.sym} 1920 1030 0 1 {name=l87 lab=on2}
C {lab_pin.sym} 1920 1090 0 1 {name=l88 lab=vss}
C {lab_pin.sym} 1880 1060 0 0 {name=l89 lab=awake_n}
C {lab_pin.sym} 1920 1060 0 1 {name=l90 lab=vss}
C {lab_pin.sym} 120 1270 0 1 {name=l91 lab=vhn}
C {lab_pin.sym} 120 1330 0 1 {name=l92 lab=on1}
C {lab_pin.sym} 80 1300 0 0 {name=l93 lab=gn}
C {lab_pin.sym} 120 1300 0 1 {name=l94 lab=vdd}
C {lab_pin.sym} 420 1270 0 1 {name=l95 lab=on1}
C {lab_pin.sym} 420 1330 0 1 {name=l96 lab=vss}
C {lab_pin.sym} 380 1300 0 0 {name=l97 lab=gn}
C {lab_pin.sym} 420 1300 0 1 {name=l98 lab=vss}
C {lab_pin.sym} 720 1270 0 1 {name=l99 lab=vhn}
C {lab_pin.sym} 720 1330 0 1 {name=l100 lab=on2}
C {lab_pin.sym} 680 1300 0 0 {name=l101 lab=on1}
C {lab_pin.sym} 720 1300 0 1 {name=l102 lab=vdd}
C {lab_pin.sym} 1020 1270 0 1 {name=l103 lab=on2}
C {lab_pin.sym} 1020 1330 0 1 {name=l104 lab=vss}
C {lab_pin.sym} 980 1300 0 0 {name=l105 lab=on1}
C {lab_pin.sym} 1020 1300 0 1 {name=l106 lab=vss}
C {lab_pin.sym} 1320 1270 0 1 {name=l107 lab=vdd}
C {lab_pin.sym} 1320 1330 0 1 {name=l108 lab=on3}
C {lab_pin.sym} 1280 1300 0 0 {name=l109 lab=on2}
C {lab_pin.sym} 1320 1300 0 1 {name=l110 lab=vdd}
C {lab_pin.sym} 1620 1270 0 1 {name=l111 lab=on3}
C {lab_pin.sym} 1620 1330 0 1 {name=l112 lab=vss}
C {lab_pin.sym} 1580 1300 0 0 {name=l113 lab=on2}
C {lab_pin.sym} 1620 1300 0 1 {name=l114 lab=vss}
C {lab_pin.sym} 120 1510 0 1 {name=l115 lab=vdd}
C {lab_pin.sym} 120 1570 0 1 {name=l116 lab=clkb}
C {lab_pin.sym} 80 1540 0 0 {name=l117 lab=on3}
C {lab_pin.sym} 120 1540 0 1 {name=l118 lab=vdd}
C {lab_pin.sym} 420 1510 0 1 {name=l119 lab=clkb}
C {lab_pin.sym} 420 1570 0 1 {name=l120 lab=vss}
C {lab_pin.sym} 380 1540 0 0 {name=l121 lab=on3}
C {lab_pin.sym} 420 1540 0 1 {name=l122 lab=vss}
T {awake complement} -100 -10 0 0 0.4 0.4 {}
T {min inverter, static} 40 150 0 0 0.15 0.15 {}
T {min inverter, static} 340 150 0 0 0.15 0.15 {}
T {leg p: rf_inp to clk} -100 230 0 0 0.4 0.4 {}
T {near 0.5 pF, gate swing 0.55 Vpp} 40 390 0 0 0.15 0.15 {}
T {20k: 10 ns bias RC at tt} 340 390 0 0 0.15 0.15 {}
T {TG, lvt: small vs 20k at mid-rail, ss_cold} 640 390 0 0 0.15 0.15 {}
T {TG, small vs 20k at mid-rail, ss_cold} 940 390 0 0 0.15 0.15 {}
T {clamp, leakage only} 1240 390 0 0 0.15 0.15 {}
T {hvt header: 66 pA/um off at ff_hot, small drop} 1540 390 0 0 0.15 0.15 {}
T {clamp, holds clk low in sleep} 1840 390 0 0 0.15 0.15 {}
T {lvt: gain at ss_cold 1.62 V, ~80 uA at tt} 40 630 0 0 0.15 0.15 {}
T {lvt: gain at ss_cold 1.62 V, ~80 uA at tt} 340 630 0 0 0.15 0.15 {}
T {copy of MP1: same trip point} 640 630 0 0 0.15 0.15 {}
T {copy of MN1: same trip point} 940 630 0 0 0.15 0.15 {}
T {taper, fan-out 3} 1240 630 0 0 0.15 0.15 {}
T {taper, fan-out 3} 1540 630 0 0 0.15 0.15 {}
T {hvt, off in sleep; clk rises in 88 ps at ss_cold into the divider} 40 870 0 0 0.15 0.15 {}
T {with the pull-up: 63 ps rise, 49 ps fall at tt} 340 870 0 0 0.15 0.15 {}
T {leg n: rf_inn to clkb} -100 950 0 0 0.4 0.4 {}
T {near 0.5 pF, gate swing 0.55 Vpp} 40 1110 0 0 0.15 0.15 {}
T {20k: 10 ns bias RC at tt} 340 1110 0 0 0.15 0.15 {}
T {TG, lvt: small vs 20k at mid-rail, ss_cold} 640 1110 0 0 0.15 0.15 {}
T {TG, small vs 20k at mid-rail, ss_cold} 940 1110 0 0 0.15 0.15 {}
T {clamp, leakage only} 1240 1110 0 0 0.15 0.15 {}
T {hvt header: 66 pA/um off at ff_hot, small drop} 1540 1110 0 0 0.15 0.15 {}
T {clamp, holds clk low in sleep} 1840 1110 0 0 0.15 0.15 {}
T {lvt: gain at ss_cold 1.62 V, ~80 uA at tt} 40 1350 0 0 0.15 0.15 {}
T {lvt: gain at ss_cold 1.62 V, ~80 uA at tt} 340 1350 0 0 0.15 0.15 {}
T {copy of MP1: same trip point} 640 1350 0 0 0.15 0.15 {}
T {copy of MN1: same trip point} 940 1350 0 0 0.15 0.15 {}
T {taper, fan-out 3} 1240 1350 0 0 0.15 0.15 {}
T {taper, fan-out 3} 1540 1350 0 0 0.15 0.15 {}
T {hvt, off in sleep; clk rises in 88 ps at ss_cold into the divider} 40 1590 0 0 0.15 0.15 {}
T {with the pull-up: 63 ps rise, 49 ps fall at tt} 340 1590 0 0 0.15 0.15 {}
