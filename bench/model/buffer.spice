* Input buffer: start-up, clock lag and power, loaded by the divider

.param tawake=1n c_clock=48f
.options klu

* Carrier, two 50 ohm legs starting at their mean
.include bench/carrier.spice

vbuf vdd_buf 0 {vdd}

* awake from a standard-cell drive
vawake aw 0 pwl(0 0 {tawake} 0 {tawake+100p} {vdd})
rawake aw awake 300

xbuf vdd_buf 0 rf_inp rf_inn awake clk clkb txpa_inbuf

* Clock wires and the divider's clock inputs, as the charge that the divider draws
cwclk clk 0 15f
cwclkb clkb 0 15f
cinclk clk 0 {c_clock}
cinclkb clkb 0 {c_clock}

.control
set num_threads=1
save v(vdd_buf) v(clk) v(clkb) i(vbuf)
option trtol=15
tran 10p 25n 0 15p

let vs = v(vdd_buf)[0]
let vh = vs / 2
let tc = 1.092896e-9
let t_awake = 1e-9
let t_end = 25e-9

* Clean carrier periods after awake: rail to rail, 45 to 55% duty
let high_clk = v(clk) gt vh
let high_clkb = v(clkb) gt vh
let last_bad = -1
let n = 0
repeat 21
  let ta = t_awake + n * tc
  let tb = ta + tc
  meas tran top1 max v(clk) from=$&ta to=$&tb
  meas tran bottom1 min v(clk) from=$&ta to=$&tb
  meas tran high1 integ high_clk from=$&ta to=$&tb
  meas tran top2 max v(clkb) from=$&ta to=$&tb
  meas tran bottom2 min v(clkb) from=$&ta to=$&tb
  meas tran high2 integ high_clkb from=$&ta to=$&tb
  let d1 = high1 / tc
  let d2 = high2 / tc
  let good = (top1 gt 0.9*vs) and (bottom1 lt 0.1*vs) and (top2 gt 0.9*vs) and (bottom2 lt 0.1*vs)
  let good = good and (d1 ge 0.45) and (d1 le 0.55) and (d2 ge 0.45) and (d2 le 0.55)
  if good = 0
    let last_bad = n
  end
  let n = n + 1
end
if last_bad ge 18
  echo "buffer: clocks not clean three periods before the end"
  quit 1
end
let buffer_settle_s = (last_bad + 1) * tc
echo "buffer_settle_s = $&buffer_settle_s"

* clkb's rise after clk's, over the last Fc/3 period
* The two clocks come from separate chains, so clkb rises about half a period
* after clk, whatever clk's duty. A failed meas keeps its old value, so each
* edge is cleared first.
let t_period = t_end - 3 * tc
let lag_sum = 0
let n = 0
repeat 3
  let ta = t_end - (4 - n) * tc
  let clk_at = -1
  let clkb_at = -1
  meas tran clk_at when v(clk)=vh rise=1 from=$&ta
  meas tran clkb_at when v(clkb)=vh rise=1 from=$&clk_at
  if (clk_at < ta) or (clkb_at <= clk_at) or (clkb_at > clk_at + tc)
    echo "buffer: no clkb rise after the clk rise at $&clk_at"
    quit 1
  end
  let lag_sum = lag_sum + clkb_at - clk_at
  let n = n + 1
end
let clkb_lag_s = lag_sum / 3
echo "clkb_lag_s = $&clkb_lag_s"
let pbuf = -v(vdd_buf) * i(vbuf)
meas tran p_buffer_w avg pbuf from=$&t_period to=$&t_end
echo "p_buffer_w = $&p_buffer_w"
.endc
.end
