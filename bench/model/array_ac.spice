* Bank array and driver: switch resistance and capacitances at Fc

.param fcar=915e6 iprobe=10m
.options klu

vsup vdd 0 {vdd}

* Static gate inputs through standard-cell drives
rgon gon vdd 1k
rgoff goff 0 1k

* Switches: cell 0 pulled up, cell 1 pulled down, cells 2 and 3 off
xsw vdd 0 gon goff goff gon goff goff goff goff s0 s1 s2 s3 stop 0 txpa_array
iup s0 0 {iprobe}
idown 0 s1 {iprobe}
vs2 s2 0 {vdd/2}
vs3 s3 0 {vdd/2}
vstop stop 0 0

* Units and top plate: every plate held at mid-rail, the top plate driven
xunit vdd 0 goff goff goff goff goff goff goff goff u0 u1 u2 u3 utop 0 txpa_array
vu0 u0 0 {vdd/2}
vu1 u1 0 {vdd/2}
vu2 u2 0 {vdd/2}
vu3 u3 0 {vdd/2}
vutop utop 0 dc 0 ac 1

* Plates with both switches off, driven at three levels, top plate held
xplate vdd 0 goff goff goff goff goff goff goff goff p0 p1 p2 p3 ptop 0 txpa_array
vp0 p0 0 dc {0.1*vdd} ac 1
vp1 p1 0 dc {0.5*vdd} ac 1
vp2 p2 0 dc {0.9*vdd} ac 1
vp3 p3 0 {vdd/2}
vptop ptop 0 0

* The bank's own supply capacitance, every switch off and every plate held
xrail rail 0 goff goff goff goff goff goff goff goff r0 r1 r2 r3 rtop 0 txpa_array
vrail rail 0 dc {vdd} ac 1
vr0 r0 0 0
vr1 r1 0 0
vr2 r2 0 0
vr3 r3 0 0
vrtop rtop 0 0

* The core's decoupling branch, copied from txpa_core by model/characterise.py,
* between decap_vdd and ground
vdecap decap_vdd 0 dc {vdd} ac 1

* One primary's return strap, copied from txpa_core by model/characterise.py,
* between return_pin and ground
ireturn 0 return_pin {iprobe}

* The driver's own output, both sides off, at the same three levels
xd0 vdd 0 goff goff d0 0 txpa_driver
xd1 vdd 0 goff goff d1 0 txpa_driver
xd2 vdd 0 goff goff d2 0 txpa_driver
vd0 d0 0 dc {0.1*vdd} ac 1
vd1 d1 0 dc {0.5*vdd} ac 1
vd2 d2 0 dc {0.9*vdd} ac 1

* Final-stage devices as drawn, for their current against the gate drive
* Each side is held at a small drain voltage, at half and at the whole supply.
.param vsmall=50m
xpsmall vdd gp psmall vdd sky130_fd_pr__pfet_01v8 L=0.15 W=308 nf=56 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xpfull vdd gp pfull vdd sky130_fd_pr__pfet_01v8 L=0.15 W=308 nf=56 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xnsmall nsmall gn 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=77 nf=14 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xnfull nfull gn 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=77 nf=14 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xphalf vdd gp phalf vdd sky130_fd_pr__pfet_01v8 L=0.15 W=308 nf=56 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xnhalf nhalf gn 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=77 nf=14 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
vgp gp 0 0
vgn gn 0 0
vpsmall psmall 0 {vdd - vsmall}
vphalf phalf 0 {vdd/2}
vpfull pfull 0 0
vnsmall nsmall 0 {vsmall}
vnhalf nhalf 0 {vdd/2}
vnfull nfull 0 {vdd}

* Final devices' gate capacitance, the gate driven at three levels of its
* swing with the drain at mid-rail, and their gate-to-drain capacitance, the
* drain driven at three levels with the gate half on
xpgg0 pgd0 pgg0 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=308 nf=56 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
vpgg0 pgg0 0 dc {vdd*(1-0.1)} ac 1
vpgd0 pgd0 0 {vdd/2}
xngg0 ngd0 ngg0 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=77 nf=14 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
vngg0 ngg0 0 dc {vdd*0.1} ac 1
vngd0 ngd0 0 {vdd/2}
xpgg1 pgd1 pgg1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=308 nf=56 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
vpgg1 pgg1 0 dc {vdd*(1-0.5)} ac 1
vpgd1 pgd1 0 {vdd/2}
xngg1 ngd1 ngg1 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=77 nf=14 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
vngg1 ngg1 0 dc {vdd*0.5} ac 1
vngd1 ngd1 0 {vdd/2}
xpgg2 pgd2 pgg2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=308 nf=56 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
vpgg2 pgg2 0 dc {vdd*(1-0.9)} ac 1
vpgd2 pgd2 0 {vdd/2}
xngg2 ngd2 ngg2 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=77 nf=14 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
vngg2 ngg2 0 dc {vdd*0.9} ac 1
vngd2 ngd2 0 {vdd/2}
xpmd0 pmd0 pmg0 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=308 nf=56 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
vpmg0 pmg0 0 {vdd/2}
vpmd0 pmd0 0 dc {vdd*0.1} ac 1
xnmd0 nmd0 nmg0 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=77 nf=14 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
vnmg0 nmg0 0 {vdd/2}
vnmd0 nmd0 0 dc {vdd*0.1} ac 1
xpmd1 pmd1 pmg1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=308 nf=56 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
vpmg1 pmg1 0 {vdd/2}
vpmd1 pmd1 0 dc {vdd*0.5} ac 1
xnmd1 nmd1 nmg1 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=77 nf=14 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
vnmg1 nmg1 0 {vdd/2}
vnmd1 nmd1 0 dc {vdd*0.5} ac 1
xpmd2 pmd2 pmg2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=308 nf=56 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
vpmg2 pmg2 0 {vdd/2}
vpmd2 pmd2 0 dc {vdd*0.9} ac 1
xnmd2 nmd2 nmg2 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=77 nf=14 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
vnmg2 nmg2 0 {vdd/2}
vnmd2 nmd2 0 dc {vdd*0.9} ac 1

.control
set num_threads=1
op
let vs = v(vdd)
let r_up_ohm = (vs - v(s0)) / 10m
let r_down_ohm = v(s1) / 10m
echo "r_up_ohm = $&r_up_ohm"
echo "r_down_ohm = $&r_down_ohm"
let r_return_ohm = v(return_pin) / 10m
echo "r_return_ohm = $&r_return_ohm"

* Conductance at a small drain voltage and current at half and at the whole
* supply, each side's gate drive from 0 to 100% in tenths
let vstep = vs / 10
dc vgn 0 $&vs $&vstep
let g_down = abs(i(vnsmall)) / 50m
let h_down = abs(i(vnhalf))
let i_down = abs(i(vnfull))
foreach n 0 1 2 3 4 5 6 7 8 9 10
  let tenth = $n * 10
  let g = g_down[$n]
  let h = h_down[$n]
  let i = i_down[$n]
  echo "g_down_$&tenth = $&g"
  echo "i_down_half_$&tenth = $&h"
  echo "i_down_$&tenth = $&i"
end
let vs = v(vdd)[0]
let vstep = -vs / 10
dc vgp $&vs 0 $&vstep
let g_up = abs(i(vpsmall)) / 50m
let h_up = abs(i(vphalf))
let i_up = abs(i(vpfull))
foreach n 0 1 2 3 4 5 6 7 8 9 10
  let tenth = $n * 10
  let g = g_up[$n]
  let h = h_up[$n]
  let i = i_up[$n]
  echo "g_up_$&tenth = $&g"
  echo "i_up_half_$&tenth = $&h"
  echo "i_up_$&tenth = $&i"
end

ac lin 1 915e6 915e6
let w = 2*pi*915e6
let cu0 = abs(imag(i(vu0))) / w
let cu1 = abs(imag(i(vu1))) / w
let cu2 = abs(imag(i(vu2))) / w
let cu3 = abs(imag(i(vu3))) / w
let c_unit = (cu0 + cu1 + cu2 + cu3) / 4
let c_top = abs(imag(i(vutop))) / w - cu0 - cu1 - cu2 - cu3
* The plate's junctions are nonlinear: weight the three levels as Simpson's rule does over the swing
let cp_low = abs(imag(i(vp0))) / w - cu0
let cp_mid = abs(imag(i(vp1))) / w - cu1
let cp_high = abs(imag(i(vp2))) / w - cu2
let c_plate = (cp_low + 4*cp_mid + cp_high) / 6
let cd_low = abs(imag(i(vd0))) / w
let cd_mid = abs(imag(i(vd1))) / w
let cd_high = abs(imag(i(vd2))) / w
let c_driver = (cd_low + 4*cd_mid + cd_high) / 6
let c_unit_f = mean(c_unit)
let c_top_f = mean(c_top)
let c_plate_f = mean(c_plate)
let c_driver_f = mean(c_driver)
let c_rail = abs(imag(i(vrail))) / w
let c_rail_f = mean(c_rail)
echo "c_rail_f = $&c_rail_f"
* The decoupling branch as a resistor in series with a capacitor
let z_decap = -1 / i(vdecap)
let r_decap = real(z_decap)
let c_decap = -1 / (w * imag(z_decap))
let r_decap_ohm = mean(r_decap)
let c_decap_f = mean(c_decap)
echo "r_decap_ohm = $&r_decap_ohm"
echo "c_decap_f = $&c_decap_f"
echo "c_unit_f = $&c_unit_f"
echo "c_top_f = $&c_top_f"
echo "c_plate_f = $&c_plate_f"
echo "c_driver_f = $&c_driver_f"
* Gate-to-drain share of the gate charge over each swing, by Simpson's rule
let cgg_up = (abs(imag(i(vpgg0))) + 4*abs(imag(i(vpgg1))) + abs(imag(i(vpgg2)))) / (6*w)
let cgd_up = (abs(imag(i(vpmg0))) + 4*abs(imag(i(vpmg1))) + abs(imag(i(vpmg2)))) / (6*w)
let cgg_down = (abs(imag(i(vngg0))) + 4*abs(imag(i(vngg1))) + abs(imag(i(vngg2)))) / (6*w)
let cgd_down = (abs(imag(i(vnmg0))) + 4*abs(imag(i(vnmg1))) + abs(imag(i(vnmg2)))) / (6*w)
let miller_up = mean(cgd_up / cgg_up)
let miller_down = mean(cgd_down / cgg_down)
let c_gate_up_f = mean(cgg_up)
let c_gate_down_f = mean(cgg_down)
echo "miller_up = $&miller_up"
echo "miller_down = $&miller_down"
echo "c_gate_up_f = $&c_gate_up_f"
echo "c_gate_down_f = $&c_gate_down_f"
.endc
.end
