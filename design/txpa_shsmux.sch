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
C {ipin.sym} -300 380 0 0 {name=p8 lab=hold}
C {opin.sym} -300 420 0 0 {name=p9 lab=pg}
C {opin.sym} -300 460 0 0 {name=p10 lab=ng}
C {sky130_fd_pr/pfet_01v8.sym} 100 100 0 0 {name=MPfc
L=0.15
W=1.85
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
C {sky130_fd_pr/pfet_01v8.sym} 700 100 0 0 {name=MPfcs
L=0.15
W=2.59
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
C {sky130_fd_pr/nfet_01v8.sym} 1300 100 0 0 {name=MNfcs
L=0.15
W=2.04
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
C {sky130_fd_pr/nfet_01v8.sym} 1900 100 0 0 {name=MNfc
L=0.15
W=1.36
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
C {sky130_fd_pr/nfet_01v8.sym} 2500 100 0 0 {name=MNfce
L=0.15
W=2.04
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
C {sky130_fd_pr/pfet_01v8.sym} 100 340 0 0 {name=MPph
L=0.15
W=1.85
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
C {sky130_fd_pr/pfet_01v8.sym} 700 340 0 0 {name=MPphs
L=0.15
W=2.59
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
C {sky130_fd_pr/nfet_01v8.sym} 1300 340 0 0 {name=MNphs
L=0.15
W=2.04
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
C {sky130_fd_pr/nfet_01v8.sym} 1900 340 0 0 {name=MNph
L=0.15
W=1.36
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
C {sky130_fd_pr/nfet_01v8.sym} 2500 340 0 0 {name=MNphe
L=0.15
W=2.04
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
C {sky130_fd_pr/pfet_01v8.sym} 100 580 0 0 {name=MPen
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
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 700 580 0 0 {name=MPsel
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
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1300 580 0 0 {name=MNsel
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
C {sky130_fd_pr/pfet_01v8.sym} 1900 580 0 0 {name=MPsel3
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
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 2500 580 0 0 {name=MNsel3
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
C {sky130_fd_pr/pfet_01v8.sym} 100 820 0 0 {name=MPm
L=0.16
W=0.91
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
C {sky130_fd_pr/nfet_01v8.sym} 700 820 0 0 {name=MNm
L=0.15
W=0.67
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
C {sky130_fd_pr/pfet_01v8.sym} 1300 820 0 0 {name=MPm2
L=0.15
W=1.67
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
C {sky130_fd_pr/nfet_01v8.sym} 1900 820 0 0 {name=MNm2
L=0.15
W=1.25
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
C {sky130_fd_pr/pfet_01v8.sym} 2500 820 0 0 {name=MPl
L=0.16
W=0.96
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
C {sky130_fd_pr/nfet_01v8.sym} 3100 820 0 0 {name=MNl
L=0.15
W=0.67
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
C {sky130_fd_pr/pfet_01v8.sym} 100 1060 0 0 {name=MPl2
L=0.15
W=1.1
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
C {sky130_fd_pr/nfet_01v8.sym} 700 1060 0 0 {name=MNl2
L=0.15
W=0.67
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
C {sky130_fd_pr/pfet_01v8.sym} 100 1300 0 0 {name=MPpgn1
L=0.15
W=1.25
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
C {sky130_fd_pr/pfet_01v8.sym} 700 1300 0 0 {name=MPpgn2
L=0.15
W=0.67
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
C {sky130_fd_pr/pfet_01v8.sym} 1300 1300 0 0 {name=MPpgn3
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
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1900 1300 0 0 {name=MNpgn1
L=0.15
W=2.25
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
C {sky130_fd_pr/nfet_01v8.sym} 2500 1300 0 0 {name=MNpgn2
L=0.15
W=2.25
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
C {sky130_fd_pr/nfet_01v8.sym} 3100 1300 0 0 {name=MNpgn3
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
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 100 1540 0 0 {name=MPpg
L=0.16
W=1.52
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
C {sky130_fd_pr/nfet_01v8.sym} 700 1540 0 0 {name=MNpg
L=0.15
W=0.89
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
C {sky130_fd_pr/pfet_01v8.sym} 100 1780 0 0 {name=MPngn1
L=0.15
W=1.36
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
C {sky130_fd_pr/pfet_01v8.sym} 700 1780 0 0 {name=MPngn2
L=0.15
W=0.67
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
C {sky130_fd_pr/pfet_01v8.sym} 1300 1780 0 0 {name=MPngn3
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
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1900 1780 0 0 {name=MNngn1
L=0.15
W=3.2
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
C {sky130_fd_pr/nfet_01v8.sym} 2500 1780 0 0 {name=MNngn2
L=0.15
W=3.2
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
C {sky130_fd_pr/nfet_01v8.sym} 3100 1780 0 0 {name=MNngn3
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
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 100 2020 0 0 {name=MPng
L=0.16
W=1.68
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
C {sky130_fd_pr/nfet_01v8.sym} 700 2020 0 0 {name=MNng
L=0.15
W=0.73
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
C {lab_pin.sym} 120 130 0 1 {name=l2 lab=fc_up}
C {lab_pin.sym} 80 100 0 0 {name=l3 lab=fc}
C {lab_pin.sym} 120 100 0 1 {name=l4 lab=vdd}
C {lab_pin.sym} 720 70 0 1 {name=l5 lab=fc_up}
C {lab_pin.sym} 720 130 0 1 {name=l6 lab=mux_n}
C {lab_pin.sym} 680 100 0 0 {name=l7 lab=sel_fc_n}
C {lab_pin.sym} 720 100 0 1 {name=l8 lab=vdd}
C {lab_pin.sym} 1320 70 0 1 {name=l9 lab=mux_n}
C {lab_pin.sym} 1320 130 0 1 {name=l10 lab=fc_dn}
C {lab_pin.sym} 1280 100 0 0 {name=l11 lab=sel_fc}
C {lab_pin.sym} 1320 100 0 1 {name=l12 lab=vss}
C {lab_pin.sym} 1920 70 0 1 {name=l13 lab=fc_dn}
C {lab_pin.sym} 1920 130 0 1 {name=l14 lab=fc_foot}
C {lab_pin.sym} 1880 100 0 0 {name=l15 lab=fc}
C {lab_pin.sym} 1920 100 0 1 {name=l16 lab=vss}
C {lab_pin.sym} 2520 70 0 1 {name=l17 lab=fc_foot}
C {lab_pin.sym} 2520 130 0 1 {name=l18 lab=vss}
C {lab_pin.sym} 2480 100 0 0 {name=l19 lab=drv_en}
C {lab_pin.sym} 2520 100 0 1 {name=l20 lab=vss}
C {lab_pin.sym} 120 310 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 120 370 0 1 {name=l22 lab=ph_up}
C {lab_pin.sym} 80 340 0 0 {name=l23 lab=ph}
C {lab_pin.sym} 120 340 0 1 {name=l24 lab=vdd}
C {lab_pin.sym} 720 310 0 1 {name=l25 lab=ph_up}
C {lab_pin.sym} 720 370 0 1 {name=l26 lab=mux_n}
C {lab_pin.sym} 680 340 0 0 {name=l27 lab=sel_fc3_n}
C {lab_pin.sym} 720 340 0 1 {name=l28 lab=vdd}
C {lab_pin.sym} 1320 310 0 1 {name=l29 lab=mux_n}
C {lab_pin.sym} 1320 370 0 1 {name=l30 lab=ph_dn}
C {lab_pin.sym} 1280 340 0 0 {name=l31 lab=sel_fc3}
C {lab_pin.sym} 1320 340 0 1 {name=l32 lab=vss}
C {lab_pin.sym} 1920 310 0 1 {name=l33 lab=ph_dn}
C {lab_pin.sym} 1920 370 0 1 {name=l34 lab=ph_foot}
C {lab_pin.sym} 1880 340 0 0 {name=l35 lab=ph}
C {lab_pin.sym} 1920 340 0 1 {name=l36 lab=vss}
C {lab_pin.sym} 2520 310 0 1 {name=l37 lab=ph_foot}
C {lab_pin.sym} 2520 370 0 1 {name=l38 lab=vss}
C {lab_pin.sym} 2480 340 0 0 {name=l39 lab=drv_en}
C {lab_pin.sym} 2520 340 0 1 {name=l40 lab=vss}
C {lab_pin.sym} 120 550 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 120 610 0 1 {name=l42 lab=mux_n}
C {lab_pin.sym} 80 580 0 0 {name=l43 lab=drv_en}
C {lab_pin.sym} 120 580 0 1 {name=l44 lab=vdd}
C {lab_pin.sym} 720 550 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 720 610 0 1 {name=l46 lab=sel_fc_n}
C {lab_pin.sym} 680 580 0 0 {name=l47 lab=sel_fc}
C {lab_pin.sym} 720 580 0 1 {name=l48 lab=vdd}
C {lab_pin.sym} 1320 550 0 1 {name=l49 lab=sel_fc_n}
C {lab_pin.sym} 1320 610 0 1 {name=l50 lab=vss}
C {lab_pin.sym} 1280 580 0 0 {name=l51 lab=sel_fc}
C {lab_pin.sym} 1320 580 0 1 {name=l52 lab=vss}
C {lab_pin.sym} 1920 550 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 1920 610 0 1 {name=l54 lab=sel_fc3_n}
C {lab_pin.sym} 1880 580 0 0 {name=l55 lab=sel_fc3}
C {lab_pin.sym} 1920 580 0 1 {name=l56 lab=vdd}
C {lab_pin.sym} 2520 550 0 1 {name=l57 lab=sel_fc3_n}
C {lab_pin.sym} 2520 610 0 1 {name=l58 lab=vss}
C {lab_pin.sym} 2480 580 0 0 {name=l59 lab=sel_fc3}
C {lab_pin.sym} 2520 580 0 1 {name=l60 lab=vss}
C {lab_pin.sym} 120 790 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 120 850 0 1 {name=l62 lab=mux}
C {lab_pin.sym} 80 820 0 0 {name=l63 lab=mux_n}
C {lab_pin.sym} 120 820 0 1 {name=l64 lab=vdd}
C {lab_pin.sym} 720 790 0 1 {name=l65 lab=mux}
C {lab_pin.sym} 720 850 0 1 {name=l66 lab=vss}
C {lab_pin.sym} 680 820 0 0 {name=l67 lab=mux_n}
C {lab_pin.sym} 720 820 0 1 {name=l68 lab=vss}
C {lab_pin.sym} 1320 790 0 1 {name=l69 lab=vdd}
C {lab_pin.sym} 1320 850 0 1 {name=l70 lab=mux_n2}
C {lab_pin.sym} 1280 820 0 0 {name=l71 lab=mux}
C {lab_pin.sym} 1320 820 0 1 {name=l72 lab=vdd}
C {lab_pin.sym} 1920 790 0 1 {name=l73 lab=mux_n2}
C {lab_pin.sym} 1920 850 0 1 {name=l74 lab=vss}
C {lab_pin.sym} 1880 820 0 0 {name=l75 lab=mux}
C {lab_pin.sym} 1920 820 0 1 {name=l76 lab=vss}
C {lab_pin.sym} 2520 790 0 1 {name=l77 lab=vdd}
C {lab_pin.sym} 2520 850 0 1 {name=l78 lab=late}
C {lab_pin.sym} 2480 820 0 0 {name=l79 lab=mux_n2}
C {lab_pin.sym} 2520 820 0 1 {name=l80 lab=vdd}
C {lab_pin.sym} 3120 790 0 1 {name=l81 lab=late}
C {lab_pin.sym} 3120 850 0 1 {name=l82 lab=vss}
C {lab_pin.sym} 3080 820 0 0 {name=l83 lab=mux_n2}
C {lab_pin.sym} 3120 820 0 1 {name=l84 lab=vss}
C {lab_pin.sym} 120 1030 0 1 {name=l85 lab=vdd}
C {lab_pin.sym} 120 1090 0 1 {name=l86 lab=late_n}
C {lab_pin.sym} 80 1060 0 0 {name=l87 lab=late}
C {lab_pin.sym} 120 1060 0 1 {name=l88 lab=vdd}
C {lab_pin.sym} 720 1030 0 1 {name=l89 lab=late_n}
C {lab_pin.sym} 720 1090 0 1 {name=l90 lab=vss}
C {lab_pin.sym} 680 1060 0 0 {name=l91 lab=late}
C {lab_pin.sym} 720 1060 0 1 {name=l92 lab=vss}
C {lab_pin.sym} 120 1270 0 1 {name=l93 lab=vdd}
C {lab_pin.sym} 120 1330 0 1 {name=l94 lab=pg_n}
C {lab_pin.sym} 80 1300 0 0 {name=l95 lab=mux}
C {lab_pin.sym} 120 1300 0 1 {name=l96 lab=vdd}
C {lab_pin.sym} 720 1270 0 1 {name=l97 lab=vdd}
C {lab_pin.sym} 720 1330 0 1 {name=l98 lab=pg_n}
C {lab_pin.sym} 680 1300 0 0 {name=l99 lab=late}
C {lab_pin.sym} 720 1300 0 1 {name=l100 lab=vdd}
C {lab_pin.sym} 1320 1270 0 1 {name=l101 lab=vdd}
C {lab_pin.sym} 1320 1330 0 1 {name=l102 lab=pg_n}
C {lab_pin.sym} 1280 1300 0 0 {name=l103 lab=hold}
C {lab_pin.sym} 1320 1300 0 1 {name=l104 lab=vdd}
C {lab_pin.sym} 1920 1270 0 1 {name=l105 lab=pg_n}
C {lab_pin.sym} 1920 1330 0 1 {name=l106 lab=pg_n_s1}
C {lab_pin.sym} 1880 1300 0 0 {name=l107 lab=late}
C {lab_pin.sym} 1920 1300 0 1 {name=l108 lab=vss}
C {lab_pin.sym} 2520 1270 0 1 {name=l109 lab=pg_n_s1}
C {lab_pin.sym} 2520 1330 0 1 {name=l110 lab=pg_n_s2}
C {lab_pin.sym} 2480 1300 0 0 {name=l111 lab=mux}
C {lab_pin.sym} 2520 1300 0 1 {name=l112 lab=vss}
C {lab_pin.sym} 3120 1270 0 1 {name=l113 lab=pg_n_s2}
C {lab_pin.sym} 3120 1330 0 1 {name=l114 lab=vss}
C {lab_pin.sym} 3080 1300 0 0 {name=l115 lab=hold}
C {lab_pin.sym} 3120 1300 0 1 {name=l116 lab=vss}
C {lab_pin.sym} 120 1510 0 1 {name=l117 lab=vdd}
C {lab_pin.sym} 120 1570 0 1 {name=l118 lab=pg}
C {lab_pin.sym} 80 1540 0 0 {name=l119 lab=pg_n}
C {lab_pin.sym} 120 1540 0 1 {name=l120 lab=vdd}
C {lab_pin.sym} 720 1510 0 1 {name=l121 lab=pg}
C {lab_pin.sym} 720 1570 0 1 {name=l122 lab=vss}
C {lab_pin.sym} 680 1540 0 0 {name=l123 lab=pg_n}
C {lab_pin.sym} 720 1540 0 1 {name=l124 lab=vss}
C {lab_pin.sym} 120 1750 0 1 {name=l125 lab=vdd}
C {lab_pin.sym} 120 1810 0 1 {name=l126 lab=ng_n}
C {lab_pin.sym} 80 1780 0 0 {name=l127 lab=mux_n2}
C {lab_pin.sym} 120 1780 0 1 {name=l128 lab=vdd}
C {lab_pin.sym} 720 1750 0 1 {name=l129 lab=vdd}
C {lab_pin.sym} 720 1810 0 1 {name=l130 lab=ng_n}
C {lab_pin.sym} 680 1780 0 0 {name=l131 lab=late_n}
C {lab_pin.sym} 720 1780 0 1 {name=l132 lab=vdd}
C {lab_pin.sym} 1320 1750 0 1 {name=l133 lab=vdd}
C {lab_pin.sym} 1320 1810 0 1 {name=l134 lab=ng_n}
C {lab_pin.sym} 1280 1780 0 0 {name=l135 lab=hold}
C {lab_pin.sym} 1320 1780 0 1 {name=l136 lab=vdd}
C {lab_pin.sym} 1920 1750 0 1 {name=l137 lab=ng_n}
C {lab_pin.sym} 1920 1810 0 1 {name=l138 lab=ng_n_s1}
C {lab_pin.sym} 1880 1780 0 0 {name=l139 lab=late_n}
C {lab_pin.sym} 1920 1780 0 1 {name=l140 lab=vss}
C {lab_pin.sym} 2520 1750 0 1 {name=l141 lab=ng_n_s1}
C {lab_pin.sym} 2520 1810 0 1 {name=l142 lab=ng_n_s2}
C {lab_pin.sym} 2480 1780 0 0 {name=l143 lab=mux_n2}
C {lab_pin.sym} 2520 1780 0 1 {name=l144 lab=vss}
C {lab_pin.sym} 3120 1750 0 1 {name=l145 lab=ng_n_s2}
C {lab_pin.sym} 3120 1810 0 1 {name=l146 lab=vss}
C {lab_pin.sym} 3080 1780 0 0 {name=l147 lab=hold}
C {lab_pin.sym} 3120 1780 0 1 {name=l148 lab=vss}
C {lab_pin.sym} 120 1990 0 1 {name=l149 lab=vdd}
C {lab_pin.sym} 120 2050 0 1 {name=l150 lab=ng}
C {lab_pin.sym} 80 2020 0 0 {name=l151 lab=ng_n}
C {lab_pin.sym} 120 2020 0 1 {name=l152 lab=vdd}
C {lab_pin.sym} 720 1990 0 1 {name=l153 lab=ng}
C {lab_pin.sym} 720 2050 0 1 {name=l154 lab=vss}
C {lab_pin.sym} 680 2020 0 0 {name=l155 lab=ng_n}
C {lab_pin.sym} 720 2020 0 1 {name=l156 lab=vss}
T {Selection: each input reaches mux_n through its own select pair and enable device, so an unselected input never moves mux_n} -100 -10 0 0 0.4 0.4 {}
T {fc data at the rail; fc and ph see 3.2 um against 3.5 um before} 40 150 0 0 0.15 0.15 {}
T {select on mux_n, 1.4x the data device so the stack loses little} 640 150 0 0 0.15 0.15 {}
T {select on mux_n, 1.5x the data device} 1240 150 0 0 0.15 0.15 {}
T {fc data away from mux_n; with MPfc sets equal mux_n edges} 1840 150 0 0 0.15 0.15 {}
T {enable of this branch alone: a shared one let ph move the fc edges by 3 ps} 2440 150 0 0 0.15 0.15 {}
T {ph branch, same as the fc branch} 40 390 0 0 0.15 0.15 {}
T {same as MPfcs} 640 390 0 0 0.15 0.15 {}
T {same as MNfcs} 1240 390 0 0 0.15 0.15 {}
T {same as MNfc} 1840 390 0 0 0.15 0.15 {}
T {same as MNfce} 2440 390 0 0 0.15 0.15 {}
T {holds mux_n high while drv_en is low; never switches with data} 40 630 0 0 0.15 0.15 {}
T {static select complement} 640 630 0 0 0.15 0.15 {}
T {static} 1240 630 0 0 0.15 0.15 {}
T {static select complement} 1840 630 0 0 0.15 0.15 {}
T {static} 2440 630 0 0 0.15 0.15 {}
T {Delay chain: mux, then mux_n2 one stage later for the NMOS side, and late and late_n two stages behind mux and mux_n2} -100 710 0 0 0.4 0.4 {}
T {mux rise, on the NMOS turn-off path; no narrower, it leads the delay mismatch; L=0.16, off in sleep: 6x less leakage} 40 870 0 0 0.15 0.15 {}
T {mux fall, on the PMOS turn-off path} 640 870 0 0 0.15 0.15 {}
T {mux_n2 rise, first stage of the falling dead time} 1240 870 0 0 0.15 0.15 {}
T {mux_n2 fall, on the NMOS turn-off path} 1840 870 0 0 0.15 0.15 {}
T {late rise, sets the rising dead time; no narrower, for mismatch; L=0.16, off in sleep: 6x less leakage} 2440 870 0 0 0.15 0.15 {}
T {late fall, in the falling dead time} 3040 870 0 0 0.15 0.15 {}
T {late_n rise, in the falling dead time} 40 1110 0 0 0.15 0.15 {}
T {reaches one NAND input only} 640 1110 0 0 0.15 0.15 {}
T {PMOS side: pg = mux and late and hold, so pg falls with mux and rises only after late} -100 1190 0 0 0.4 0.4 {}
T {fast pg_n rise: the final PMOS turns off first} 40 1350 0 0 0.15 0.15 {}
T {mux has already pulled pg_n up} 640 1350 0 0 0.15 0.15 {}
T {hold only; also charges the stack's inner nodes, so not minimum} 1240 1350 0 0 0.15 0.15 {}
T {late at the top: the delayed pg_n fall} 1840 1350 0 0 0.15 0.15 {}
T {mux is on before late arrives} 2440 1350 0 0 0.15 0.15 {}
T {hold, static, at the grounded end so it never switches with data} 3040 1350 0 0 0.15 0.15 {}
T {delayed pg rise, the PMOS turn-on; L=0.16, off in sleep: 6x less leakage} 40 1590 0 0 0.15 0.15 {}
T {fast pg fall} 640 1590 0 0 0.15 0.15 {}
T {NMOS side: ng = mux_n2 and late_n and hold, so ng falls with mux_n2 and rises only after late_n; mux_n2 makes up the stage by which the driver's PMOS chain is longer} -100 1670 0 0 0.4 0.4 {}
T {fast ng_n rise: the final NMOS turns off first} 40 1830 0 0 0.15 0.15 {}
T {mux_n2 has already pulled ng_n up} 640 1830 0 0 0.15 0.15 {}
T {hold only; 0.42 um left the final NMOS on for 0.8 ns at ss_cold} 1240 1830 0 0 0.15 0.15 {}
T {late_n at the top: the delayed ng_n fall} 1840 1830 0 0 0.15 0.15 {}
T {mux_n2 is on before late_n arrives} 2440 1830 0 0 0.15 0.15 {}
T {hold, static, at the grounded end as above} 3040 1830 0 0 0.15 0.15 {}
T {delayed ng rise, the NMOS turn-on; L=0.16, off in sleep: 6x less leakage} 40 2070 0 0 0.15 0.15 {}
T {fast ng fall} 640 2070 0 0 0.15 0.15 {}
