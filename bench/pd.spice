daybreak_txpa macro in power-down, carrier and ref_clk running

.param m0=1 m1=0 m2=1 m3=0 m4=0 m5=1 m6=0 m7=1
.include bench/top_fixture.spice
.include bench/static_mode.spice
vsup vsrc 0 {vdd}

vpd pd_s 0 {vdd}
vref ref_s 0 pulse(0 {vdd} 2n 1n 1n {tref/2-1n} {tref})

.save i(vsup) v(vsrc) v(xtop.awake) v(xtop.drv_en)
* Nothing switches in power-down but the carrier at the input pins, so the
* truncation error alone sets the step, capped at 200 ps
* Raise trtol to 50: at 15 the carrier's corners rejected one step in five
.options trtol=50
.tran 10p 60n 0 200p

.control
set num_threads=1
run

* Average over two reference periods after the start
meas tran idd avg i(vsup) from=20n to=60n
let idd_ua = -idd*1e6
print idd_ua
meas tran awake_max max v(xtop.awake) from=20n to=60n
meas tran supply avg v(vsrc) from=20n to=60n
if awake_max gt 0.1*supply
  echo "pd bench: awake is not low in power-down"
  quit 1
end
.endc
.end
