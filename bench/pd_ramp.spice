daybreak_txpa macro, supply ramp with pd high and ref_clk stopped

.param m0=1 m1=0 m2=1 m3=0 m4=0 m5=1 m6=0 m7=1
.include bench/top_fixture.spice
.include bench/static_mode.spice

* Ramp the supply with pd tied to it and no reference clock
* There is no reset port, so the flops power up in whatever state the ramp
* leaves; only pd's asynchronous path may bring the macro to power-down.
vsup vsrc 0 pwl(0 0 20n {vdd})
vpd pd_s 0 pwl(0 0 20n {vdd})
vref ref_s 0 0
.save i(vsup) v(xtop.awake) v(xtop.drv_en)
* Nothing switches in power-down but the carrier at the input pins, so the
* truncation error alone sets the step, capped at 200 ps
* Raise trtol to 50: at 15 the carrier's corners rejected one step in five
.options trtol=50
.tran 10p 60n 0 200p uic

.control
set num_threads=1
run

* Check that pd alone has cleared awake
* The current in this window is mostly the floating bottom plates charging
* through the final PMOS leakage, so it is printed only; the settled current of
* this state is the pd bench's.
meas tran awake_end max v(xtop.awake) from=40n to=60n
let awake_end_v = awake_end
print awake_end_v
meas tran idd avg i(vsup) from=40n to=60n
let idd_ramp_ua = -idd*1e6
print idd_ramp_ua
.endc
.end
