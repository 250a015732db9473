* Core bench measurement

.control
set num_threads=1
run
* Check the clocks before div_rst_n
* The divider is released at 5.41 ns only if clk and clkb already have 45 to 55% duty
* over the two carrier periods before it.
let vmid = (v(vddc) + v(vssc))/2
let clk_high = v(xcore.clk) gt vmid
let clkb_high = v(xcore.clkb) gt vmid
meas tran clk_duty avg clk_high from=3.207104n to=5.392896n
meas tran clkb_duty avg clkb_high from=3.207104n to=5.392896n
let clk_duty_pct = 100*clk_duty
let clkb_duty_pct = 100*clkb_duty
print clk_duty_pct clkb_duty_pct
if (clk_duty lt 0.45) or (clk_duty gt 0.55) or (clkb_duty lt 0.45) or (clkb_duty gt 0.55)
  echo "core bench: clk or clkb duty outside 45 to 55% before div_rst_n"
  quit 1
end

* Write the waveforms for tools/tones.py
let vload = v(out)
let isupply = -i(vsup)
let vsupply = v(vsrc)
let vddm = v(vdd)
let vssm = v(vss)
let estore = v(estore)
let d0_0 = v(xcore.d0_0)
let d0_1 = v(xcore.d0_1)
let d0_2 = v(xcore.d0_2)
let d0_3 = v(xcore.d0_3)
let d1_0 = v(xcore.d1_0)
let d1_1 = v(xcore.d1_1)
let d1_2 = v(xcore.d1_2)
let d1_3 = v(xcore.d1_3)
let d2_0 = v(xcore.d2_0)
let d2_1 = v(xcore.d2_1)
let d2_2 = v(xcore.d2_2)
let d2_3 = v(xcore.d2_3)
let txo0 = v(txo0)
let txo1 = v(txo1)
let txo2 = v(txo2)
set wr_singlescale
set wr_vecnames
wrdata tones.dat vload isupply vsupply vddm vssm estore d0_0 d0_1 d0_2 d0_3 d1_0 d1_1 d1_2 d1_3 d2_0 d2_1 d2_2 d2_3 txo0 txo1 txo2
.endc
