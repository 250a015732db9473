* txpa_core: input buffer, divider, twelve muxes and three banks

.subckt txpa_core vdd vss vddc vssc rf_inp rf_inn awake bleed div_rst_n ret_rst_n fc_en drv_en
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 txo0 txo1 txo2 rtn0 rtn1 rtn2

* Clock path, on its own supply pins
* The drivers' current bounces the core's vss by about 0.3 V against the board
* at each carrier edge, which shifted the AC-coupled buffer's trip points and
* took the Fc duty to 38% at ss_cold; the clock path's pins carry only its own
* few milliamps.
xbuf vddc vssc rf_inp rf_inn awake clk clkb txpa_inbuf
xdiv vddc vssc clk clkb awake div_rst_n ret_rst_n fc_en drv_en fc ph0 ph1 ph2 en0 en1 en2 txpa_div3

* Cells: bank k takes ph_k and en_k, position p takes sel pair 2p, 2p+1 in every bank
* The muxes hold the final NMOS on only from div_rst_n. Between awake and
* div_rst_n each driver's bleed device brings its plate down from vdd over
* about 12 ns, which the series-resonant combiner hardly passes; a hold at
* awake stepped all twelve plates at once and rang the load.
xmux0_0 vdd vss fc ph0 sel0 sel1 en0 div_rst_n pg0_0 ng0_0 txpa_shsmux
xmux0_1 vdd vss fc ph0 sel2 sel3 en0 div_rst_n pg0_1 ng0_1 txpa_shsmux
xmux0_2 vdd vss fc ph0 sel4 sel5 en0 div_rst_n pg0_2 ng0_2 txpa_shsmux
xmux0_3 vdd vss fc ph0 sel6 sel7 en0 div_rst_n pg0_3 ng0_3 txpa_shsmux
xarr0 vdd vss pg0_0 ng0_0 pg0_1 ng0_1 pg0_2 ng0_2 pg0_3 ng0_3
+ d0_0 d0_1 d0_2 d0_3 txo0 bleed txpa_array
xmux1_0 vdd vss fc ph1 sel0 sel1 en1 div_rst_n pg1_0 ng1_0 txpa_shsmux
xmux1_1 vdd vss fc ph1 sel2 sel3 en1 div_rst_n pg1_1 ng1_1 txpa_shsmux
xmux1_2 vdd vss fc ph1 sel4 sel5 en1 div_rst_n pg1_2 ng1_2 txpa_shsmux
xmux1_3 vdd vss fc ph1 sel6 sel7 en1 div_rst_n pg1_3 ng1_3 txpa_shsmux
xarr1 vdd vss pg1_0 ng1_0 pg1_1 ng1_1 pg1_2 ng1_2 pg1_3 ng1_3
+ d1_0 d1_1 d1_2 d1_3 txo1 bleed txpa_array
xmux2_0 vdd vss fc ph2 sel0 sel1 en2 div_rst_n pg2_0 ng2_0 txpa_shsmux
xmux2_1 vdd vss fc ph2 sel2 sel3 en2 div_rst_n pg2_1 ng2_1 txpa_shsmux
xmux2_2 vdd vss fc ph2 sel4 sel5 en2 div_rst_n pg2_2 ng2_2 txpa_shsmux
xmux2_3 vdd vss fc ph2 sel6 sel7 en2 div_rst_n pg2_3 ng2_3 txpa_shsmux
xarr2 vdd vss pg2_0 ng2_0 pg2_1 ng2_1 pg2_2 ng2_2 pg2_3 ng2_3
+ d2_0 d2_1 d2_2 d2_3 txo2 bleed txpa_array

* Return pins
* Each primary closes on its own pin beside its txo, joined to vss at its bank
* by a met5 strap, so the banks' carrier current stays off the vss lead.
rrtn0 rtn0 vss sky130_fd_pr__res_generic_m5 w=20 l=40
rrtn1 rtn1 vss sky130_fd_pr__res_generic_m5 w=20 l=40
rrtn2 rtn2 vss sky130_fd_pr__res_generic_m5 w=20 l=40

* Decoupling
* MOS capacitors behind a metal damping resistor. The package's 1 nH resonates
* with the macro's 1 nF near 160 MHz, below Fc/3, and the 0.4 ohm holds its Q
* near 2, so the enable step rings down within a few carrier periods.
rdamp vdd dec_g sky130_fd_pr__res_generic_m1 w=10 l=32
xdec vss dec_g vss vss sky130_fd_pr__nfet_01v8 l=4 w=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
+ mult=5680 m=5680

* Clock-path decoupling: 150 pF puts its resonance with the package near 410 MHz,
* between Fc/3 and 2Fc/3, and 2 ohm holds its Q near 1.3.
rdampc vddc decc_g sky130_fd_pr__res_generic_m1 w=10 l=160
xdecc vssc decc_g vssc vssc sky130_fd_pr__nfet_01v8 l=4 w=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
+ mult=946 m=946

* Estimated wire loads
* Mux to the array's gate pins, a few um each
cw_pg0_0 pg0_0 vss 4f
cw_ng0_0 ng0_0 vss 4f
cw_pg0_1 pg0_1 vss 4f
cw_ng0_1 ng0_1 vss 4f
cw_pg0_2 pg0_2 vss 4f
cw_ng0_2 ng0_2 vss 4f
cw_pg0_3 pg0_3 vss 4f
cw_ng0_3 ng0_3 vss 4f
cw_pg1_0 pg1_0 vss 4f
cw_ng1_0 ng1_0 vss 4f
cw_pg1_1 pg1_1 vss 4f
cw_ng1_1 ng1_1 vss 4f
cw_pg1_2 pg1_2 vss 4f
cw_ng1_2 ng1_2 vss 4f
cw_pg1_3 pg1_3 vss 4f
cw_ng1_3 ng1_3 vss 4f
cw_pg2_0 pg2_0 vss 4f
cw_ng2_0 ng2_0 vss 4f
cw_pg2_1 pg2_1 vss 4f
cw_ng2_1 ng2_1 vss 4f
cw_pg2_2 pg2_2 vss 4f
cw_ng2_2 ng2_2 vss 4f
cw_pg2_3 pg2_3 vss 4f
cw_ng2_3 ng2_3 vss 4f
* Clock and phase distribution, about 150 um of met2 for each phase, 300 um for fc
cw_clk clk vss 15f
cw_clkb clkb vss 15f
cw_fc fc vss 45f
cw_ph0 ph0 vss 25f
cw_ph1 ph1 vss 25f
cw_ph2 ph2 vss 25f
* Bank outputs to the pins
cw_txo0 txo0 vss 40f
cw_txo1 txo1 vss 40f
cw_txo2 txo2 vss 40f
* Control lines across the array
cw_sel0 sel0 vss 20f
cw_sel1 sel1 vss 20f
cw_sel2 sel2 vss 20f
cw_sel3 sel3 vss 20f
cw_sel4 sel4 vss 20f
cw_sel5 sel5 vss 20f
cw_sel6 sel6 vss 20f
cw_sel7 sel7 vss 20f
cw_drv_en drv_en vss 20f
cw_en0 en0 vss 15f
cw_en1 en1 vss 15f
cw_en2 en2 vss 15f
cw_awake awake vss 40f
cw_bleed bleed vss 40f
.ends txpa_core
