* Package and board supply

* vdd and vss each reach the macro through two bond wires in parallel, and so
* do vddc and vssc, the clock path's own pins on the same supply. The board
* decouples the supply at the pins, and supply power is taken at the source
* (vsup in the deck), ahead of the regulator's 0.05 ohm.
.subckt txpa_package vsrc vdd vss vddc vssc
rreg vsrc vboard 0.05

* Board decoupling at the pins
cboard vboard cb 10n
rboard cb cbl 0.02
lboard cbl 0 0.3n

* Bond wires
lvdd vboard vdd_w 0.5n
rvdd vdd_w vdd 0.05
lvss 0 vss_w 0.5n
rvss vss_w vss 0.05
lvddc vboard vddc_w 0.5n
rvddc vddc_w vddc 0.05
lvssc 0 vssc_w 0.5n
rvssc vssc_w vssc 0.05
.ends txpa_package
