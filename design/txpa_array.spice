* txpa_array: one bank of four cells

.subckt txpa_array vdd vss pg0 ng0 pg1 ng1 pg2 ng2 pg3 ng3 drv0 drv1 drv2 drv3 txo bleed
xdrv0 vdd vss pg0 ng0 drv0 bleed txpa_driver
xdrv1 vdd vss pg1 ng1 drv1 bleed txpa_driver
xdrv2 vdd vss pg2 ng2 drv2 bleed txpa_driver
xdrv3 vdd vss pg3 ng3 drv3 bleed txpa_driver
xcap txo drv0 drv1 drv2 drv3 txpa_capbank

* Supply decoupling, as drawn: MOS capacitors with the gate on vdd and the
* rest on vss, L = 2 for gate area against the contacts. The layout script
* prints each device's size when it draws it. The area under the MIM units
* holds none, because there they loaded each driver output by about 50 fF.
* Between the PMOS and NMOS chains, one 7-finger device a cell as tall as both rows
xdecap_gap vss vdd vss vss sky130_fd_pr__nfet_01v8 L=2 W=378 nf=28 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* Beside the final PMOS, one 5-finger device a cell above the PMOS chain
xdecap_side vss vdd vss vss sky130_fd_pr__nfet_01v8 L=2 W=110 nf=20 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
.ends txpa_array
