v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 100 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 140 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 180 0 0 {name=p3 lab=pg}
C {ipin.sym} -300 220 0 0 {name=p4 lab=ng}
C {opin.sym} -300 260 0 0 {name=p5 lab=out}
C {ipin.sym} -300 300 0 0 {name=p6 lab=bleed}
C {sky130_fd_pr/pfet_01v8.sym} 100 100 0 0 {name=MPp1
L=0.15
W=2.75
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
C {sky130_fd_pr/nfet_01v8.sym} 700 100 0 0 {name=MNp1
L=0.15
W=1.08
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
C {sky130_fd_pr/pfet_01v8.sym} 100 340 0 0 {name=MPp2
L=0.16
W=9.35
nf=2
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
C {sky130_fd_pr/nfet_01v8.sym} 700 340 0 0 {name=MNp2
L=0.15
W=3.4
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
C {sky130_fd_pr/pfet_01v8.sym} 100 580 0 0 {name=MPp3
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
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 700 580 0 0 {name=MNp3
L=0.15
W=16
nf=4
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
C {sky130_fd_pr/pfet_01v8.sym} 100 820 0 0 {name=MPout
L=0.15
W=308
nf=56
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
C {sky130_fd_pr/pfet_01v8.sym} 100 1060 0 0 {name=MPn1
L=0.15
W=2.3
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
C {sky130_fd_pr/nfet_01v8.sym} 700 1060 0 0 {name=MNn1
L=0.15
W=0.92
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
C {sky130_fd_pr/pfet_01v8.sym} 100 1300 0 0 {name=MPn2
L=0.16
W=13.8
nf=4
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
C {sky130_fd_pr/nfet_01v8.sym} 700 1300 0 0 {name=MNn2
L=0.15
W=4.5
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
C {sky130_fd_pr/nfet_01v8.sym} 100 1540 0 0 {name=MNout
L=0.15
W=77
nf=14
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
C {sky130_fd_pr/nfet_01v8.sym} 700 1540 0 0 {name=MNbl
L=1
W=2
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
C {lab_pin.sym} 120 70 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 120 130 0 1 {name=l2 lab=p1}
C {lab_pin.sym} 80 100 0 0 {name=l3 lab=pg}
C {lab_pin.sym} 120 100 0 1 {name=l4 lab=vdd}
C {lab_pin.sym} 720 70 0 1 {name=l5 lab=p1}
C {lab_pin.sym} 720 130 0 1 {name=l6 lab=vss}
C {lab_pin.sym} 680 100 0 0 {name=l7 lab=pg}
C {lab_pin.sym} 720 100 0 1 {name=l8 lab=vss}
C {lab_pin.sym} 120 310 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 120 370 0 1 {name=l10 lab=p2}
C {lab_pin.sym} 80 340 0 0 {name=l11 lab=p1}
C {lab_pin.sym} 120 340 0 1 {name=l12 lab=vdd}
C {lab_pin.sym} 720 310 0 1 {name=l13 lab=p2}
C {lab_pin.sym} 720 370 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 680 340 0 0 {name=l15 lab=p1}
C {lab_pin.sym} 720 340 0 1 {name=l16 lab=vss}
C {lab_pin.sym} 120 550 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 120 610 0 1 {name=l18 lab=gp}
C {lab_pin.sym} 80 580 0 0 {name=l19 lab=p2}
C {lab_pin.sym} 120 580 0 1 {name=l20 lab=vdd}
C {lab_pin.sym} 720 550 0 1 {name=l21 lab=gp}
C {lab_pin.sym} 720 610 0 1 {name=l22 lab=vss}
C {lab_pin.sym} 680 580 0 0 {name=l23 lab=p2}
C {lab_pin.sym} 720 580 0 1 {name=l24 lab=vss}
C {lab_pin.sym} 120 790 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 120 850 0 1 {name=l26 lab=out}
C {lab_pin.sym} 80 820 0 0 {name=l27 lab=gp}
C {lab_pin.sym} 120 820 0 1 {name=l28 lab=vdd}
C {lab_pin.sym} 120 1030 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 120 1090 0 1 {name=l30 lab=n1}
C {lab_pin.sym} 80 1060 0 0 {name=l31 lab=ng}
C {lab_pin.sym} 120 1060 0 1 {name=l32 lab=vdd}
C {lab_pin.sym} 720 1030 0 1 {name=l33 lab=n1}
C {lab_pin.sym} 720 1090 0 1 {name=l34 lab=vss}
C {lab_pin.sym} 680 1060 0 0 {name=l35 lab=ng}
C {lab_pin.sym} 720 1060 0 1 {name=l36 lab=vss}
C {lab_pin.sym} 120 1270 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 120 1330 0 1 {name=l38 lab=gn}
C {lab_pin.sym} 80 1300 0 0 {name=l39 lab=n1}
C {lab_pin.sym} 120 1300 0 1 {name=l40 lab=vdd}
C {lab_pin.sym} 720 1270 0 1 {name=l41 lab=gn}
C {lab_pin.sym} 720 1330 0 1 {name=l42 lab=vss}
C {lab_pin.sym} 680 1300 0 0 {name=l43 lab=n1}
C {lab_pin.sym} 720 1300 0 1 {name=l44 lab=vss}
C {lab_pin.sym} 120 1510 0 1 {name=l45 lab=out}
C {lab_pin.sym} 120 1570 0 1 {name=l46 lab=vss}
C {lab_pin.sym} 80 1540 0 0 {name=l47 lab=gn}
C {lab_pin.sym} 120 1540 0 1 {name=l48 lab=vss}
C {lab_pin.sym} 720 1510 0 1 {name=l49 lab=out}
C {lab_pin.sym} 720 1570 0 1 {name=l50 lab=vss}
C {lab_pin.sym} 680 1540 0 0 {name=l51 lab=bleed}
C {lab_pin.sym} 720 1540 0 1 {name=l52 lab=vss}
T {PMOS chain, three stages (gp = !pg)} -100 -10 0 0 0.4 0.4 {}
T {fanout 3.4, loads the NOR lightly} 40 150 0 0 0.15 0.15 {}
T {balanced edges} 640 150 0 0 0.15 0.15 {}
T {fanout 4.7; L=0.16, off in sleep: 6x less leakage, width up 10% for drive} 40 390 0 0 0.15 0.15 {}
T {balanced edges} 640 390 0 0 0.15 0.15 {}
T {fanout 5.5, turns the final PMOS off} 40 630 0 0 0.15 0.15 {}
T {turns the final PMOS on, 140 ps slew at ss} 640 630 0 0 0.15 0.15 {}
T {12 ohm triode at tt, 1.8 V, 15 ohm at ss} 40 870 0 0 0.15 0.15 {}
T {NMOS chain, two stages (gn = ng); the mux puts the missing stage ahead of ng, so both sides count the same stages} -100 950 0 0 0.4 0.4 {}
T {fanout 5.9, same input as the PMOS chain} 40 1110 0 0 0.15 0.15 {}
T {balanced edges} 640 1110 0 0 0.15 0.15 {}
T {fanout 4.7, turns the final NMOS on; L=0.16, off in sleep: 6x less leakage, width up 10% for drive} 40 1350 0 0 0.15 0.15 {}
T {turns the final NMOS off} 640 1350 0 0 0.15 0.15 {}
T {12 ohm triode at tt, 1.8 V, 16 ohm at ss_hot} 40 1590 0 0 0.15 0.15 {}
T {bleed: takes the plate from vdd to vss in about 12 ns at wake-up, before the final NMOS holds it} 640 1590 0 0 0.15 0.15 {}
