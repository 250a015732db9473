v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -10 80 -10 {}
L 4 -80 180 80 180 {}
L 4 -80 -10 -80 180 {}
L 4 80 -10 80 180 {}
B 5 -102.5 7.5 -97.5 12.5 {name=vdd dir=inout}
L 7 -100 10 -80 10 {}
T {vdd} -75 4 0 0 0.2 0.2 {}
B 5 -102.5 27.5 -97.5 32.5 {name=vss dir=inout}
L 7 -100 30 -80 30 {}
T {vss} -75 24 0 0 0.2 0.2 {}
B 5 -102.5 47.5 -97.5 52.5 {name=fc dir=in}
L 7 -100 50 -80 50 {}
T {fc} -75 44 0 0 0.2 0.2 {}
B 5 -102.5 67.5 -97.5 72.5 {name=ph dir=in}
L 7 -100 70 -80 70 {}
T {ph} -75 64 0 0 0.2 0.2 {}
B 5 -102.5 87.5 -97.5 92.5 {name=sel_fc dir=in}
L 7 -100 90 -80 90 {}
T {sel_fc} -75 84 0 0 0.2 0.2 {}
B 5 -102.5 107.5 -97.5 112.5 {name=sel_fc3 dir=in}
L 7 -100 110 -80 110 {}
T {sel_fc3} -75 104 0 0 0.2 0.2 {}
B 5 -102.5 127.5 -97.5 132.5 {name=drv_en dir=in}
L 7 -100 130 -80 130 {}
T {drv_en} -75 124 0 0 0.2 0.2 {}
B 5 -102.5 147.5 -97.5 152.5 {name=hold dir=in}
L 7 -100 150 -80 150 {}
T {hold} -75 144 0 0 0.2 0.2 {}
B 5 97.5 7.5 102.5 12.5 {name=pg dir=out}
L 7 80 10 100 10 {}
T {pg} 75 4 0 1 0.2 0.2 {}
B 5 97.5 27.5 102.5 32.5 {name=ng dir=out}
L 7 80 30 100 30 {}
T {ng} 75 24 0 1 0.2 0.2 {}
T {@symname} -60 -40 0 0 0.25 0.25 {}
T {@name} -60 -60 0 0 0.2 0.2 {}
