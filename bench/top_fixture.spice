* Macro bench fixture

.include build/seq/txpa_seq.spice
.include design/txpa_array.spice
.include design/txpa_core.spice
.include design/txpa_top.spice
.include bench/combiner.spice
.include bench/package.spice
.options klu
.param tref=20n

* Supply through the package, from the deck's vsup
xpkg vsrc vdd vss vddc vssc estore txpa_package

.include bench/carrier.spice

* Reference clock and pd from 50 ohm sources with 1 ns edges
rref ref_s ref_clk 50
rpd pd_s pd 50

xtop vdd vss vddc vssc rf_inp rf_inn ref_clk pd mode0 mode1 mode2 mode3 mode4 mode5 mode6 mode7
+ txo0 txo1 txo2 rtn0 rtn1 rtn2 ready txpa_top
xcomb txo0 txo1 txo2 rtn0 rtn1 rtn2 out 0 txpa_combiner
