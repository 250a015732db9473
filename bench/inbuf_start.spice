* inbuf_start: input buffer start-up into the divider

.param tawake=5n

* carrier, two 50 ohm legs starting at their mean
.include bench/carrier.spice

* supplies, buffer apart from the divider and loads
vsup vdd 0 {vdd}
vsupd vddd 0 {vdd}
vsupl vddl 0 {vdd}

* awake edge
vawake aw 0 PWL(0 0 {tawake} 0 {tawake+100p} {vdd})
rawake aw awake 50

* divider running, fc and drivers on
xbuf vdd 0 rf_inp rf_inn awake clk clkb txpa_inbuf
xdiv vddd 0 clk clkb awake vddd vddd vddd vddd fc ph0 ph1 ph2 en0 en1 en2 txpa_div3

* clock wire and mux loads
cwclk clk 0 20f
cwclkb clkb 0 20f
xlp0 vddl 0 ph0 lo0 inv_load wn=4 wp=8
xlp1 vddl 0 ph1 lo1 inv_load wn=4 wp=8
xlp2 vddl 0 ph2 lo2 inv_load wn=4 wp=8
xlfc vddl 0 fc lof inv_load wn=12 wp=24
xle0 vddl 0 en0 loe0 inv_load wn=8 wp=6
xle1 vddl 0 en1 loe1 inv_load wn=8 wp=6
xle2 vddl 0 en2 loe2 inv_load wn=8 wp=6
cwp0 ph0 0 20f
cwp1 ph1 0 20f
cwp2 ph2 0 20f
cwfc fc 0 30f
cwe0 en0 0 20f
cwe1 en1 0 20f
cwe2 en2 0 20f

.subckt inv_load vdd vss in out wn=1 wp=2
xn out in vss vss sky130_fd_pr__nfet_01v8 l=0.15 w={wn} nf=1 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp out in vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w={wp} nf=1 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends

.control
set num_threads=1
save v(vdd) v(clk) v(clkb) v(awake) v(ph0) v(fc) i(vsup) i(vsupd)
* Loosen the truncation-error tolerance and cap the step at 15 ps, as the core
* benches do
option trtol=15
tran 10p 60n 0 15p

* find awake edge
let vs = v(vdd)[0]
let vh = vs/2
let vlo = 0.1*vs
let vhi = 0.9*vs
meas tran tawake when v(awake)=vh rise=1
if tawake < 0
  echo "settle_ns = failed: no awake edge"
  quit 1
end

* check the rest state before awake
let tquiet = tawake - 0.5e-9
meas tran rest1 max v(clk) from=0.5n to=$&tquiet
meas tran rest2 max v(clkb) from=0.5n to=$&tquiet
meas tran rest3 max v(ph0) from=0.5n to=$&tquiet
meas tran rest4 max v(fc) from=0.5n to=$&tquiet
let rest = rest1
if rest2 > rest
  let rest = rest2
end
if rest3 > rest
  let rest = rest3
end
if rest4 > rest
  let rest = rest4
end
echo "rest_max_v = $&rest"

* scan carrier periods after awake
let hiclk = v(clk) gt vh
let hiclkb = v(clkb) gt vh
let tcar = 1.092896e-9
let nwin = 50
let lastbad = -1
let n = 0
echo "scanning $&nwin carrier periods"
repeat 50
  let ta = tawake + n*tcar
  let tb = ta + tcar
  meas tran mx1 max v(clk) from=$&ta to=$&tb
  meas tran mn1 min v(clk) from=$&ta to=$&tb
  meas tran hi1 integ hiclk from=$&ta to=$&tb
  meas tran mx2 max v(clkb) from=$&ta to=$&tb
  meas tran mn2 min v(clkb) from=$&ta to=$&tb
  meas tran hi2 integ hiclkb from=$&ta to=$&tb
  let d1 = hi1/tcar
  let d2 = hi2/tcar
  let good = (mx1 gt 0.9*vs) and (mn1 lt 0.1*vs) and (mx2 gt 0.9*vs) and (mn2 lt 0.1*vs)
  let good = good and (d1 ge 0.45) and (d1 le 0.55) and (d2 ge 0.45) and (d2 le 0.55)
  if good = 0
    let lastbad = n
  end
  echo "period $&n duty $&d1 $&d2 clean $&good"
  let n = n + 1
end
let settle = (lastbad + 1)*tcar*1e9
echo "duty_clk = $&d1"
echo "duty_clkb = $&d2"
if lastbad ge nwin - 10
  echo "settle_ns = failed: clocks not clean 10 periods before the end"
  quit 1
end
echo "settle_ns = $&settle"

* edges and power once settled
* time each edge from its own start, so an edge across 50 ns is not split
let tr10 = -1
let tr90 = -1
let tf90 = -1
let tf10 = -1
meas tran tr10 when v(clk)=$&vlo rise=1 td=50n
meas tran tr90 when v(clk)=$&vhi rise=1 td=$&tr10
meas tran tf90 when v(clk)=$&vhi fall=1 td=50n
meas tran tf10 when v(clk)=$&vlo fall=1 td=$&tf90
if (tr10 < 50e-9) or (tr90 < tr10) or (tf90 < 50e-9) or (tf10 < tf90)
  echo "clk_rise_ps = failed: no clean edge after 50 ns"
  quit 1
end
let trise_ps = (tr90 - tr10)*1e12
let tfall_ps = (tf10 - tf90)*1e12
echo "clk_rise_ps = $&trise_ps"
echo "clk_fall_ps = $&tfall_ps"
meas tran ibuf avg i(vsup) from=40n to=59.672n
meas tran idiv avg i(vsupd) from=40n to=59.672n
let pbuf = -ibuf*vs*1e3
let pdiv = -idiv*vs*1e3
echo "pbuf_mw = $&pbuf"
echo "pdiv_mw = $&pdiv"
.endc
.end
