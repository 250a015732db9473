* Core bench fixture

.include design/txpa_array.spice
.include design/txpa_core.spice
.include bench/combiner.spice
.include bench/package.spice
.options klu

* Supply through the package
vsup vsrc 0 {vdd}
xpkg vsrc vdd vss vddc vssc estore txpa_package

.include bench/carrier.spice

* Sequencer outputs in its order, as standard-cell drives
* awake is high from the operating point, so the buffer starts biased; its
* clocks settle within a few ns (at ss_cold clkb's duty is 54 to 55% at 2 ns
* and 53% at 5 ns), and core_measure.spice checks them over the two carrier
* periods before div_rst_n. The divider retimes drv_en onto each bank's phase,
* so the banks start 3 to 7 ns after drv_en.
vawake awake_s 0 {vdd}
* Release one carrier period (1.092896 ns) before 6.5, 7.5 and 8 ns, so that
* every edge keeps its carrier phase and the banks start exactly one period sooner
vbleed bleed_s 0 pulse({vdd} 0 5.407104n 100p 100p 1 2)
vdiv div_s 0 pulse(0 {vdd} 5.407104n 100p 100p 1 2)
vret ret_s 0 pulse(0 {vdd} 6.407104n 100p 100p 1 2)
vdrv drv_s 0 pulse(0 {vdd} 6.907104n 100p 100p 1 2)

rawake awake_s awake 300
rbleed bleed_s bleed 300
rdiv div_s div_rst_n 300
rret ret_s ret_rst_n 300
rdrv drv_s drv_en 300

* Code lines, static
vfcen fc_en 0 {fcen*vdd}
vsel0 sel0 0 {s0*vdd}
vsel1 sel1 0 {s1*vdd}
vsel2 sel2 0 {s2*vdd}
vsel3 sel3 0 {s3*vdd}
vsel4 sel4 0 {s4*vdd}
vsel5 sel5 0 {s5*vdd}
vsel6 sel6 0 {s6*vdd}
vsel7 sel7 0 {s7*vdd}

xcore vdd vss vddc vssc rf_inp rf_inn awake bleed div_rst_n ret_rst_n fc_en drv_en
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 txo0 txo1 txo2 rtn0 rtn1 rtn2 txpa_core
xcomb txo0 txo1 txo2 rtn0 rtn1 rtn2 out 0 txpa_combiner

* Run to 32.107104 ns: tools/tones.py reads the last two Fc/3 periods (--periods 2
* in signoff/txpa.toml), which begin 7.5 to 9 ns after the last bank starts. The step
* is capped below the mux's shortest dead time, 18 ps at ff_hot, with a loose
* truncation-error tolerance so that the cap sets it. The clock check before the
* divider's release needs the same step: an 80 ps cap there moved clkb's duty by
* 0.5 points.
.options trtol=15
.tran 10p 32.107104n 0 15p

* The nodes that bench/core_measure.spice writes for tools/tones.py
.save v(out) i(vsup) v(vsrc) v(vdd) v(vss) v(estore) v(vddc) v(vssc) v(xcore.clk) v(xcore.clkb) v(txo0) v(txo1) v(txo2)
+ v(xcore.d0_0) v(xcore.d0_1) v(xcore.d0_2) v(xcore.d0_3) v(xcore.d1_0) v(xcore.d1_1)
+ v(xcore.d1_2) v(xcore.d1_3) v(xcore.d2_0) v(xcore.d2_1) v(xcore.d2_2) v(xcore.d2_3)
