shsmux_deadtime: non-overlap of the final-stage gates, drive enable and hold of one cell

.param fc_hz=915e6 tper={1/fc_hz} edge=60p

* supplies
vsup vdd 0 {vdd}
vaux vdd_aux 0 {vdd}

* carrier and Fc/3 phase from divider-like buffers with 60 ps edges
vclk clk_src 0 pulse(0 {vdd} {tper/4} {edge} {edge} {tper/2-edge} {tper})
xbp fc clk_src vdd_aux vdd_aux sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbn fc clk_src 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vph ph_src 0 pulse(0 {vdd} {tper/4} {edge} {edge} {1.5*tper-edge} {3*tper})
xpp ph ph_src vdd_aux vdd_aux sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpn ph ph_src 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* controls from standard-cell outputs through 1 kohm with 0.2 ns edges
* Fc until 11 ns, drv_en low 11 to 17 ns, hold low with Fc/3 selected from 17 ns
vsel sel_src 0 pwl(0 {vdd} 17n {vdd} 17.2n 0)
vsel3 sel3_src 0 pwl(0 0 17n 0 17.2n {vdd})
ven en_src 0 pwl(0 {vdd} 11n {vdd} 11.2n 0 17n 0 17.2n {vdd})
vhold hold_src 0 pwl(0 {vdd} 17n {vdd} 17.2n 0)
rsel sel_src sel_fc 1k
rsel3 sel3_src sel_fc3 1k
ren en_src drv_en 1k
rhold hold_src hold 1k

* cell under test
xmux vdd 0 fc ph sel_fc sel_fc3 drv_en hold pg ng txpa_shsmux
xdrv vdd 0 pg ng out 0 txpa_driver

* one cell's load: wire estimate, 2.0 pF unit, 4 x 3.8 nH and 4 x 25 ohm
cwire out 0 50f
xcua top out sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21 MF=1
xcub top out sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21 MF=1
ltank top mid 15.2n
rload mid 0 100

.control
set num_threads=1
save v(vdd) v(out) v(xdrv.gp) v(xdrv.gn) v(pg) v(ng)
* A 3 ps step reads the dead times within 0.1 ps of a 1 ps step, in half the time
tran 3p 24n
let failures = 0

* dead time at the final gates, both crossing half the supply
meas tran vsupply find v(vdd) at=1n
let vmid = 0.5 * vsupply
let tgn_fall = -1
let tgp_fall = -1
let tgp_rise = -1
let tgn_rise = -1
meas tran tgn_fall when v(xdrv.gn)=vmid fall=6
meas tran tgp_fall when v(xdrv.gp)=vmid fall=6
meas tran tgp_rise when v(xdrv.gp)=vmid rise=6
meas tran tgn_rise when v(xdrv.gn)=vmid rise=6
if tgn_fall < 0
  let failures = failures + 1
end
if tgp_fall < 0
  let failures = failures + 1
end
if tgp_rise < 0
  let failures = failures + 1
end
if tgn_rise < 0
  let failures = failures + 1
end
let dead_rise_ps = (tgp_fall - tgn_fall) * 1e12
let dead_fall_ps = (tgn_rise - tgp_rise) * 1e12
print dead_rise_ps dead_fall_ps

* drv_en low: output at vss, final NMOS on, final PMOS off
let vout_en_low = -1
let vgn_en_low = -1
let vgp_en_low = -1
meas tran vout_en_low max v(out) from=14n to=17n
meas tran vgn_en_low min v(xdrv.gn) from=13n to=17n
meas tran vgp_en_low min v(xdrv.gp) from=13n to=17n
let en_low_vss_ok = 0
if vout_en_low < 0.05
  if vgn_en_low > 0.9 * vsupply
    if vgp_en_low > 0.9 * vsupply
      let en_low_vss_ok = 1
    end
  end
end

* hold low: both final gates off whatever the selection and drv_en
let vgp_off = -1
let vgn_off = -1
meas tran vgp_off min v(xdrv.gp) from=18n to=24n
meas tran vgn_off max v(xdrv.gn) from=18n to=24n
let hold_off_ok = 0
if vgp_off > 0.9 * vsupply
  if vgn_off < 0.1 * vsupply
    let hold_off_ok = 1
  end
end
print en_low_vss_ok hold_off_ok vout_en_low vgp_off vgn_off
print failures
.endc

.end
