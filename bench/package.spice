* Package and board supply

* The board decouples the supply at the pins, and supply power is taken at the
* source (vsup in the deck), ahead of the regulator's 0.05 ohm.
* Each part also gives the energy stored in its own capacitance and inductance,
* in pJ, as a voltage (port e): tools/tones.py takes the change of that energy
* over its window off the power drawn from the source, so that the board's
* ring after turn-on does not count as power. The zero-volt sources only sense
* the inductor currents. Each term is squared as a product and clipped at
* 1 kV or 1 kA, because a gmin step of the operating point once passed
* 2e202 A through a lead and ngspice's power operator stopped the run.
.func sq(x) {min(abs(x), 1k)*min(abs(x), 1k)}

.subckt txpa_board vsrc vboard e
rreg vsrc vboard 0.05
cboard vboard cb 10n
rboard cb cbl 0.02
lboard cbl cbi 0.3n
vboardi cbi 0 0
be e 0 v = 1e12*(0.5*10n*sq(v(vboard,cb)) + 0.5*0.3n*sq(i(vboardi)))
.ends txpa_board

* One pin pair, two bond wires in parallel in each lead
.subckt txpa_leads vboard vdd vss e
lvdd vboard vdd_w 0.5n
vvddi vdd_w vdd_r 0
rvdd vdd_r vdd 0.05
lvss 0 vss_w 0.5n
vvssi vss_w vss_r 0
rvss vss_r vss 0.05
be e 0 v = 1e12*0.5*0.5n*(sq(i(vvddi)) + sq(i(vvssi)))
.ends txpa_leads

* The macro's two pin pairs on one supply
* vdd and vss feed the drivers and the muxes, vddc and vssc the clock path;
* estore is the energy stored in the board and both pin pairs, in pJ.
.subckt txpa_package vsrc vdd vss vddc vssc estore
xboard vsrc vboard eboard txpa_board
xcore vboard vdd vss ecore txpa_leads
xclock vboard vddc vssc eclock txpa_leads
be estore 0 v = v(eboard) + v(ecore) + v(eclock)
.ends txpa_package
