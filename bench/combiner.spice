* Three-way series transformer combiner

* Each primary (3.8 nH) resonates with its 8 pF bank at 915 MHz. Every coil has a
* series resistance of omega L / 12 (Q of 12 at Fc). The three secondaries are in
* series with the tuning capacitor and the 50 ohm load, so each primary sees 25 ohm.
* Each primary closes on its own return pin (rtn), which the macro joins to its
* vss beside the bank, so the banks' carrier current stays off the vss lead. The
* two bond wires of a primary count in its inductance. The secondaries return to
* the board's ground (gnd).
.subckt txpa_combiner txo0 txo1 txo2 rtn0 rtn1 rtn2 out gnd
.param lp=3.8n ls=6.2n kc=0.8 qcoil=12 fcar=915e6 ctune=1.64p
.param rp={2*3.14159265*fcar*lp/qcoil} rs={2*3.14159265*fcar*ls/qcoil}

* Primaries
lp0 txo0 p0 {lp}
rp0 p0 rtn0 {rp}
lp1 txo1 p1 {lp}
rp1 p1 rtn1 {rp}
lp2 txo2 p2 {lp}
rp2 p2 rtn2 {rp}

* Secondaries in series
ls0 gnd s0 {ls}
rs0 s0 s0b {rs}
ls1 s0b s1 {ls}
rs1 s1 s1b {rs}
ls2 s1b s2 {ls}
rs2 s2 s2b {rs}
k0 lp0 ls0 {kc}
k1 lp1 ls1 {kc}
k2 lp2 ls2 {kc}

* Tuning capacitor and load
ctune s2b out {ctune}
rload out gnd 50
.ends txpa_combiner
