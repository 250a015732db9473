daybreak_txpa core, positions 0 and 1 at Fc, 2 and 3 at Fc/3

.param fcen=1 s0=1 s1=0 s2=1 s3=0 s4=0 s5=1 s6=0 s7=1
.include bench/core_fixture.spice
.save v(out) i(vsup) v(vsrc) v(vdd) v(vss) v(estore) v(vddc) v(vssc) v(xcore.clk) v(xcore.clkb)
+ v(xcore.d0_0) v(xcore.d0_1) v(xcore.d0_2) v(xcore.d0_3) v(xcore.d1_0) v(xcore.d1_1)
+ v(xcore.d1_2) v(xcore.d1_3) v(xcore.d2_0) v(xcore.d2_1) v(xcore.d2_2) v(xcore.d2_3)
* Loosen the truncation-error tolerance and cap the step below the mux's
* shortest dead time, 18 ps at ff_hot
.options trtol=15
.tran 10p 33.2n 0 15p
.include bench/core_measure.spice
.end
