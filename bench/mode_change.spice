daybreak_txpa macro, mode change while transmitting with the sequencer acting

.include bench/top_fixture.spice
vsup vsrc 0 {vdd}

* pd falls at 2 ns, 0.5 ns after a ref_clk edge, as in the wake-up bench, and
* stays low. ref_clk runs to the end, with rising edges centred on 1.5 ns + k tref.
vpd pd_s 0 pwl(0 {vdd} 1.5n {vdd} 2.5n 0)
vref ref_s 0 pulse(0 {vdd} 1n 1n 1n {tref/2-1n} {tref})

* Mode pins from 50 ohm sources with 1 ns edges
* The code goes from 01 01 10 10 (positions 0 and 1 at Fc, 2 and 3 at Fc/3) to
* 10 10 01 01 in the middle of the first reference cycle of RUN (entered at
* 81.5 ns), so that two positions go from Fc to Fc/3 and two the other way.
* The sequencer then drops drv_en at 101.5 ns, loads sel at 121.5 ns and raises
* drv_en again at 141.5 ns.
.param tmode=91n
vmode0 mode0_s 0 pwl(0 {vdd} {tmode-0.5n} {vdd} {tmode+0.5n} 0)
vmode1 mode1_s 0 pwl(0 0 {tmode-0.5n} 0 {tmode+0.5n} {vdd})
vmode2 mode2_s 0 pwl(0 {vdd} {tmode-0.5n} {vdd} {tmode+0.5n} 0)
vmode3 mode3_s 0 pwl(0 0 {tmode-0.5n} 0 {tmode+0.5n} {vdd})
vmode4 mode4_s 0 pwl(0 0 {tmode-0.5n} 0 {tmode+0.5n} {vdd})
vmode5 mode5_s 0 pwl(0 {vdd} {tmode-0.5n} {vdd} {tmode+0.5n} 0)
vmode6 mode6_s 0 pwl(0 0 {tmode-0.5n} 0 {tmode+0.5n} {vdd})
vmode7 mode7_s 0 pwl(0 {vdd} {tmode-0.5n} {vdd} {tmode+0.5n} 0)
rmode0 mode0_s mode0 50
rmode1 mode1_s mode1 50
rmode2 mode2_s mode2 50
rmode3 mode3_s mode3 50
rmode4 mode4_s mode4 50
rmode5 mode5_s mode5 50
rmode6 mode6_s mode6 50
rmode7 mode7_s mode7 50

.save v(out) i(vsup) v(vsrc) v(vdd) v(vss) v(estore) v(ready) v(xtop.drv_en)
+ v(xtop.sel0) v(xtop.sel1) v(xtop.sel2) v(xtop.sel3)
+ v(xtop.sel4) v(xtop.sel5) v(xtop.sel6) v(xtop.sel7)
+ v(xtop.xcore.d0_0) v(xtop.xcore.d0_1) v(xtop.xcore.d0_2) v(xtop.xcore.d0_3)
+ v(xtop.xcore.d1_0) v(xtop.xcore.d1_1) v(xtop.xcore.d1_2) v(xtop.xcore.d1_3)
+ v(xtop.xcore.d2_0) v(xtop.xcore.d2_1) v(xtop.xcore.d2_2) v(xtop.xcore.d2_3)

* Run 20 ns past the second drv_en edge
* Each code is then read over the same span after its enable (13.4 to 20 ns).
* The step and truncation tolerance are the core runs'.
.options trtol=15
.tran 10p 161.5n 0 15p

.control
set num_threads=1
run

* Write the waveforms for model/mode_change.py
let vload = v(out)
let isupply = -i(vsup)
let vsupply = v(vsrc)
let vddm = v(vdd)
let vssm = v(vss)
let estore = v(estore)
let ready = v(ready)
let drv_en = v(xtop.drv_en)
let sel0 = v(xtop.sel0)
let sel1 = v(xtop.sel1)
let sel2 = v(xtop.sel2)
let sel3 = v(xtop.sel3)
let sel4 = v(xtop.sel4)
let sel5 = v(xtop.sel5)
let sel6 = v(xtop.sel6)
let sel7 = v(xtop.sel7)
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
wrdata tones.dat vload isupply vsupply vddm vssm estore ready drv_en sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 d0_0 d0_1 d0_2 d0_3 d1_0 d1_1 d1_2 d1_3 d2_0 d2_1 d2_2 d2_3
.endc
.end
