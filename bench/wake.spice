daybreak_txpa macro, wake-up and power-down with the sequencer acting

* Mixed code: positions 0 and 1 at Fc (01), 2 and 3 at Fc/3 (10)
.param m0=1 m1=0 m2=1 m3=0 m4=0 m5=1 m6=0 m7=1
.include bench/top_fixture.spice
.include bench/static_mode.spice
vsup vsrc 0 {vdd}

* pd falls at 2 ns, 0.5 ns after a ref_clk edge. ref_clk stops low after its
* fifth pulse, whose edge enters RUN, and pd rises again at 108 ns, 16 ns after
* ref_clk has stopped.
vpd pd_s 0 pwl(0 {vdd} 1.5n {vdd} 2.5n 0 107.5n 0 108.5n {vdd})
vref ref_s 0 pulse(0 {vdd} 1n 1n 1n {tref/2-1n} {tref} 5)

.save v(out) i(vsup) v(vsrc) v(vdd) v(vss) v(estore) v(xtop.awake) v(xtop.drv_en)
+ v(xtop.xcore.en0) v(xtop.xcore.en1) v(xtop.xcore.en2)
+ v(xtop.xcore.d0_0) v(xtop.xcore.d0_1) v(xtop.xcore.d0_2) v(xtop.xcore.d0_3)
+ v(xtop.xcore.d1_0) v(xtop.xcore.d1_1) v(xtop.xcore.d1_2) v(xtop.xcore.d1_3)
+ v(xtop.xcore.d2_0) v(xtop.xcore.d2_1) v(xtop.xcore.d2_2) v(xtop.xcore.d2_3)
* Loosen the truncation-error tolerance and cap the step at 20 ps. Against the
* core runs' 15 ps cap at tt, ss_cold and ff_hot every figure that a row of this
* bench holds moved within its bound (output 0.008 dB, excursion 11 mV, wake-up
* and pd_order unchanged), and the run took 13% less CPU; spurs under -55 dBc,
* which no row here holds and which neither run resolves, moved by up to 7 dB.
* Before div_rst_n rises at 61 ns only the buffer and the sequencer run, and the
* step is capped at 80 ps; the step bound holds it to 20 ps from 60 ns on.
.model step_bound txpa_step_bound start=60n step=20p
nbound bound step_bound
rbound bound 0 1meg
.options trtol=15
.tran 10p 124n 0 80p

.control
set num_threads=1
run

* Check the power-down order
* drv_en falls with pd and each bank's enable on the next fall of its phase;
* awake must fall only after the last of them, through the delay chain.
meas tran supply avg v(vsrc) from=0 to=1n
let half = 0.5*supply
meas tran drv_off when v(xtop.drv_en)=$&half fall=last
meas tran en0_off when v(xtop.xcore.en0)=$&half fall=last
meas tran en1_off when v(xtop.xcore.en1)=$&half fall=last
meas tran en2_off when v(xtop.xcore.en2)=$&half fall=last
meas tran awake_off when v(xtop.awake)=$&half fall=last
let en_off = en0_off
if en1_off > en_off
  let en_off = en1_off
end
if en2_off > en_off
  let en_off = en2_off
end
let en_lag_ns = (en_off - drv_off)*1e9
let pd_order_ns = (awake_off - en_off)*1e9
print en_lag_ns pd_order_ns

* Take the load's peak while the drivers wait
* From pd's release until drv_en rises no carrier may reach the load; the
* plates come down from vdd through their bleed devices meanwhile.
meas tran drv_on when v(xtop.drv_en)=$&half rise=1
let vload_abs = abs(v(out))
meas tran burst_v max vload_abs from=2n to=$&drv_on

* Check that pd alone has cleared awake, ref_clk stopped
* The current in this window is mostly the floating bottom plates charging
* through the final PMOS leakage (about 100 uA at ff_hot for some hundreds of ns),
* so it is printed only; the settled current of this state is the pd bench's.
meas tran awake_off_v max v(xtop.awake) from=120n to=124n
meas tran idd_off avg i(vsup) from=120n to=124n
let idd_off_ua = -idd_off*1e6
print idd_off_ua

* Write the waveforms for tools/tones.py
let vload = v(out)
let isupply = -i(vsup)
let vsupply = v(vsrc)
let vddm = v(vdd)
let vssm = v(vss)
let estore = v(estore)
let d0_0 = v(xtop.xcore.d0_0)
let d0_1 = v(xtop.xcore.d0_1)
let d0_2 = v(xtop.xcore.d0_2)
let d0_3 = v(xtop.xcore.d0_3)
let d1_0 = v(xtop.xcore.d1_0)
let d1_1 = v(xtop.xcore.d1_1)
let d1_2 = v(xtop.xcore.d1_2)
let d1_3 = v(xtop.xcore.d1_3)
let d2_0 = v(xtop.xcore.d2_0)
let d2_1 = v(xtop.xcore.d2_1)
let d2_2 = v(xtop.xcore.d2_2)
let d2_3 = v(xtop.xcore.d2_3)
set wr_singlescale
set wr_vecnames
wrdata tones.dat vload isupply vsupply vddm vssm estore d0_0 d0_1 d0_2 d0_3 d1_0 d1_1 d1_2 d1_3 d2_0 d2_1 d2_2 d2_3
.endc
.end
