* One cell at Fc: mux delays, dead time, gate ramps and power

.param fcar=915e6 tper={1/fcar} edge=60p fc_rise_edge=150p fc_fall_edge=95p c_wire_pg=4f c_wire_ng=4f
.options klu

* Supplies: input buffer, mux and driver apart
vaux vdd_aux 0 {vdd}
vmux vdd_mux 0 {vdd}
vdrv vdd_drv 0 {vdd}
vmuxh vdd_muxh 0 {vdd}
vdrvh vdd_drvh 0 {vdd}

* Carrier with the divider's own edges under its twelve mux inputs (10 to 90%,
* from the clock deck); a slow fc edge lengthens the mux's delays
vfc fc 0 pulse(0 {vdd} {tper/4} {fc_rise_edge/0.8} {fc_fall_edge/0.8} {tper/2-(fc_rise_edge+fc_fall_edge)/1.6} {tper})
vclk clk_src 0 pulse(0 {vdd} {tper/4} {edge} {edge} {tper/2-edge} {tper})
xbq ph clk_src vdd_aux vdd_aux sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbm ph vdd_aux 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Static controls from standard-cell outputs
rsel sel_fc vdd_aux 1k
rsel3 sel_fc3 0 1k
ren drv_en vdd_aux 1k
rhold hold vdd_aux 1k

* Cell under test, loaded as one of four cells on a primary
* Both cells carry txpa_core's estimated wires from the mux to the array, which
* model/characterise.py passes in. The mux's output stage is weak, and 4 fF
* there delays every gate edge by about 25 ps at ss_hot.
xmux vdd_mux 0 fc ph sel_fc sel_fc3 drv_en hold pg ng txpa_shsmux
cwpg pg 0 {c_wire_pg}
cwng ng 0 {c_wire_ng}
xdrv vdd_drv 0 pg ng out 0 txpa_driver
vprobe out plate 0
cwire plate 0 50f
xcua top plate sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21 MF=1
xcub top plate sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21 MF=1
ltank top mid 15.2n
rload mid 0 100

* A second cell, the first of a drawn bank array, with every output held at
* mid-rail, so that its gate edges carry the layout's wiring but no pull from
* the plate. The model takes its gate timing from this cell and adds the plate's
* pull through the final devices' gate-to-drain capacitance. txpa_array_probe
* is the extracted txpa_array with the first cell's two final gates brought
* out; model/characterise.py writes it from the netlist.
xmuxh vdd_muxh 0 fc ph sel_fc sel_fc3 drv_en hold pgh ngh txpa_shsmux
cwpgh pgh 0 {c_wire_pg}
cwngh ngh 0 {c_wire_ng}
xarrh vdd_drvh 0 pgh ngh 0 0 0 0 0 0 held held held held 0 0 gph gnh txpa_array_probe
vheld held 0 {vdd/2}

* A third such cell with its mux and array on a supply 3% low, for the stretch
* of each gate edge's delay with the supply, which the model follows as its
* rails move. fc still swings the whole supply, as it does from the clock
* path's own pins.
vmuxl vdd_muxl 0 {0.97*vdd}
vdrvl vdd_drvl 0 {0.97*vdd}
xmuxl vdd_muxl 0 fc ph sel_fc sel_fc3 drv_en hold pgl ngl txpa_shsmux
cwpgl pgl 0 {c_wire_pg}
cwngl ngl 0 {c_wire_ng}
xarrl vdd_drvl 0 pgl ngl 0 0 0 0 0 0 heldl heldl heldl heldl 0 0 gpl gnl txpa_array_probe
vheldl heldl 0 {0.97*vdd/2}

.control
set num_threads=1
save v(vdd_aux) v(vdd_mux) v(vdd_drv) v(vdd_drvl) v(fc) v(out) v(gph) v(gnh) v(gpl) v(gnl) i(vmux) i(vdrv) i(vprobe)
tran 2p 5.74n 0 4p

let vs = v(vdd_aux)[0]
let vh = vs / 2
let vlo = 0.1 * vs
let vhi = 0.9 * vs
let t_start = 5.74e-9 - 2 * 1.092896e-9
let t_end = 5.74e-9

* Edges of the last two carrier periods, gates of the held cell
meas tran fc_rise when v(fc)=vh rise=1 from=$&t_start
meas tran fc_fall when v(fc)=vh fall=1 from=$&fc_rise
meas tran gn_fall when v(gnh)=vh fall=1 from=$&fc_rise
meas tran gp_fall when v(gph)=vh fall=1 from=$&fc_rise
meas tran gp_rise when v(gph)=vh rise=1 from=$&fc_fall
meas tran gn_rise when v(gnh)=vh rise=1 from=$&fc_fall
meas tran out_rise when v(out)=vh rise=1 from=$&fc_rise
meas tran out_fall when v(out)=vh fall=1 from=$&fc_fall
if (fc_rise < t_start) or (fc_fall < fc_rise) or (gp_fall < fc_rise) or (gn_rise < fc_fall) or (gp_rise < fc_fall) or (gn_fall < fc_rise)
  echo "cell_timing: an edge is missing"
  quit 1
end
let mux_rise_s = gp_fall - fc_rise
let mux_fall_s = gn_rise - fc_fall
let dead_rise_s = gp_fall - gn_fall
let dead_fall_s = gn_rise - gp_rise
let plate_rise_s = out_rise - fc_rise
let plate_fall_s = out_fall - fc_fall
echo "mux_rise_s = $&mux_rise_s"
echo "mux_fall_s = $&mux_fall_s"
echo "dead_rise_s = $&dead_rise_s"
echo "dead_fall_s = $&dead_fall_s"
echo "fc_rise_at_s = $&fc_rise"
echo "fc_fall_at_s = $&fc_fall"

* The same edges of the cell on the low supply, as the fractional lengthening of
* each delay from fc over the fraction of supply lost
let vs_low = v(vdd_drvl)[0]
let step = 1 - vs_low / vs
let vh_low = vs_low / 2
meas tran gnl_fall when v(gnl)=vh_low fall=1 from=$&fc_rise
meas tran gpl_fall when v(gpl)=vh_low fall=1 from=$&fc_rise
meas tran gpl_rise when v(gpl)=vh_low rise=1 from=$&fc_fall
meas tran gnl_rise when v(gnl)=vh_low rise=1 from=$&fc_fall
if (gpl_fall <= gp_fall) or (gnl_fall <= gn_fall) or (gpl_rise <= gp_rise) or (gnl_rise <= gn_rise)
  echo "cell_timing: an edge of the cell on the low supply is missing or early"
  quit 1
end
let stretch_up_on = ((gpl_fall - fc_rise) / (gp_fall - fc_rise) - 1) / step
let stretch_down_off = ((gnl_fall - fc_rise) / (gn_fall - fc_rise) - 1) / step
let stretch_up_off = ((gpl_rise - fc_fall) / (gp_rise - fc_fall) - 1) / step
let stretch_down_on = ((gnl_rise - fc_fall) / (gn_rise - fc_fall) - 1) / step
echo "stretch_up_on = $&stretch_up_on"
echo "stretch_down_off = $&stretch_down_off"
echo "stretch_up_off = $&stretch_up_off"
echo "stretch_down_on = $&stretch_down_on"

* The held cell's gates over the last two periods, for the shape of each edge
let gate_up = (vs - v(gph)) / vs
let gate_down = v(gnh) / vs
set wr_singlescale
set wr_vecnames
wrdata held_gates.dat gate_up gate_down
echo "plate_rise_s = $&plate_rise_s"
echo "plate_fall_s = $&plate_fall_s"

* Power over the same two periods
let pmux = -v(vdd_mux) * i(vmux)
let pdrv = -v(vdd_drv) * i(vdrv)
let ppin = v(out) * i(vprobe)
let isq = i(vprobe) * i(vprobe)
meas tran mux_w avg pmux from=$&t_start to=$&t_end
meas tran driver_w avg pdrv from=$&t_start to=$&t_end
meas tran pin_w avg ppin from=$&t_start to=$&t_end
meas tran pin_a2 avg isq from=$&t_start to=$&t_end
echo "mux_w = $&mux_w"
echo "driver_w = $&driver_w"
echo "pin_w = $&pin_w"
echo "pin_a2 = $&pin_a2"
.endc
.end
