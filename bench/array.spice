daybreak_txpa bank array, four cells at Fc into one combiner transformer

.param fcar=915e6 tper=1.092896e-9 edge=50p t0=0.5n
* Mux timing: dead time at the mux outputs, and the delay of ng behind pg
* These give the final gates the dead times of the SHS mux block bench at tt,
* 28 ps before the PMOS turns on and 40 ps before the NMOS does.
.param dead=55p skew=47p
.include bench/package.spice
.include bench/combiner.spice
.include build/layout/txpa_array_nomim.spice
.options klu

* The bank's share of the macro's supply
* The three banks share one pin pair and the core's 1 nF of decoupling behind
* 0.4 ohm, so one bank driving like the others sees three such leads in series
* and a third of the decoupling behind three times the resistance. The bank's
* carrier current closes through that decoupling, because the primary returns
* to the macro's vss.
.subckt bank_supply vsrc vdd vss
xboard vsrc vboard eboard txpa_board
xpkg0 vboard vdd1 vss1 elead0 txpa_leads
xpkg1 vdd1 vdd2 vss2 vss1 elead1 lead_pair
xpkg2 vdd2 vdd vss vss2 elead2 lead_pair
rdamp vdd dec_g sky130_fd_pr__res_generic_m1 w=10 l=96
xdec vss dec_g vss vss sky130_fd_pr__nfet_01v8 l=4 w=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
+ mult=1893 m=1893
.ends bank_supply

* One more pin pair in series, between two nodes of each rail
.subckt lead_pair vdd_in vdd vss vss_in e
lvdd vdd_in vdd_w 0.5n
rvdd vdd_w vdd 0.05
lvss vss_in vss_w 0.5n
rvss vss_w vss 0.05
be e 0 v = 0
.ends lead_pair

* Gate drive like the mux's NOR outputs, on the macro supply
* pg high turns the final PMOS on through the driver's three inverting stages.
.subckt gate_drive in out vdd vss
xp out in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn out in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends gate_drive

.subckt bank_drive psrc nsrc pg0 ng0 pg1 ng1 pg2 ng2 pg3 ng3 vdd vss
xgp0 psrc pg0 vdd vss gate_drive
xgn0 nsrc ng0 vdd vss gate_drive
xgp1 psrc pg1 vdd vss gate_drive
xgn1 nsrc ng1 vdd vss gate_drive
xgp2 psrc pg2 vdd vss gate_drive
xgn2 nsrc ng2 vdd vss gate_drive
xgp3 psrc pg3 vdd vss gate_drive
xgn3 nsrc ng3 vdd vss gate_drive
.ends bank_drive

vpsrc psrc 0 pulse({vdd} 0 {t0} {edge} {edge} {tper/2-dead-edge} {tper})
vnsrc nsrc 0 pulse({vdd} 0 {t0+tper/2+skew} {edge} {edge} {tper/2-dead-edge} {tper})

* Bank under test, into one combiner transformer, its primary closed on the
* macro's vss like a return pin
vsup vsrc 0 {vdd}
xsupply vsrc vdd vss bank_supply
xdrive psrc nsrc pg0 ng0 pg1 ng1 pg2 ng2 pg3 ng3 vdd vss bank_drive
xarray vdd vss pg0 ng0 pg1 ng1 pg2 ng2 pg3 ng3 drv0 drv1 drv2 drv3 txo vss txpa_array
xload txo vss out 0 txpa_combiner_bank

* The same bank extracted without the coupling inside each MIM, apart
vsupn vsrcn 0 {vdd}
xsupplyn vsrcn vddn vssn bank_supply
xdriven psrc nsrc pgn0 ngn0 pgn1 ngn1 pgn2 ngn2 pgn3 ngn3 vddn vssn bank_drive
xarrayn vddn vssn pgn0 ngn0 pgn1 ngn1 pgn2 ngn2 pgn3 ngn3 drvn0 drvn1 drvn2 drvn3 txon vssn txpa_array_nomim
xloadn txon vssn outn 0 txpa_combiner_bank

.control
set num_threads=1
save v(out) v(outn) v(drv0) v(drv3) v(vdd) v(vss)
tran 1p 16n 0 10p

* Carrier in the load over eight periods at the end
let tstop = 16e-9
let tstart = tstop - 8 * 1.092896e-9
let omega = 2 * pi / 1.092896e-9
let vcos = v(out) * cos(omega * time)
let vsin = v(out) * sin(omega * time)
let icos = 1e30
let isin = 1e30
meas tran icos integ vcos from=$&tstart to=$&tstop
meas tran isin integ vsin from=$&tstart to=$&tstop
if (icos > 1e29) or (isin > 1e29)
  echo "array bench: carrier integrals not measured"
  quit 1
end
let window = tstop - tstart
let vpk = 2 * sqrt(icos^2 + isin^2) / window
let pout_dbm = 10 * log10(vpk^2 / (2 * 16.667) / 1e-3)
print pout_dbm

* The same without the coupling inside each MIM, printed only
let vcosn = v(outn) * cos(omega * time)
let vsinn = v(outn) * sin(omega * time)
let icosn = 1e30
let isinn = 1e30
meas tran icosn integ vcosn from=$&tstart to=$&tstop
meas tran isinn integ vsinn from=$&tstart to=$&tstop
if (icosn > 1e29) or (isinn > 1e29)
  echo "array bench: carrier integrals of the MIM-stripped bank not measured"
  quit 1
end
let vpkn = 2 * sqrt(icosn^2 + isinn^2) / window
let pout_nomim_dbm = 10 * log10(vpkn^2 / (2 * 16.667) / 1e-3)
print pout_nomim_dbm

* Bottom plates switch between the rails
let vsupply = -1
let vhigh = -1
let vlow = 1e30
meas tran vsupply avg v(vdd) from=$&tstart to=$&tstop
meas tran vhigh max v(drv0) from=$&tstart to=$&tstop
meas tran vlow min v(drv0) from=$&tstart to=$&tstop
let drv_high = v(drv0) gt (vsupply / 2)
let duty = -1
meas tran duty avg drv_high from=$&tstart to=$&tstop
if (vsupply < 0) or (vhigh < 0) or (vlow > 1e29) or (duty < 0)
  echo "array bench: output swing not measured"
  quit 1
end
let drv_high_v = vhigh
let drv_low_v = vlow
let drv_duty_pct = 100 * duty
print drv_high_v drv_low_v drv_duty_pct
if (vhigh < 0.8 * vsupply) or (vlow > 0.2 * vsupply) or (duty < 0.4) or (duty > 0.6)
  echo "array bench: bottom plate of unit 0 does not switch between the rails"
  quit 1
end

* Supply at the macro pins
let vdd_min = -1
meas tran vdd_min min v(vdd) from=$&tstart to=$&tstop
let ripple = v(vdd) - v(vss)
let vmacro_min = -1
let vmacro_max = -1
meas tran vmacro_min min ripple from=$&tstart to=$&tstop
meas tran vmacro_max max ripple from=$&tstart to=$&tstop
let supply_ripple_mv = 1000 * (vmacro_max - vmacro_min)
print supply_ripple_mv
.endc

.end
