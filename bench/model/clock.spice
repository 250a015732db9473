* Divider: phase delays and power, from the input buffer and loaded by the muxes

.param tcar=1.092896e-9
.options klu

* Clocks from the input buffer itself
* The divider's delays count from the clock edges, and the buffer's own edges are
* up to twice as slow as 50 ohm sources give. awake is high from the operating
* point, as in the core benches, so the buffer starts biased.
.include bench/carrier.spice
vbuf vdd_buf 0 {vdd}
xbuf vdd_buf 0 rf_inp rf_inn vdd_buf clk_out clkb_out txpa_inbuf
vclk clk_out clk 0
vclkb clkb_out clkb 0

* Supplies: buffer, divider and loads apart
vdiv vdd_div 0 {vdd}
vload vdd_load 0 {vdd}

* Resets released, fc on, drivers off
xdiv vdd_div 0 clk clkb vdd_div vdd_div vdd_div vdd_div 0 fc ph0 ph1 ph2 en0 en1 en2 txpa_div3

* Start with the reset synchronisers released
* The ring corrects itself within four periods of the buffer's first clocks,
* and a ring state set by .ic alone leaves the TSPC inner nodes disagreeing with
* it, so the run measures only its last 3.3 periods.
.ic v(xdiv.s_sa)={vdd} v(xdiv.s_sb)=0 v(xdiv.s_sc)={vdd} v(xdiv.s_sd)=0 v(xdiv.sf)=0

* Clock wires, and the mux inputs: four a phase, twelve on fc
cwclk clk 0 15f
cwclkb clkb 0 15f
xlp0 vdd_load 0 ph0 lo0 inv_load wn=4 wp=8
xlp1 vdd_load 0 ph1 lo1 inv_load wn=4 wp=8
xlp2 vdd_load 0 ph2 lo2 inv_load wn=4 wp=8
xlfc vdd_load 0 fc lof inv_load wn=12 wp=24
xle0 vdd_load 0 en0 loe0 inv_load wn=8 wp=6
xle1 vdd_load 0 en1 loe1 inv_load wn=8 wp=6
xle2 vdd_load 0 en2 loe2 inv_load wn=8 wp=6
cwp0 ph0 0 25f
cwp1 ph1 0 25f
cwp2 ph2 0 25f
cwfc fc 0 45f
cwe0 en0 0 15f
cwe1 en1 0 15f
cwe2 en2 0 15f

.subckt inv_load vdd vss in out wn=1 wp=2
xn out in vss vss sky130_fd_pr__nfet_01v8 l=0.15 w={wn} nf=1 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp out in vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w={wp} nf=1 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends

.control
set num_threads=1
save v(vdd_div) v(clk) v(clkb) v(fc) v(ph0) v(ph1) v(ph2) i(vdiv) i(vclk)
option trtol=15
tran 10p 8.8n 0 15p

let vs = v(vdd_div)[0]
let vh = vs / 2
let tc = 1.092896e-9
let t_end = 8.8e-9
let t_start = t_end - 3.3 * tc

* The last edges of the run, rising ones against the clk rise that launched them
* and falling ones against clkb
meas tran fc_up when v(fc)=vh rise=last
meas tran fc_down when v(fc)=vh fall=last
let before = fc_up - tc
meas tran clk_up when v(clk)=vh rise=1 from=$&before
let before = fc_down - tc
meas tran clkb_up when v(clkb)=vh rise=1 from=$&before
if (clk_up >= fc_up) or (clkb_up >= fc_down) or (fc_up < t_start) or (fc_down < t_start)
  echo "clock: an fc edge is missing"
  quit 1
end
let fc_rise_s = fc_up - clk_up
let fc_fall_s = fc_down - clkb_up
echo "fc_rise_s = $&fc_rise_s"
echo "fc_fall_s = $&fc_fall_s"

* fc's last edges, 10 to 90%, under the twelve mux inputs
let vlo = 0.1 * vs
let vhi = 0.9 * vs
let before = fc_up - tc / 4
meas tran fc_up_edge trig v(fc) val=$&vlo rise=1 from=$&before targ v(fc) val=$&vhi rise=1 from=$&before
let before = fc_down - tc / 4
meas tran fc_down_edge trig v(fc) val=$&vhi fall=1 from=$&before targ v(fc) val=$&vlo fall=1 from=$&before
if (fc_up_edge <= 0) or (fc_down_edge <= 0) or (fc_up_edge > tc / 4) or (fc_down_edge > tc / 4)
  echo "clock: an fc edge has no 10 to 90% time"
  quit 1
end
let fc_rise_edge_s = fc_up_edge
let fc_fall_edge_s = fc_down_edge
echo "fc_rise_edge_s = $&fc_rise_edge_s"
echo "fc_fall_edge_s = $&fc_fall_edge_s"
foreach k 0 1 2
  meas tran ph_up when v(ph{$k})=vh rise=last
  meas tran ph_down when v(ph{$k})=vh fall=last
  let before = ph_up - tc
  meas tran clk_up when v(clk)=vh rise=1 from=$&before
  let before = ph_down - tc
  meas tran clkb_up when v(clkb)=vh rise=1 from=$&before
  if (ph_up < t_start) or (ph_down < t_start) or (clk_up >= ph_up) or (clkb_up >= ph_down)
    echo "clock: an edge of ph$k is missing"
    quit 1
  end
  let rise = ph_up - clk_up
  let fall = ph_down - clkb_up
  echo "ph_rise{$k}_s = $&rise"
  echo "ph_fall{$k}_s = $&fall"
end

* Power over one whole Fc/3 period
let pdiv = -v(vdd_div) * i(vdiv)
let t_period = t_end - 3 * tc
meas tran p_divider_w avg pdiv from=$&t_period to=$&t_end
echo "p_divider_w = $&p_divider_w"

* Charge that one clk rise draws, for the buffer's load
let q_from = clk_up - 0.2e-9
let q_to = clk_up + 0.4e-9
meas tran q_clk integ i(vclk) from=$&q_from to=$&q_to
let c_clock_f = abs(q_clk) / vs
echo "c_clock_f = $&c_clock_f"
.endc
.end
