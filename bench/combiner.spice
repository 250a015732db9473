* Three-way series transformer combiner

* Each primary (5.24 nH) resonates at 915 MHz with its 5.2 pF bank at the MIM's
* high corner, so at nominal MIM it is 10% capacitive. Every coil has a series
* resistance of omega L / 12 (Q of 12 at Fc). The three secondaries (2.58 nH) are in
* series with the tuning capacitor and the 50 ohm load, so each primary sees 16 ohm.
* The model's sweep chose these with the bank (make combiner-sweep).
* Each primary closes on its own return pin (rtn), which the macro joins to its
* vss beside the bank, so the banks' carrier current stays off the vss lead. The
* two bond wires of a primary count in its inductance. The secondaries return to
* the board's ground (gnd).
.param combiner_lp=5.24n combiner_ls=2.58n combiner_k=0.8 combiner_q=12 combiner_ctune=3.909p
.param combiner_f=915e6

.subckt txpa_combiner txo0 txo1 txo2 rtn0 rtn1 rtn2 out gnd
.param rp={2*3.14159265*combiner_f*combiner_lp/combiner_q} rs={2*3.14159265*combiner_f*combiner_ls/combiner_q}

* Primaries
lp0 txo0 p0 {combiner_lp}
rp0 p0 rtn0 {rp}
lp1 txo1 p1 {combiner_lp}
rp1 p1 rtn1 {rp}
lp2 txo2 p2 {combiner_lp}
rp2 p2 rtn2 {rp}

* Secondaries in series
ls0 gnd s0 {combiner_ls}
rs0 s0 s0b {rs}
ls1 s0b s1 {combiner_ls}
rs1 s1 s1b {rs}
ls2 s1b s2 {combiner_ls}
rs2 s2 s2b {rs}
k0 lp0 ls0 {combiner_k}
k1 lp1 ls1 {combiner_k}
k2 lp2 ls2 {combiner_k}

* Tuning capacitor and load
ctune s2b out {combiner_ctune}
rload out gnd 50
.ends txpa_combiner

* One transformer of the combiner as one bank sees it
* When the three banks drive alike, each secondary carries the load current
* against a third of the load and three times the tuning capacitor.
.subckt txpa_combiner_bank txo rtn out gnd
.param rp={2*3.14159265*combiner_f*combiner_lp/combiner_q} rs={2*3.14159265*combiner_f*combiner_ls/combiner_q}
lpri txo pmid {combiner_lp}
rpri pmid rtn {rp}
lsec gnd smid {combiner_ls}
rsec smid sout {rs}
kcomb lpri lsec {combiner_k}
ctune sout out {3*combiner_ctune}
rload out gnd {50/3}
.ends txpa_combiner_bank
