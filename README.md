# daybreak_txpa

daybreak_txpa is a hard macro for a sub-GHz IoT radio: a three-way, phase-interleaved,
subharmonic-switching switched-capacitor power amplifier (SCPA) for 915 MHz on SKY130,
built from 1.8 V devices only. Three banks of four unit cells drive the three primaries
of an off-chip series transformer combiner into 50 ohm. Each cell switches the bottom
plate of its 2.0 pF MIM unit with the carrier (Fc), with a 50%-duty square wave at Fc/3,
or holds it at vss. The third harmonic of the Fc/3 wave is the carrier at one third of
full amplitude, so a cell at Fc/3 gives 9.5 dB of back-off without touching the supply
or the load. Bank k's Fc/3 wave starts one carrier period after bank k-1's, so the Fc/3
and 2Fc/3 tones of the three banks cancel in the combiner while Fc adds in phase. The
technique follows Zhang and Chen, A Watt-Level Phase-Interleaved Multi-Subharmonic
Switching Digital Power Amplifier, Sections II.B and II.C.

```
 rf_inp/rf_inn --> txpa_inbuf --clk, clkb--> txpa_div3 --fc, ph0..2, en0..2--+
                        ^                        ^                            |
                        | awake    div_rst_n, ret_rst_n, fc_en, drv_en        v
 ref_clk, pd,  --> txpa_seq --sel[7:0], awake-----------------> 12 x txpa_shsmux
 mode[7:0]         (standard cells)                                 | pg, ng
       buffer, divider and sequencer on vddc/vssc                   v
                                  3 x txpa_array = 4 x txpa_driver + txpa_capbank
                                  (drawn, on vdd/vss)               | txo0, txo1, txo2
                                                                    v
                          combiner (test load, off the macro): three transformers,
                          secondaries in series with a tuning capacitor into 50 ohm
```

## Results

The table below lists every row of the sign-off configuration with its worst value
over the corners and mismatch samples of one run. Rows that are not met are also
listed, with their reason, in `signoff/pending`.

<!-- results: begin -->
Written by tools/results.py from the clean-clone run of bash .ci/run at commit 1008374 on 2026-12-20 for signoff/txpa.toml, and signoff/txpa_array.toml run alone in the same clone after it; verdicts of that run: txpa: SIGNOFF OPEN; txpa_array: SIGNOFF PASS.
'view' is the netlist that signoff simulated for the row. The whole-circuit benches simulate the
extracted bank array in all three bank positions with every other block on the schematic, the
block benches are on the schematic, and array_pout is the extracted array alone. No figure comes
from the model.
'where' is the corner, with the mismatch sample where samples were drawn.

| row | figure | limit | worst | where | view | runs | status |
|---|---|---|---|---|---|---|---|
| pout_peak | peak.pout_dbm | >= 14 | 14.07 dBm | ss_cold | extracted txpa_array, rest schematic | 4 | pass |
| eff_peak | peak.eff_pct | >= 25 | 37.97 % | ss_cold | extracted txpa_array, rest schematic | 4 | pass |
| pdc_peak | peak.pdc_mw | <= 160 | 98.19 mW | tt | extracted txpa_array, rest schematic | 1 | pass |
| eff_fc3 | fc3.eff_pct | >= 15 | 16.15 % | ss_hot | extracted txpa_array, rest schematic | 4 | pass |
| eff_fc3_stretch (stretch) | fc3.eff_pct | >= 22 | 16.15 % | ss_hot | extracted txpa_array, rest schematic | 4 | printed |
| spur_fc3 | fc3.spur_dbc | <= -30 | -36.1 dBc | ss_hot sample 1 | extracted txpa_array, rest schematic | 20 | pass |
| spur_mixed | mixed.spur_dbc | <= -30 | -47.19 dBc | ss_cold sample 3 | extracted txpa_array, rest schematic | 20 | pass |
| spur_fc3_stretch (stretch) | fc3.spur_dbc | <= -40 | -36.1 dBc | ss_hot sample 1 | extracted txpa_array, rest schematic | 20 | printed |
| spur_mixed_stretch (stretch) | mixed.spur_dbc | <= -40 | -47.19 dBc | ss_cold sample 3 | extracted txpa_array, rest schematic | 20 | printed |
| wake | wake.wake_ns | <= 250 | 154.1 ns | ss_cold | extracted txpa_array, rest schematic | 4 | pass |
| pd_current | pd.idd_ua | <= 20 | 5.946 uA | ff_hot | extracted txpa_array, rest schematic | 1 | pass |
| function_tt | wake.pout_dbm | >= 10 | 12.88 dBm | tt | extracted txpa_array, rest schematic | 1 | pass |
| function | wake.pout_dbm | >= 10 | 11.12 dBm | ss_cold | extracted txpa_array, rest schematic | 4 | pass |
| inbuf_start | inbuf_start.settle_ns | <= 40 | 17.49 ns | ss_hot | schematic | 4 | pass |
| inbuf_loop | inbuf_loop.pm_deg | >= 60 | 88.68 deg | ss_cold | schematic | 4 | pass |
| model_peak | model.error_db | <= 0.5 | not measured |  |  | 0 | open, in signoff/pending |
| model_sfdr | sfdr.error_db | <= 0.5 | not measured |  |  | 0 | open, in signoff/pending |
| seq_bench | seq_bench.failures | <= 0 | not measured |  |  | 0 | open, in signoff/pending |
| seq_reset | seq_reset.unknown_outputs | <= 0 | not measured |  |  | 0 | open, in signoff/pending |
| seq_setup | seq_flow.setup_slack_ns | >= 0 | not measured |  |  | 0 | open, in signoff/pending |
| seq_hold | seq_flow.hold_slack_ns | >= 0 | not measured |  |  | 0 | open, in signoff/pending |
| seq_route | seq_flow.route_violations | <= 0 | not measured |  |  | 0 | open, in signoff/pending |
| bank_fc3 | fc3.bank_dbc | <= -30 | -36.14 dBc | ss_hot sample 1 | extracted txpa_array, rest schematic | 20 | pass |
| bank_mixed | mixed.bank_dbc | <= -30 | -44.3 dBc | ss_cold sample 5 | extracted txpa_array, rest schematic | 20 | pass |
| h3_fc3 | fc3.h3_ratio | >= 0.3 and <= 0.36 | 0.333 | ff_hot | extracted txpa_array, rest schematic | 4 | pass |
| h3_wake | wake.h3_ratio | >= 0.3 and <= 0.36 | 0.333 | tt | extracted txpa_array, rest schematic | 4 | pass |
| pd_noclk | wake.awake_off_v | <= 0.1 | 0.001693 V | ff_hot | extracted txpa_array, rest schematic | 4 | pass |
| pd_order | wake.pd_order_ns | >= 2 | 3.94 ns | ff_hot | extracted txpa_array, rest schematic | 4 | pass |
| pd_powerup | pd_ramp.awake_end_v | <= 0.1 | 0.001868 V | ff_hot | extracted txpa_array, rest schematic | 4 | pass |
| h3_mixed | mixed.h3_ratio | >= 0.3 and <= 0.36 | 0.3332 | tt sample 4 | extracted txpa_array, rest schematic | 20 | pass |
| swing_fc3 | fc3.past_v | <= 0.2 | 0.599 V | ss_cold | extracted txpa_array, rest schematic | 4 | open, in signoff/pending |
| swing_mixed | mixed.past_v | <= 0.2 | 0.2801 V | ff_hot sample 1 | extracted txpa_array, rest schematic | 20 | open, in signoff/pending |
| turnon_mixed | mixed.turnon_past_v | <= 0.3 | 0.3929 V | ss_cold sample 1 | extracted txpa_array, rest schematic | 20 | open, in signoff/pending |
| turnon_wake | wake.turnon_past_v | <= 0.3 | 0.3353 V | ss_cold | extracted txpa_array, rest schematic | 4 | open, in signoff/pending |
| ripple_peak | peak.ripple_mv | <= 100 | 59.31 mV | ff_hot | extracted txpa_array, rest schematic | 4 | pass |
| phase_step | div3_phase.phase_step_ps | <= 2 | 0.856 ps | ss_hot | schematic | 4 | pass |
| array_pout | array.pout_dbm | >= 9.23 | 10.2 dBm | ss_hot | extracted | 4 | pass |

CPU seconds of one run of each bench against its budget, from doc/cputime.csv (written by
tools/cputime.py). The runs column counts the bench's runs in one CI run.

| bench | runs | budget s a run | CPU s at tt | CPU s at ss_hot |
|---|---|---|---|---|
| peak | 4 | 170 | 200 | 187 |
| fc3 | 20 | 170 | 195 | 189 |
| mixed | 20 | 170 | 200 | 194 |
| wake | 4 | 1150 | 1207 | 1162 |
| pd | 1 | 120 | 258 | 252 |
| pd_ramp | 4 | 120 | 247 | 241 |
| inbuf_start | 4 | 100 | 109 | 92 |
| inbuf_loop | 4 | 3 | 3 | 3 |
| div3_phase | 8 | 40 | 28 | 22 |
| array | 4 | 5 | 13 | 15 |
<!-- results: end -->

The peak output with the extracted array is 14.07 dBm at ss_cold, 0.07 dB above the
specification's 14 dBm, and the Fc/3 efficiency 16.15% at ss_hot, 1.15 points above its
15%. The spur and bank rows are judged on five mismatch samples at each corner, and the
fc3 bench also runs once without mismatch. At peak the third carrier harmonic reaches
the load 14 to 28 dB below the carrier over the corners (harm3_dbc of the peak bench),
because the combiner passes 3Fc. The radio's harmonic filter is outside this IP.

Four project rows are not met: the bottom plates go past the macro's rails by up to
0.60 V in steady state and 0.39 V after an enable (rows swing_fc3, swing_mixed,
turnon_mixed and turnon_wake). The runts after each enable are gone since the enable is
retimed; what is left is the overshoot of plates that float through the dead time or
follow the top plate through a held switch. Two attempts at the final stage's edges
failed (design notes), and the rows stay in `signoff/pending`. In the wake-up run the
plates also dip to between -0.37 and -0.50 V against the board for a few hundred
picoseconds after pd, while the held NMOS carries the primaries' ring-down current.
Against the macro's own rails that is 0.22 to 0.26 V (off_past_v), and no row holds it.

## CPU time

The clean-clone run of `bash .ci/run` at commit 1008374 took 249 CPU minutes
(14,924 s user and system, `/usr/bin/time`) and 38 minutes on 8 cores up to the end of
`signoff/txpa.toml`. That is over the 110 CPU minutes that were aimed at and over the
project's limit of 150, so a 2-core machine would need about two hours and would miss
CI's 120 minutes. The run then stopped at `signoff/txpa_array.toml` on a folder that a
leftover process of an earlier, aborted run in the same path had written; that
configuration was run alone in the same clone afterwards (results above). Each bench's runs
and CPU budget are in `doc/cpubudget.csv`, and `doc/cputime.csv` holds one run of each
at tt and ss_hot. Those were measured at commit 5492d4f while a whole CI run shared the
cores, so they read high, and the budgets there add up to more than the run itself.

The 24 fc3, 20 mixed and 4 peak runs take more than half of the time and the four wake-up
runs about a third. The carrier's edges set the step of every run, so what is left to
cut is work in each step: the twelve muxes are 504 of the core's 1,100 devices, and the
sequencer adds 880 transistors to each wake-up run.

## Accuracy of the shortened runs

CI's time was cut by changing the runs, never the corners, samples or rows. The wake-up
run ends at 205 ns instead of 230 ns, because the buffer now settles for two reference
cycles instead of three and the power-down checks read 10 to 20 ns after pd, and it
caps its step at 15 ps with a truncation-error tolerance (trtol) of 15 instead of 7.
The core benches run to 44 ns with a 10 ps cap, as before, because the retimed enable
starts the banks up to 7 ns after `drv_en`. Each change was compared with the 10 ps run
of the same netlist at tt and at the worst corner and sample of the last CI run, against
bounds of 0.2 dB for power and for spurs above -45 dBc, 1 dB below -45 dBc, 0.3 points
of efficiency, 2 ns of wake-up, 0.005 of h3_ratio and 20 mV of excursion. Every figure
is in `doc/step_cap.csv`, typed from direct ngspice runs of the decks with the bank
array on the schematic and before the clock path had its own supply pins.

| run | setting | result against 10 ps | CPU s |
|---|---|---|---|
| wake, tt | 15 ps, trtol 15 | every row's figure within its bound | 1108 against 1524 |
| mixed, tt | 20 ps | every figure within its bound | 156 against 169 |
| mixed, tt | 15 ps | every figure within its bound, bank_dbc by 0.95 dB at -55 dBc | 160 |
| mixed, tt | 15 ps, reltol 2e-3 | bank_dbc moved 1.3 dB at -55 dBc, outside | 117 |
| fc3, ss_hot sample 4 | 20 ps | every figure within its bound | |
| fc3, ss_hot sample 4 | 15 ps | spur_dbc moved 0.21 dB at -39 dBc, outside | 128 against 171 |
| peak, tt | 15 ps, reltol 2e-3 | eff_pct moved 0.31 points, outside | 117 |

In the wake-up run the lowest plate voltage of the whole record (vmin_v, printed only)
is taken in the power-down transient after pd, and it moved from -0.61 V to -0.39 V.
That extreme depends on the step in a 100 ps event, and no row holds it. The cap stays
below the shortest edge that a figure depends on, the 18 ps mux dead time at ff_hot,
so 20 ps is not used although it was within the bounds. The core runs' steps are set
by the carrier's edges through the truncation-error control, so a larger cap saved
only 5 to 15% there.

## Supply and decoupling

Every bench of the macro feeds it from `bench/package.spice`: a source with 0.05 ohm of
regulator resistance, 10 nF of board decoupling at the pins, and two bond wires in
parallel in each of vdd, vss, vddc and vssc (0.5 nH and 0.05 ohm a lead). Supply power
is taken at the source. The block benches in `bench/blocks/`, `inbuf_start` and
`inbuf_loop` feed their block from an ideal source, because a block alone has none of
the macro's decoupling.

The macro's own decoupling is 1 nF of MOS capacitance in `txpa_core` behind a 0.4 ohm
metal resistor, and about 8 pF a bank drawn beside the drivers in the array. The package
inductance and the 1 nF resonate near 160 MHz, below Fc/3, and the resistor holds the Q
near 2. Row ripple_peak holds the ripple on the macro's vdd against its vss to 100 mV.
The 1 nF is about 0.13 mm2 of thin-oxide MOS capacitance that is not drawn yet.

The clock path (buffer, divider and sequencer) has its own pins on the same supply,
with 150 pF behind 2 ohm, which puts its resonance near 410 MHz, between Fc/3 and 2Fc/3,
with a Q near 1.3. The drivers' current bounces the core's vss by about 0.3 V against
the board at every carrier edge, and with one pair of pins that bounce moved the
AC-coupled buffer's trip points and took the Fc duty to 38% at ss_cold. In the drawn
macro the clock path's substrate taps must stay apart from the array's, for example
with its NMOS in a deep n-well, because the substrate joins the two grounds.

MOS capacitors were first drawn under the MIM units too, 14.7 pF a bank. Their gates
sat under the bottom plates and added about 50 fF to each plate, which cost 0.7 points
of Fc/3 efficiency at ss_hot (14.73% against 15.41% extracted, in runs made before the
clock path had its own pins), so they were taken out.

## Drawn bank array

`layout/txpa_array.tcl` draws one bank with Magic's device generators: four drivers,
eight MIM halves with each bottom plate straight to its driver, the decoupling, the
vdd and vss straps, substrate taps and a guard ring around the final stages. The three
banks use the same cell, so they match by construction, and the four units are
identical in shape and surroundings, with dummies at the ends. The bank is 248.5 um by
69.1 um (17,170 um2). `make layout` draws it, extracts it with capacitance only and
merges each device's parallel fingers (`layout/merge_fingers.py`), because signoff's
own extraction gives one device for every finger and made a whole-circuit run three
times slower. `signoff/txpa_array.toml` holds DRC in Magic and KLayout, LVS against
`design/txpa_array.spice` and row array_pout on the extracted array alone, and every
row of `signoff/txpa.toml` simulates the extracted array in all three bank positions.

vdd and vss come up on met5 in four and five pieces along the lower edge, which the
level above must join. The extraction is capacitance only, so no run sees the straps'
resistance. By hand estimate each unit sees about 0.4 ohm on vdd and 0.5 ohm on vss
from its pins to its final stage, and every unit the same within 0.03 ohm. That adds
about 0.45 ohm to each cell's 12 ohm switch, half the time on each side, so the four
cells drive the primary's 25 ohm through 3.11 ohm instead of 3.0 ohm, and the peak
output falls by about 0.03 dB. This too is a hand estimate. Each met5 strap carries one
unit's current, 4.6 mA mean and 11.4 mA peak, 1.1 mA/um against the kit's 10.2 mA/um.

Magic's extraction adds about 44 fF of met4-over-met3 capacitance inside each MIM half
on top of the cap_mim_m3_1 model, so every extracted run counts the bank about 4.4% high
(see `signoff/pending`).

The three phase routes from the divider to the muxes are not drawn yet. They carry an
equal 25 fF estimate in `txpa_core`, and a 20 fF difference moves a phase by about 9 ps,
about -35 dBc, so they must be drawn matched when the macro is drawn.

## Power budget

The plan's first-cut budget against block figures measured on the schematic at tt
(1.8 V, 27 C) with `signoff sim` runs of the block benches. The whole-circuit figures
are in the results table above.

| item | budget | measured | from |
|---|---|---|---|
| mux, one cell at Fc | | 0.364 mW | driver_fc (one bank, two cells at Fc, two at Fc/3) |
| input buffer | | 1.00 mW | inbuf_start |
| divider, with the enable retimers | | 1.23 mW | inbuf_start |
| buffer, divider and twelve muxes | 4 mW | 6.6 mW | the three above |
| power-down current at ff_hot | 20 uA | see pd_current above | pd bench |

The fixed blocks are 2.6 mW over their first-cut share, most of it in the twelve muxes.
The mux dead time spans 18 to 75 ps over the corners against 30 to 60 ps (rising and
falling gaps of 27.9 and 40.0 ps at tt, 45.0 and 75.0 at ss_hot, 41.2 and 73.1 at
ss_cold, 18.1 and 23.0 at ff_hot), and the driver's Fc duty at the plate is 44.5 to
47.9% against 48 to 52%. A gate-delay skew follows the ss-to-ff delay ratio of 2 to
3.5, which is wider than the 2:1 window, and an RC delay tried in its place was no
better (design notes). These three budgets stay open in `signoff/pending`. The Fc/3
efficiency row is met with the extracted array, but with little margin at ss_hot, and
the mux is the first lever.

## Crossed corners

Each block's shortest bench was run once on the schematic, without mismatch, at eight
crossings that the specification's ranges allow beyond the locked corners: slow and
cold with fast passives, slow and hot with fast passives, fast at the low supply hot and
cold, fast and hot with slow passives, the two skewed processes cold at the low supply,
and slow and cold at the high supply (`make crossed`, `bench/crossed.toml`, recorded in
`doc/crossed_corners.csv`). Every block works at every crossing. The input buffer
settles in 8.7 to 16.4 ns with 87.8 degrees or more of loop phase margin, the divider
leaves its illegal states within two carrier periods and keeps its phase steps within
1.03 ps, and the bank array gives 10.14 dBm or more against the 9.23 dBm of
array_pout. Only the plan's block targets that the locked corners miss already are
missed here too: the mux dead time reaches 70.2 ps on the falling gap with fast
passives at ss and falls to 17.0 ps on the rising gap at ff with slow passives, and the
driver's Fc duty stays between 44.1 and 47.6%. Both stay open in `signoff/pending`, and
no crossing is kept as a row of its own.

## Getting started

You need the machine's EDA tools (xschem, ngspice, Yosys, Icarus Verilog) and the
SKY130 PDK under `$PDK_ROOT`. Two commands cover normal use:

| command | what it does |
|---|---|
| `make demo` | builds the netlists and the sequencer, then runs the whole circuit at tt (the wake-up bench with the sequencer acting, and the mixed-code core bench) and prints their figures |
| `make test` | what CI runs: builds everything from source, runs the sequencer smoke test and the measurement-script tests, then `signoff run` on each configuration in `signoff/` |

`make layout` draws and extracts the bank array, and `make layout-png` redraws
`doc/txpa_array.png`. `make cputime` reruns every bench of `doc/cpubudget.csv` at tt and
ss_hot and records its CPU time in `doc/cputime.csv`. `make crossed` runs each block's
shortest bench once at the crossed corners of `bench/crossed.toml` and records the
figures in `doc/crossed_corners.csv`. `make results LABEL="..."` writes the table above
from the last `signoff run` of both configurations.

## Sign-off

The project needs `signoff`, the sign-off command installed on the machine (`signoff
help`). `signoff/txpa.toml` runs the benches in `bench/` at the corners of
`signoff/txpa.limits.toml` and holds each figure to its limit. `signoff/txpa_array.toml`
checks the drawn bank array: DRC, LVS, its extraction and row array_pout, with the
limits of `signoff/txpa_array.limits.toml`. Only a run whose last line reads SIGNOFF
PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list,
`signoff/pending`, which also names every part of the specification that is not built
yet.

## Ports of txpa_top

| port | direction | description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V, -40 to 85 C; the drivers and the muxes |
| vddc, vssc | supply | the same supply on its own pins, for the input buffer, the divider and the sequencer |
| rf_inp, rf_inn | input | differential 915 MHz carrier, AC-coupled inside |
| ref_clk | input | 50 MHz reference clock |
| pd | input | power-down, active high, asynchronous |
| mode[7:0] | input | mode[2p+1:2p] sets position p: 00 off, 01 Fc, 10 Fc/3, 11 off; synchronous to ref_clk |
| txo0, txo1, txo2 | output | bank outputs to the three primaries; they swing about 2 V either side of vss, so their pads need clamps that stay off in that range |
| ready | output | high while the drivers are enabled with the current code |

A code gives the carrier amplitude (n_Fc + n_Fc3/3)/4 of full scale. When pd falls,
`awake` rises at once and the input buffer settles while pd passes the sequencer's
two-flop synchroniser; the sequencer then releases the divider ring and its retimers
together, each synchronised on its own clock edge inside the divider, and raises
`drv_en` one reference cycle later, 80 ns after pd falls at the worst alignment. The divider
retimes `drv_en` for each bank onto the falling edge of that bank's Fc/3 phase, so every
cell starts with a whole pulse, one to two Fc/3 periods later. pd clears `drv_en` at once, which holds every bottom plate at vss, and clears
the rest of the sequencer through a delay chain, so no reference clock is needed to
power down. A mode change while transmitting holds the drivers off for two reference
cycles and loads the new code on the middle edge.

## Repository

| folder | contents |
|---|---|
| `design/` | xschem leaves with their symbols, and the SPICE levels above them (`txpa_array`, `txpa_core`, `txpa_top`) |
| `layout/` | the Magic script of the bank array, its extraction script, the finger merge and the make rules |
| `rtl/` | the wake-up sequencer in SystemVerilog and its synthesis script |
| `tb/` | the sequencer's Icarus smoke run |
| `bench/` | ngspice decks of every row, the block benches in `bench/blocks/`, the combiner, the package and the crossed-corner configuration |
| `tools/` | `tones.py` (the measurement script), `seq2spice.py` (gate netlist to SPICE), `cputime.py`, `crossed.py`, `results.py`, `layout_png.py` |
| `tests/` | tests of `tones.py` with their input files in `tests/cases/`, and the planted faults in `tests/faults/` |
| `signoff/` | the two configurations, the locked limits and the pending list |
| `doc/` | the design review table, the design notes, the CPU-time and crossed-corner records and the layout picture |
