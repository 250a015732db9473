driver_fc: one bank of four cells, two at Fc and two at Fc/3, on one primary

.param fc_hz=915e6 tper={1/fc_hz} edge=60p
.options klu

* supplies, muxes and drivers of the Fc cells apart
vsup vdd 0 {vdd}
vmux vdd_mux 0 {vdd}
vmux3 vdd_mux3 0 {vdd}
vstat vdd_stat 0 {vdd}
vaux vdd_aux 0 {vdd}

* carrier from a divider-like buffer with 60 ps edges
vclk clk_src 0 pulse(0 {vdd} {tper/4} {edge} {edge} {tper/2-edge} {tper})
xbp fc clk_src vdd_aux vdd_aux sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbn fc clk_src 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Fc/3 phase from a divider-like buffer
vph ph_src 0 pulse(0 {vdd} {tper/4} {edge} {edge} {1.5*tper-edge} {3*tper})
xpp ph ph_src vdd_aux vdd_aux sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpn ph ph_src 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* static controls from standard-cell outputs
rsel sel_fc vdd_aux 1k
rsel3 sel_fc3 0 1k
rlow3 sel_off 0 1k
rhigh3 sel_on vdd_aux 1k
ren drv_en vdd_aux 1k
rhold hold vdd_aux 1k

* positions 0 and 1 at Fc
xmux0 vdd_mux 0 fc ph sel_fc sel_fc3 drv_en hold pg0 ng0 txpa_shsmux
xdrv0 vdd 0 pg0 ng0 out0 0 txpa_driver
xmux1 vdd_mux 0 fc ph sel_fc sel_fc3 drv_en hold pg1 ng1 txpa_shsmux
xdrv1 vdd 0 pg1 ng1 out1 0 txpa_driver

* positions 2 and 3 at Fc/3
xmux2 vdd_mux3 0 fc ph sel_off sel_on drv_en hold pg2 ng2 txpa_shsmux
xdrv2 vdd_mux3 0 pg2 ng2 out2 0 txpa_driver
xmux3 vdd_mux3 0 fc ph sel_off sel_on drv_en hold pg3 ng3 txpa_shsmux
xdrv3 vdd_mux3 0 pg3 ng3 out3 0 txpa_driver

* bottom-plate wire estimates and the bank
vprobe out0 bot0 0
cwire0 bot0 0 50f
cwire1 out1 0 50f
cwire2 out2 0 50f
cwire3 out3 0 50f
xbank txo bot0 out1 out2 out3 txpa_capbank

* one primary: 3.8 nH with the 25 ohm that the combiner reflects at Fc
lprim txo mid 3.8n
rprim mid 0 25

* static cells for the on-resistance, 1 mA near vds = 0
rhigh in_high vdd_aux 1k
rlow in_low 0 1k
xmuxh vdd_stat 0 in_high in_low sel_fc sel_fc3 drv_en hold pgh ngh txpa_shsmux
xdrvh vdd_stat 0 pgh ngh outh 0 txpa_driver
ih outh 0 1m
xmuxl vdd_stat 0 in_low in_low sel_fc sel_fc3 drv_en hold pgl ngl txpa_shsmux
xdrvl vdd_stat 0 pgl ngl outl 0 txpa_driver
il 0 outl 1m

.control
set num_threads=1
save v(vdd) v(out0) v(out2) v(out3) v(outh) v(outl) i(vsup) i(vmux) i(vprobe)
+ v(xdrv0.gp) v(xdrv0.gn)
tran 2p 19.4n
let failures = 0
let fc = 915e6

* on-resistance of the static cells
let vh = -1
let vl = -1
meas tran vh find v(outh) at=2n
meas tran vl find v(outl) at=2n
meas tran vsupply find v(vdd) at=2n
let ron_p_ohm = (vsupply - vh) / 1m
let ron_n_ohm = vl / 1m
print ron_p_ohm ron_n_ohm

* power over three Fc/3 periods
* drv_pwr_mw is one Fc driver's supply power less the power leaving its pin: chains, final
* gates, drain junctions, shoot-through and conduction loss, estimated apart from ron as cond_pwr_mw
let psup = -v(vdd) * i(vsup) / 2
let pmux = -v(vdd) * i(vmux) / 2
let ppin = v(out0) * i(vprobe)
let isq = i(vprobe) * i(vprobe)
let pdc = -1
let pmx = -1
let ppout = -1
let irms2 = -1
meas tran pdc avg psup from=9.5628n to=19.3989n
meas tran pmx avg pmux from=9.5628n to=19.3989n
meas tran ppout avg ppin from=9.5628n to=19.3989n
meas tran irms2 avg isq from=9.5628n to=19.3989n
if pdc < 0
  let failures = failures + 1
end
if pmx < 0
  let failures = failures + 1
end
if irms2 < 0
  let failures = failures + 1
end
let mux_pwr_mw = pmx * 1e3
let pin_pwr_mw = ppout * 1e3
let drv_pwr_mw = (pdc - ppout) * 1e3
let cond_pwr_mw = irms2 * (ron_n_ohm + ron_p_ohm) / 2 * 1e3
let drv_switch_pwr_mw = drv_pwr_mw - cond_pwr_mw
print mux_pwr_mw pin_pwr_mw drv_pwr_mw cond_pwr_mw drv_switch_pwr_mw

* edges and duty of an Fc plate
let vlo = 0.1 * vsupply
let vhi = 0.9 * vsupply
let vmid = 0.5 * vsupply
let tr = -1
let tf = -1
let tup = -1
let tdown = -1
let tdown2 = -1
meas tran tr trig v(out0) val=vlo rise=12 targ v(out0) val=vhi rise=12
meas tran tf trig v(out0) val=vhi fall=12 targ v(out0) val=vlo fall=12
meas tran tup when v(out0)=vmid rise=12
meas tran tdown when v(out0)=vmid fall=12
meas tran tdown2 when v(out0)=vmid fall=13
if tr < 0
  let failures = failures + 1
end
if tf < 0
  let failures = failures + 1
end
if tdown2 < 0
  let failures = failures + 1
end
if tdown < tup
  let tdown = tdown2
end
let out_rise_ps = tr * 1e12
let out_fall_ps = tf * 1e12
let duty_pct = (tdown - tup) * fc * 100
print out_rise_ps out_fall_ps duty_pct

* final-gate edges of an Fc cell, 10 to 90%
let gp_rise = -1
let gp_fall = -1
let gn_rise = -1
let gn_fall = -1
meas tran gp_rise trig v(xdrv0.gp) val=vlo rise=12 targ v(xdrv0.gp) val=vhi rise=12
meas tran gp_fall trig v(xdrv0.gp) val=vhi fall=12 targ v(xdrv0.gp) val=vlo fall=12
meas tran gn_rise trig v(xdrv0.gn) val=vlo rise=12 targ v(xdrv0.gn) val=vhi rise=12
meas tran gn_fall trig v(xdrv0.gn) val=vhi fall=12 targ v(xdrv0.gn) val=vlo fall=12
let gp_rise_ps = gp_rise * 1e12
let gp_fall_ps = gp_fall * 1e12
let gn_rise_ps = gn_rise * 1e12
let gn_fall_ps = gn_fall * 1e12
print gp_rise_ps gp_fall_ps gn_rise_ps gn_fall_ps

* steady swing past the rails, Fc plate and held Fc/3 plates
meas tran vmax_fc max v(out0) from=9.5628n to=19.3989n
meas tran vmin_fc min v(out0) from=9.5628n to=19.3989n
meas tran vmax_fc3 max v(out2) from=9.5628n to=19.3989n
meas tran vmin_fc3 min v(out2) from=9.5628n to=19.3989n
let past_fc_v = vmax_fc - vsupply
if -vmin_fc > past_fc_v
  let past_fc_v = -vmin_fc
end
let past_fc3_v = vmax_fc3 - vsupply
if -vmin_fc3 > past_fc3_v
  let past_fc3_v = -vmin_fc3
end
print vmax_fc vmin_fc vmax_fc3 vmin_fc3 past_fc_v past_fc3_v
print failures
.endc

.end
