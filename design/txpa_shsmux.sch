v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 100 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 140 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 180 0 0 {name=p3 lab=fc}
C {ipin.sym} -300 220 0 0 {name=p4 lab=ph}
C {ipin.sym} -300 260 0 0 {name=p5 lab=sel_fc}
C {ipin.sym} -300 300 0 0 {name=p6 lab=sel_fc3}
C {ipin.sym} -300 340 0 0 {name=p7 lab=drv_en}
C {ipin.sym} -300 380 0 0 {name=p8 lab=awake}
C {opin.sym} -300 420 0 0 {name=p9 lab=pg}
C {opin.sym} -300 460 0 0 {name=p10 lab=ng}
C {sky130_fd_pr/pfet_01v8.sym} 100 100 0 0 {name=MPna1
L=0.15
W=1.5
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
C {sky130_fd_pr/pfet_01v8.sym} 700 100 0 0 {name=MPna2
L=0.15
W=1.5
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
C {sky130_fd_pr/pfet_01v8.sym} 1300 100 0 0 {name=MPna3
L=0.15
W=1.5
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
C {sky130_fd_pr/nfet_01v8.sym} 1900 100 0 0 {name=MNna1
L=0.15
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
C {sky130_fd_pr/nfet_01v8.sym} 2500 100 0 0 {name=MNna2
L=0.15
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
C {sky130_fd_pr/nfet_01v8.sym} 3100 100 0 0 {name=MNna3
L=0.15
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
C {sky130_fd_pr/pfet_01v8.sym} 100 340 0 0 {name=MPnb1
L=0.15
W=1.5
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
C {sky130_fd_pr/pfet_01v8.sym} 700 340 0 0 {name=MPnb2
L=0.15
W=1.5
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
C {sky130_fd_pr/pfet_01v8.sym} 1300 340 0 0 {name=MPnb3
L=0.15
W=1.5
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
C {sky130_fd_pr/nfet_01v8.sym} 1900 340 0 0 {name=MNnb1
L=0.15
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
C {sky130_fd_pr/nfet_01v8.sym} 2500 340 0 0 {name=MNnb2
L=0.15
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
C {sky130_fd_pr/nfet_01v8.sym} 3100 340 0 0 {name=MNnb3
L=0.15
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
C {sky130_fd_pr/pfet_01v8.sym} 100 580 0 0 {name=MPx1
L=0.16
W=2.9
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
C {sky130_fd_pr/pfet_01v8.sym} 700 580 0 0 {name=MPx2
L=0.16
W=2.9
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
C {sky130_fd_pr/nfet_01v8.sym} 1300 580 0 0 {name=MNx1
L=0.15
W=3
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
C {sky130_fd_pr/nfet_01v8.sym} 1900 580 0 0 {name=MNx2
L=0.15
W=3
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
C {sky130_fd_pr/pfet_01v8.sym} 100 820 0 0 {name=MPxi
L=0.15
W=2.4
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
C {sky130_fd_pr/nfet_01v8.sym} 700 820 0 0 {name=MNxi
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
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 1300 820 0 0 {name=MPxn1
L=0.15
W=1.32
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
C {sky130_fd_pr/nfet_01v8.sym} 1900 820 0 0 {name=MNxn1
L=0.15
W=0.55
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
C {sky130_fd_pr/pfet_01v8.sym} 2500 820 0 0 {name=MPxn
L=0.16
W=2.64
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
C {sky130_fd_pr/nfet_01v8.sym} 3100 820 0 0 {name=MNxn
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
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 100 1060 0 0 {name=MPpgd
L=0.16
W=2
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
C {sky130_fd_pr/nfet_01v8.sym} 700 1060 0 0 {name=MNpgd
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
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 1300 1060 0 0 {name=MPpgdn1
L=0.15
W=2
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
C {sky130_fd_pr/pfet_01v8.sym} 1900 1060 0 0 {name=MPpgdn2
L=0.15
W=2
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
C {sky130_fd_pr/nfet_01v8.sym} 2500 1060 0 0 {name=MNpgdn1
L=0.15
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
C {sky130_fd_pr/nfet_01v8.sym} 3100 1060 0 0 {name=MNpgdn2
L=0.15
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
C {sky130_fd_pr/pfet_01v8.sym} 100 1300 0 0 {name=MPpg1
L=0.15
W=4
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
C {sky130_fd_pr/pfet_01v8.sym} 700 1300 0 0 {name=MPpg2
L=0.15
W=4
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
C {sky130_fd_pr/nfet_01v8.sym} 1300 1300 0 0 {name=MNpg1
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
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1900 1300 0 0 {name=MNpg2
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
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 100 1540 0 0 {name=MPngd
L=0.15
W=1.8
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
C {sky130_fd_pr/nfet_01v8.sym} 700 1540 0 0 {name=MNngd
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
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 1300 1540 0 0 {name=MPngdn1
L=0.15
W=2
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
C {sky130_fd_pr/pfet_01v8.sym} 1900 1540 0 0 {name=MPngdn2
L=0.15
W=2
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
C {sky130_fd_pr/nfet_01v8.sym} 2500 1540 0 0 {name=MNngdn1
L=0.15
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
C {sky130_fd_pr/nfet_01v8.sym} 3100 1540 0 0 {name=MNngdn2
L=0.15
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
C {sky130_fd_pr/pfet_01v8.sym} 100 1780 0 0 {name=MPng1
L=0.15
W=4.4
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
C {sky130_fd_pr/pfet_01v8.sym} 700 1780 0 0 {name=MPng2
L=0.16
W=4.4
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
C {sky130_fd_pr/nfet_01v8.sym} 1300 1780 0 0 {name=MNng1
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
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1900 1780 0 0 {name=MNng2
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
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 120 70 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 120 130 0 1 {name=l2 lab=na}
C {lab_pin.sym} 80 100 0 0 {name=l3 lab=fc}
C {lab_pin.sym} 120 100 0 1 {name=l4 lab=vdd}
C {lab_pin.sym} 720 70 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 720 130 0 1 {name=l6 lab=na}
C {lab_pin.sym} 680 100 0 0 {name=l7 lab=sel_fc}
C {lab_pin.sym} 720 100 0 1 {name=l8 lab=vdd}
C {lab_pin.sym} 1320 70 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 1320 130 0 1 {name=l10 lab=na}
C {lab_pin.sym} 1280 100 0 0 {name=l11 lab=drv_en}
C {lab_pin.sym} 1320 100 0 1 {name=l12 lab=vdd}
C {lab_pin.sym} 1920 70 0 1 {name=l13 lab=na}
C {lab_pin.sym} 1920 130 0 1 {name=l14 lab=na_s1}
C {lab_pin.sym} 1880 100 0 0 {name=l15 lab=fc}
C {lab_pin.sym} 1920 100 0 1 {name=l16 lab=vss}
C {lab_pin.sym} 2520 70 0 1 {name=l17 lab=na_s1}
C {lab_pin.sym} 2520 130 0 1 {name=l18 lab=na_s2}
C {lab_pin.sym} 2480 100 0 0 {name=l19 lab=sel_fc}
C {lab_pin.sym} 2520 100 0 1 {name=l20 lab=vss}
C {lab_pin.sym} 3120 70 0 1 {name=l21 lab=na_s2}
C {lab_pin.sym} 3120 130 0 1 {name=l22 lab=vss}
C {lab_pin.sym} 3080 100 0 0 {name=l23 lab=drv_en}
C {lab_pin.sym} 3120 100 0 1 {name=l24 lab=vss}
C {lab_pin.sym} 120 310 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 120 370 0 1 {name=l26 lab=nb}
C {lab_pin.sym} 80 340 0 0 {name=l27 lab=ph}
C {lab_pin.sym} 120 340 0 1 {name=l28 lab=vdd}
C {lab_pin.sym} 720 310 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 720 370 0 1 {name=l30 lab=nb}
C {lab_pin.sym} 680 340 0 0 {name=l31 lab=sel_fc3}
C {lab_pin.sym} 720 340 0 1 {name=l32 lab=vdd}
C {lab_pin.sym} 1320 310 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 1320 370 0 1 {name=l34 lab=nb}
C {lab_pin.sym} 1280 340 0 0 {name=l35 lab=drv_en}
C {lab_pin.sym} 1320 340 0 1 {name=l36 lab=vdd}
C {lab_pin.sym} 1920 310 0 1 {name=l37 lab=nb}
C {lab_pin.sym} 1920 370 0 1 {name=l38 lab=nb_s1}
C {lab_pin.sym} 1880 340 0 0 {name=l39 lab=ph}
C {lab_pin.sym} 1920 340 0 1 {name=l40 lab=vss}
C {lab_pin.sym} 2520 310 0 1 {name=l41 lab=nb_s1}
C {lab_pin.sym} 2520 370 0 1 {name=l42 lab=nb_s2}
C {lab_pin.sym} 2480 340 0 0 {name=l43 lab=sel_fc3}
C {lab_pin.sym} 2520 340 0 1 {name=l44 lab=vss}
C {lab_pin.sym} 3120 310 0 1 {name=l45 lab=nb_s2}
C {lab_pin.sym} 3120 370 0 1 {name=l46 lab=vss}
C {lab_pin.sym} 3080 340 0 0 {name=l47 lab=drv_en}
C {lab_pin.sym} 3120 340 0 1 {name=l48 lab=vss}
C {lab_pin.sym} 120 550 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 120 610 0 1 {name=l50 lab=x}
C {lab_pin.sym} 80 580 0 0 {name=l51 lab=na}
C {lab_pin.sym} 120 580 0 1 {name=l52 lab=vdd}
C {lab_pin.sym} 720 550 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 720 610 0 1 {name=l54 lab=x}
C {lab_pin.sym} 680 580 0 0 {name=l55 lab=nb}
C {lab_pin.sym} 720 580 0 1 {name=l56 lab=vdd}
C {lab_pin.sym} 1320 550 0 1 {name=l57 lab=x}
C {lab_pin.sym} 1320 610 0 1 {name=l58 lab=x_s1}
C {lab_pin.sym} 1280 580 0 0 {name=l59 lab=na}
C {lab_pin.sym} 1320 580 0 1 {name=l60 lab=vss}
C {lab_pin.sym} 1920 550 0 1 {name=l61 lab=x_s1}
C {lab_pin.sym} 1920 610 0 1 {name=l62 lab=vss}
C {lab_pin.sym} 1880 580 0 0 {name=l63 lab=nb}
C {lab_pin.sym} 1920 580 0 1 {name=l64 lab=vss}
C {lab_pin.sym} 120 790 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 120 850 0 1 {name=l66 lab=xi}
C {lab_pin.sym} 80 820 0 0 {name=l67 lab=x}
C {lab_pin.sym} 120 820 0 1 {name=l68 lab=vdd}
C {lab_pin.sym} 720 790 0 1 {name=l69 lab=xi}
C {lab_pin.sym} 720 850 0 1 {name=l70 lab=vss}
C {lab_pin.sym} 680 820 0 0 {name=l71 lab=x}
C {lab_pin.sym} 720 820 0 1 {name=l72 lab=vss}
C {lab_pin.sym} 1320 790 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} 1320 850 0 1 {name=l74 lab=xn1}
C {lab_pin.sym} 1280 820 0 0 {name=l75 lab=x}
C {lab_pin.sym} 1320 820 0 1 {name=l76 lab=vdd}
C {lab_pin.sym} 1920 790 0 1 {name=l77 lab=xn1}
C {lab_pin.sym} 1920 850 0 1 {name=l78 lab=vss}
C {lab_pin.sym} 1880 820 0 0 {name=l79 lab=x}
C {lab_pin.sym} 1920 820 0 1 {name=l80 lab=vss}
C {lab_pin.sym} 2520 790 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} 2520 850 0 1 {name=l82 lab=xn}
C {lab_pin.sym} 2480 820 0 0 {name=l83 lab=xn1}
C {lab_pin.sym} 2520 820 0 1 {name=l84 lab=vdd}
C {lab_pin.sym} 3120 790 0 1 {name=l85 lab=xn}
C {lab_pin.sym} 3120 850 0 1 {name=l86 lab=vss}
C {lab_pin.sym} 3080 820 0 0 {name=l87 lab=xn1}
C {lab_pin.sym} 3120 820 0 1 {name=l88 lab=vss}
C {lab_pin.sym} 120 1030 0 1 {name=l89 lab=vdd}
C {lab_pin.sym} 120 1090 0 1 {name=l90 lab=pg_d1}
C {lab_pin.sym} 80 1060 0 0 {name=l91 lab=xi}
C {lab_pin.sym} 120 1060 0 1 {name=l92 lab=vdd}
C {lab_pin.sym} 720 1030 0 1 {name=l93 lab=pg_d1}
C {lab_pin.sym} 720 1090 0 1 {name=l94 lab=vss}
C {lab_pin.sym} 680 1060 0 0 {name=l95 lab=xi}
C {lab_pin.sym} 720 1060 0 1 {name=l96 lab=vss}
C {lab_pin.sym} 1320 1030 0 1 {name=l97 lab=vdd}
C {lab_pin.sym} 1320 1090 0 1 {name=l98 lab=pg_d}
C {lab_pin.sym} 1280 1060 0 0 {name=l99 lab=pg_d1}
C {lab_pin.sym} 1320 1060 0 1 {name=l100 lab=vdd}
C {lab_pin.sym} 1920 1030 0 1 {name=l101 lab=vdd}
C {lab_pin.sym} 1920 1090 0 1 {name=l102 lab=pg_d}
C {lab_pin.sym} 1880 1060 0 0 {name=l103 lab=awake}
C {lab_pin.sym} 1920 1060 0 1 {name=l104 lab=vdd}
C {lab_pin.sym} 2520 1030 0 1 {name=l105 lab=pg_d}
C {lab_pin.sym} 2520 1090 0 1 {name=l106 lab=pg_d_s1}
C {lab_pin.sym} 2480 1060 0 0 {name=l107 lab=pg_d1}
C {lab_pin.sym} 2520 1060 0 1 {name=l108 lab=vss}
C {lab_pin.sym} 3120 1030 0 1 {name=l109 lab=pg_d_s1}
C {lab_pin.sym} 3120 1090 0 1 {name=l110 lab=vss}
C {lab_pin.sym} 3080 1060 0 0 {name=l111 lab=awake}
C {lab_pin.sym} 3120 1060 0 1 {name=l112 lab=vss}
C {lab_pin.sym} 120 1270 0 1 {name=l113 lab=vdd}
C {lab_pin.sym} 120 1330 0 1 {name=l114 lab=pg_s1}
C {lab_pin.sym} 80 1300 0 0 {name=l115 lab=xi}
C {lab_pin.sym} 120 1300 0 1 {name=l116 lab=vdd}
C {lab_pin.sym} 720 1270 0 1 {name=l117 lab=pg_s1}
C {lab_pin.sym} 720 1330 0 1 {name=l118 lab=pg}
C {lab_pin.sym} 680 1300 0 0 {name=l119 lab=pg_d}
C {lab_pin.sym} 720 1300 0 1 {name=l120 lab=vdd}
C {lab_pin.sym} 1320 1270 0 1 {name=l121 lab=pg}
C {lab_pin.sym} 1320 1330 0 1 {name=l122 lab=vss}
C {lab_pin.sym} 1280 1300 0 0 {name=l123 lab=xi}
C {lab_pin.sym} 1320 1300 0 1 {name=l124 lab=vss}
C {lab_pin.sym} 1920 1270 0 1 {name=l125 lab=pg}
C {lab_pin.sym} 1920 1330 0 1 {name=l126 lab=vss}
C {lab_pin.sym} 1880 1300 0 0 {name=l127 lab=pg_d}
C {lab_pin.sym} 1920 1300 0 1 {name=l128 lab=vss}
C {lab_pin.sym} 120 1510 0 1 {name=l129 lab=vdd}
C {lab_pin.sym} 120 1570 0 1 {name=l130 lab=ng_d1}
C {lab_pin.sym} 80 1540 0 0 {name=l131 lab=xn}
C {lab_pin.sym} 120 1540 0 1 {name=l132 lab=vdd}
C {lab_pin.sym} 720 1510 0 1 {name=l133 lab=ng_d1}
C {lab_pin.sym} 720 1570 0 1 {name=l134 lab=vss}
C {lab_pin.sym} 680 1540 0 0 {name=l135 lab=xn}
C {lab_pin.sym} 720 1540 0 1 {name=l136 lab=vss}
C {lab_pin.sym} 1320 1510 0 1 {name=l137 lab=vdd}
C {lab_pin.sym} 1320 1570 0 1 {name=l138 lab=ng_d}
C {lab_pin.sym} 1280 1540 0 0 {name=l139 lab=ng_d1}
C {lab_pin.sym} 1320 1540 0 1 {name=l140 lab=vdd}
C {lab_pin.sym} 1920 1510 0 1 {name=l141 lab=vdd}
C {lab_pin.sym} 1920 1570 0 1 {name=l142 lab=ng_d}
C {lab_pin.sym} 1880 1540 0 0 {name=l143 lab=awake}
C {lab_pin.sym} 1920 1540 0 1 {name=l144 lab=vdd}
C {lab_pin.sym} 2520 1510 0 1 {name=l145 lab=ng_d}
C {lab_pin.sym} 2520 1570 0 1 {name=l146 lab=ng_d_s1}
C {lab_pin.sym} 2480 1540 0 0 {name=l147 lab=ng_d1}
C {lab_pin.sym} 2520 1540 0 1 {name=l148 lab=vss}
C {lab_pin.sym} 3120 1510 0 1 {name=l149 lab=ng_d_s1}
C {lab_pin.sym} 3120 1570 0 1 {name=l150 lab=vss}
C {lab_pin.sym} 3080 1540 0 0 {name=l151 lab=awake}
C {lab_pin.sym} 3120 1540 0 1 {name=l152 lab=vss}
C {lab_pin.sym} 120 1750 0 1 {name=l153 lab=vdd}
C {lab_pin.sym} 120 1810 0 1 {name=l154 lab=ng_s1}
C {lab_pin.sym} 80 1780 0 0 {name=l155 lab=xn}
C {lab_pin.sym} 120 1780 0 1 {name=l156 lab=vdd}
C {lab_pin.sym} 720 1750 0 1 {name=l157 lab=ng_s1}
C {lab_pin.sym} 720 1810 0 1 {name=l158 lab=ng}
C {lab_pin.sym} 680 1780 0 0 {name=l159 lab=ng_d}
C {lab_pin.sym} 720 1780 0 1 {name=l160 lab=vdd}
C {lab_pin.sym} 1320 1750 0 1 {name=l161 lab=ng}
C {lab_pin.sym} 1320 1810 0 1 {name=l162 lab=vss}
C {lab_pin.sym} 1280 1780 0 0 {name=l163 lab=xn}
C {lab_pin.sym} 1320 1780 0 1 {name=l164 lab=vss}
C {lab_pin.sym} 1920 1750 0 1 {name=l165 lab=ng}
C {lab_pin.sym} 1920 1810 0 1 {name=l166 lab=vss}
C {lab_pin.sym} 1880 1780 0 0 {name=l167 lab=ng_d}
C {lab_pin.sym} 1920 1780 0 1 {name=l168 lab=vss}
T {Selection: fc and ph paths see the same gates and loads} -100 -10 0 0 0.4 0.4 {}
T {fc path, same as the ph path} 40 150 0 0 0.15 0.15 {}
T {equal pull-up} 640 150 0 0 0.15 0.15 {}
T {equal pull-up} 1240 150 0 0 0.15 0.15 {}
T {three in series, 2 um each} 1840 150 0 0 0.15 0.15 {}
T {series, as above} 2440 150 0 0 0.15 0.15 {}
T {series, as above} 3040 150 0 0 0.15 0.15 {}
T {ph path, same as the fc path} 40 390 0 0 0.15 0.15 {}
T {equal pull-up} 640 390 0 0 0.15 0.15 {}
T {equal pull-up} 1240 390 0 0 0.15 0.15 {}
T {three in series, 2 um each} 1840 390 0 0 0.15 0.15 {}
T {series, as above} 2440 390 0 0 0.15 0.15 {}
T {series, as above} 3040 390 0 0 0.15 0.15 {}
T {merge, symmetric in na and nb; L=0.16, off in sleep: 6x less leakage, width up 10% for drive} 40 630 0 0 0.15 0.15 {}
T {equal pull-up; L=0.16, off in sleep: 6x less leakage, width up 10% for drive} 640 630 0 0 0.15 0.15 {}
T {drives the split stage} 1240 630 0 0 0.15 0.15 {}
T {series, as above} 1840 630 0 0 0.15 0.15 {}
T {Split: xi = !x for the PMOS side, xn = x through two inverters for the NMOS side, so that both sides count four stages to the final gate} -100 710 0 0 0.4 0.4 {}
T {PMOS side, one stage} 40 870 0 0 0.15 0.15 {}
T {balanced edges} 640 870 0 0 0.15 0.15 {}
T {NMOS side, light load on x} 1240 870 0 0 0.15 0.15 {}
T {balanced edges} 1840 870 0 0 0.15 0.15 {}
T {NMOS side, matches xi; L=0.16, off in sleep: 6x less leakage, width up 10% for drive} 2440 870 0 0 0.15 0.15 {}
T {balanced edges} 3040 870 0 0 0.15 0.15 {}
T {Non-overlap: each side turns off on the fast path and on only after the delayed copy agrees; awake low holds both delayed copies high} -100 950 0 0 0.4 0.4 {}
T {normal-strength delay, PMOS side; L=0.16, off in sleep: 6x less leakage, width up 10% for drive} 40 1110 0 0 0.15 0.15 {}
T {same on both sides} 640 1110 0 0 0.15 0.15 {}
T {second delay stage, gated by awake} 1240 1110 0 0 0.15 0.15 {}
T {equal pull-up} 1840 1110 0 0 0.15 0.15 {}
T {two in series} 2440 1110 0 0 0.15 0.15 {}
T {series, as above} 3040 1110 0 0 0.15 0.15 {}
T {series pull-up: PMOS turn-on after the delay} 40 1350 0 0 0.15 0.15 {}
T {series, as above} 640 1350 0 0 0.15 0.15 {}
T {parallel pull-down: fast PMOS turn-off} 1240 1350 0 0 0.15 0.15 {}
T {equal pull-down} 1840 1350 0 0 0.15 0.15 {}
T {normal-strength delay, NMOS side} 40 1590 0 0 0.15 0.15 {}
T {same on both sides} 640 1590 0 0 0.15 0.15 {}
T {second delay stage, gated by awake} 1240 1590 0 0 0.15 0.15 {}
T {equal pull-up} 1840 1590 0 0 0.15 0.15 {}
T {two in series} 2440 1590 0 0 0.15 0.15 {}
T {series, as above} 3040 1590 0 0 0.15 0.15 {}
T {series pull-up: NMOS turn-on after the delay} 40 1830 0 0 0.15 0.15 {}
T {series, as above; L=0.16, off in sleep: 6x less leakage, width up 10% for drive} 640 1830 0 0 0.15 0.15 {}
T {parallel pull-down: fast NMOS turn-off} 1240 1830 0 0 0.15 0.15 {}
T {equal pull-down} 1840 1830 0 0 0.15 0.15 {}
