* Package and board supply

* The board decouples the supply at the pins, and supply power is taken at the
* source (vsup in the deck), ahead of the regulator's 0.05 ohm.
.subckt txpa_board vsrc vboard
rreg vsrc vboard 0.05
cboard vboard cb 10n
rboard cb cbl 0.02
lboard cbl 0 0.3n
.ends txpa_board

* One pin pair, two bond wires in parallel in each lead
.subckt txpa_leads vboard vdd vss
lvdd vboard vdd_w 0.5n
rvdd vdd_w vdd 0.05
lvss 0 vss_w 0.5n
rvss vss_w vss 0.05
.ends txpa_leads

* The macro's two pin pairs on one supply
* vdd and vss feed the drivers and the muxes, vddc and vssc the clock path.
.subckt txpa_package vsrc vdd vss vddc vssc
xboard vsrc vboard txpa_board
xcore vboard vdd vss txpa_leads
xclock vboard vddc vssc txpa_leads
.ends txpa_package
