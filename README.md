# daybreak_txpa

daybreak_txpa is a hard macro for a sub-GHz IoT radio: a three-way, phase-interleaved,
subharmonic-switching switched-capacitor power amplifier (SCPA) for 915 MHz on SKY130,
built from 1.8 V devices only. Three banks of four unit cells drive the three primaries
of an off-chip series transformer combiner into 50 ohm. Each cell switches the bottom
plate of its 1.3 pF MIM unit with the carrier (Fc), with a 50%-duty square wave at Fc/3,
or holds it at vss. The third harmonic of the Fc/3 wave is the carrier at one third of
full amplitude, so a cell at Fc/3 gives 9.5 dB of back-off without touching the supply
or the load. Bank k's Fc/3 wave starts one carrier period after bank k-1's, so the Fc/3
and 2Fc/3 tones of the three banks cancel in the combiner while Fc adds in phase. The
technique follows Zhang and Chen, A Watt-Level Phase-Interleaved Multi-Subharmonic
Switching Digital Power Amplifier, Sections II.B and II.C. Its datasheet is
`doc/datasheet.md`.

```
 rf_inp/rf_inn --> txpa_inbuf --clk, clkb--> txpa_div3 --fc, ph0..2, en0..2--+
                        ^                        ^                            |
                        | awake    div_rst_n, ret_rst_n, fc_en, drv_en        v
 ref_clk, pd,  --> txpa_seq --sel[7:0], div_rst_n (hold) -----> 12 x txpa_shsmux
 mode[7:0]         (standard cells) --bleed-----------------+       | pg, ng
       buffer, divider and sequencer on vddc/vssc          v       v
                                  3 x txpa_array = 4 x txpa_driver + txpa_capbank
                                  (drawn, on vdd/vss)               | txo0..2, rtn0..2
                                                                    v
                          combiner (test load, off the macro): three transformers,
                          each primary from txo_k to rtn_k, secondaries in series
                          with a tuning capacitor into 50 ohm
```

## Results

The table below lists every row of the sign-off configuration with its worst value
over the corners and mismatch samples of one run. Rows that are not met are also
listed, with their reason, in `signoff/pending`.

<!-- results: begin -->
Written by tools/results.py from the clean-clone run of CI=true bash .ci/run at commit 2d58a04, held to two cores; verdicts of that run: txpa: SIGNOFF OPEN; txpa_array: SIGNOFF PASS.
'view' is the netlist that signoff simulated for the row. The whole-circuit benches simulate the
extracted bank array in all three bank positions with every other block on the schematic, the
block benches are on the schematic, and array_pout is the extracted array alone. model_peak
compares the model with the extracted whole circuit, model_sfdr the model with closed forms, and
the seq rows come from the sequencer's RTL, its gate netlist and its routed layout.
'where' is the corner, with the mismatch sample where samples were drawn.

| row | figure | limit | worst | where | view | runs | status |
|---|---|---|---|---|---|---|---|
| pout_peak | peak.pout_dbm | >= 14 | 15.26 dBm | ss_cold | extracted txpa_array, rest schematic | 4 | pass |
| eff_peak | peak.eff_pct | >= 25 | 41.34 % | ss_cold | extracted txpa_array, rest schematic | 4 | pass |
| pdc_peak | peak.pdc_mw | <= 160 | 123.9 mW | tt | extracted txpa_array, rest schematic | 1 | pass |
| eff_fc3 | fc3.eff_pct | >= 15 | 22.95 % | ss_hot | extracted txpa_array, rest schematic | 4 | pass |
| eff_fc3_stretch (stretch) | fc3.eff_pct | >= 22 | 22.95 % | ss_hot | extracted txpa_array, rest schematic | 4 | printed |
| spur_fc3 | fc3.spur_dbc | <= -30 | -39.47 dBc | ss_cold sample 3 | extracted txpa_array, rest schematic | 20 | pass |
| spur_mixed | mixed.spur_dbc | <= -30 | -43.52 dBc | ss_cold sample 3 | extracted txpa_array, rest schematic | 20 | pass |
| spur_fc3_stretch (stretch) | fc3.spur_dbc | <= -40 | -39.47 dBc | ss_cold sample 3 | extracted txpa_array, rest schematic | 20 | printed |
| spur_mixed_stretch (stretch) | mixed.spur_dbc | <= -40 | -43.52 dBc | ss_cold sample 3 | extracted txpa_array, rest schematic | 20 | printed |
| wake | wake.wake_ns | <= 250 | 92.9 ns | ss_cold | extracted txpa_array, rest schematic | 4 | pass |
| pd_current | pd.idd_ua | <= 20 | 5.175 uA | ff_hot | extracted txpa_array, rest schematic | 1 | pass |
| function_tt | wake.pout_dbm | >= 10 | 14.2 dBm | tt | extracted txpa_array, rest schematic | 1 | pass |
| function | wake.pout_dbm | >= 10 | 12.33 dBm | ss_cold | extracted txpa_array, rest schematic | 4 | pass |
| inbuf_start | inbuf_start.settle_ns | <= 40 | 16.39 ns | ss_hot | schematic | 4 | pass |
| inbuf_loop | inbuf_loop.pm_deg | >= 60 | 88.68 deg | ss_cold | schematic | 4 | pass |
| model_peak | model.error_db | <= 0.5 | 0.359 dB | ss_hot | model against extracted txpa_array, rest schematic | 4 | pass |
| model_sfdr | sfdr.error_db | <= 0.5 | 0.0151 dB | tt | model | 1 | pass |
| seq_bench | seq_bench.failures | <= 0 | 0 | tt | RTL, model as plant | 1 | pass |
| seq_reset | seq_reset.unknown_outputs | <= 0 | 0 | tt | gate netlist | 1 | pass |
| seq_setup | seq_flow.setup_slack_ns | >= 0 | 11.24 ns | tt | routed layout | 1 | pass |
| seq_hold | seq_flow.hold_slack_ns | >= 0 | 0.147 ns | tt | routed layout | 1 | pass |
| seq_route | seq_flow.route_violations | <= 0 | 0 | tt | routed layout | 1 | pass |
| pout_goal | peak.pout_dbm | >= 15 | 15.26 dBm | ss_cold | extracted txpa_array, rest schematic | 4 | pass |
| eff_peak_goal | peak.eff_pct | >= 33 | 41.34 % | ss_cold | extracted txpa_array, rest schematic | 4 | pass |
| pdc_peak_goal | peak.pdc_mw | <= 130 | 123.9 mW | tt | extracted txpa_array, rest schematic | 1 | pass |
| eff_fc3_goal | fc3.eff_pct | >= 17 | 22.95 % | ss_hot | extracted txpa_array, rest schematic | 4 | pass |
| bank_fc3 | fc3.bank_dbc | <= -30 | -33.45 dBc | ss_cold sample 3 | extracted txpa_array, rest schematic | 20 | pass |
| bank_mixed | mixed.bank_dbc | <= -30 | -37.8 dBc | ss_cold sample 2 | extracted txpa_array, rest schematic | 20 | pass |
| h3_fc3 | fc3.h3_ratio | >= 0.3 and <= 0.36 | 0.3333 | tt | extracted txpa_array, rest schematic | 4 | pass |
| h3_wake | wake.h3_ratio | >= 0.3 and <= 0.36 | 0.3332 | tt | extracted txpa_array, rest schematic | 4 | pass |
| pd_noclk | wake.awake_off_v | <= 0.1 | 0.002602 V | ff_hot | extracted txpa_array, rest schematic | 4 | pass |
| pd_order | wake.pd_order_ns | >= 2 | 3.498 ns | ff_hot | extracted txpa_array, rest schematic | 4 | pass |
| pd_powerup | pd_ramp.awake_end_v | <= 0.1 | 0.003676 V | ff_hot | extracted txpa_array, rest schematic | 4 | pass |
| h3_mixed | mixed.h3_ratio | >= 0.3 and <= 0.36 | 0.3218 | ss_cold sample 2 | extracted txpa_array, rest schematic | 20 | pass |
| swing_fc3 | fc3.past_v | <= 0.2 | 0.2313 V | ss_cold | extracted txpa_array, rest schematic | 4 | open, in signoff/pending |
| swing_mixed | mixed.past_v | <= 0.2 | 0.18 V | ff_hot sample 4 | extracted txpa_array, rest schematic | 20 | pass |
| turnon_mixed | mixed.turnon_past_v | <= 0.3 | 0.4764 V | tt sample 4 | extracted txpa_array, rest schematic | 20 | open, in signoff/pending |
| turnon_wake | wake.turnon_past_v | <= 0.3 | 0.2856 V | ss_cold | extracted txpa_array, rest schematic | 4 | pass |
| turnon_peak | peak.turnon_past_v | <= 0.3 | 0.4737 V | ss_cold | extracted txpa_array, rest schematic | 4 | open, in signoff/pending |
| turnon_fc3 | fc3.turnon_past_v | <= 0.3 | 0.7527 V | ss_cold sample 3 | extracted txpa_array, rest schematic | 20 | open, in signoff/pending |
| burst | wake.burst_v | <= 0.1 | 0.03562 V | tt | extracted txpa_array, rest schematic | 4 | pass |
| ripple_peak | peak.ripple_mv | <= 100 | 81.66 mV | ss_hot | extracted txpa_array, rest schematic | 4 | pass |
| phase_step | div3_phase.phase_step_ps | <= 2 | 0.881 ps | ss_hot | schematic | 4 | pass |
| shsmux_dead_rise | shsmux_deadtime.dead_rise_ps | >= 10 | 18.06 ps | ff_hot | schematic | 4 | pass |
| shsmux_dead_fall | shsmux_deadtime.dead_fall_ps | >= 10 | 24.74 ps | ff_hot | schematic | 4 | pass |
| array_pout | array.pout_dbm | >= 9.23 | 11.3 dBm | ss_hot | extracted | 4 | pass |

CPU seconds of one run of each bench against its budget, from doc/cputime.csv, which says
which rows tools/cputime.py wrote and which were measured by hand. The runs column counts
the bench's runs in one CI run.

| bench | runs | budget s a run | CPU s at tt | CPU s at ss_hot |
|---|---|---|---|---|
| peak | 4 | 105 | 115 | 106 |
| fc3 | 24 | 100 | 112 | 103 |
| mixed | 20 | 105 | 113 | 108 |
| wake | 4 | 520 | 677 | 642 |
| pd | 1 | 60 | 59 | 57 |
| pd_ramp | 4 | 60 | 65 | 57 |
| inbuf_start | 4 | 70 | 73 | 66 |
| inbuf_loop | 4 | 3 | 3 | 3 |
| div3_phase | 8 | 35 | 36 | 34 |
| array | 4 | 16 | 16 | 16 |
| shsmux_deadtime | 8 | 10 | 7.7 | 9.3 |
| model | 4 | 150 | 150 | 136 |
| sfdr | 1 | 60 | 55 |  |
| seq_bench | 2 | 50 | 79 |  |
| seq_reset | 1 | 5 | 2 |  |
| seq_flow | 1 | 115 | 110 |  |
<!-- results: end -->

The peak output with the extracted array is 15.26 dBm at ss_cold, 1.26 dB above the
specification's 14 dBm and above the project's 15 dBm (row pout_goal), and the Fc/3
efficiency 22.95% at ss_hot, 7.95 points above its 15% (the clean-clone CI run at
commit c37d949). The spur and bank rows are judged on five mismatch samples at each corner, and the fc3 bench also runs once
without mismatch. At peak the third carrier harmonic reaches the load 12.9 to 40.6 dB
below the carrier over the corners (harm3_dbc of the peak bench), because the combiner
passes 3Fc. The radio's harmonic filter is outside this IP.

Four project rows are not met, all on the excursion of the bottom plates past the
macro's rails: 0.231 V in steady state with all cells at Fc/3 (swing_fc3, ss_cold), and
in the first periods after the enable 0.474 V at peak and 0.753 V with all cells at
Fc/3 (turnon_peak and turnon_fc3, at ss_cold) and 0.476 V in the mixed code
(turnon_mixed, tt sample 4). The plates float through the dead time while the primaries' current flows the
wrong way, until a drain junction clamps them. Four attempts on swing_fc3 and three on
the turn-on rows are recorded in the design notes, among them a turn-on ramp that met
the row on the bench and is not built for its CPU time, and the rows stay in
`signoff/pending`. After pd the plates also go 0.17 to 0.53 V past the macro's rails
(off_past_v of the wake-up bench, 0.53 V at ff_hot) while the held NMOS carries the
primaries' ring-down current; no row holds it, and it too is listed in
`signoff/pending`.

## CPU time

The clean-clone run of `bash .ci/run` at commit c37d949, both configurations included,
took 92.6 CPU minutes (5,558 s user and system, `/usr/bin/time`) and 47.7 minutes
with the whole run held to two cores (`taskset -c 0,1`, so that signoff runs two
simulations at a time, as on CI's 2-core machines), against the 125 CPU minutes that
leave room for the 2Fc/3 mode's bench within the project's 150. The same commit on all
eight cores took 137.5 CPU minutes (8,250 s) and 20.9 minutes: with eight simulations at
once each one takes more CPU time, as a bench's runs here have before (repeats differed
by up to 30% on a shared machine, design notes), so the 2-core figure is the one that
CI's machines see; the earlier rows of the table below were measured on eight cores.
Later eight-core runs of the same circuits (commits ed0f828 and de883da, records and
documents only) took 120.0 and 128.1 CPU minutes, so the eight-core figure moves by more
than 10% from run to run. Those runs agree in every figure but four of the wake-up bench.
The clean-clone run at commit 9f52752, held to two cores in the same way, took 113.5
CPU minutes (6,811 s) and 58.2 minutes, both configurations included, against 92.6 at
c37d949, though its circuits differ from c37d949's only in the rounded extraction below;
a run at 6851983 on two cores took 112.8 CPU minutes for `signoff/txpa.toml` alone, and
the one at 2d58a04 that made the results above (documents only since 9f52752, with the
same figures) took 107.4 CPU minutes (6,444 s) and 55.1 minutes. So the two-core figure too moves by about a fifth between runs here, and
113.5, the highest of the three, is the one taken as CI's now.
Magic's extraction of the array differed between runs in the seventh digit of a few
capacitances, and the wake-up run's turn-on followed it: turnon_wake read 0.2854,
0.2856, 0.2929 and 0.3032 V in the runs at c37d949 (eight and two cores), de883da and
6851983 (two cores, where it failed its 0.3 V), and burst 35.7, 35.7, 35.3 and 35.3 mV.
The merged extraction now writes wiring capacitance to four significant digits, and
repeats (design notes). A model bench
run alone at tt took 113 CPU s, against 105 s at commit 91f6f6b before the model's
supply stretch.

Since commit 5fba7c8 the core runs release the divider, its retimers and `drv_en` one
carrier period sooner and end at 32.11 ns, the power-down runs take trtol 50,
div3_phase caps its step at 7 ps, the wake-up run steps at up to 80 ps until 60 ns
and 20 ps after it, and the mux has 39 devices instead of 42. The return straps, the
bleed devices, the burst measurement, the model's cell on a low supply and the txo
prints were added. The clean-clone run at ee63f0a took 119.8 CPU minutes on eight cores,
with other simulations on the machine, for `signoff/txpa.toml` alone, which failed there
on model_peak before `signoff/txpa_array.toml` ran.

| step | what changed | CI CPU minutes |
|---|---|---|
| commit 1008374 | 44 ns core runs with a 10 ps cap, 205 ns wake-up run | 249 (txpa only) |
| commit 61d9940 | core runs: 15 ps cap with trtol 15, carrier without breakpoints, divider released at 6.5 ns, two Fc/3 periods ending at 33.2 ns, supply power less the stored-energy change; power-down runs set by the truncation error; wake-up: buffer biased on pd's release, BUF removed, run to 151 ns | 151.5 |
| commit 553a375 | wake-up: retimers released with the ring and `drv_en` one cycle later, run to 128 ns | 138.0 |
| commit a065059 | the model, the SFDR check, the sequencer's benches and flow, the mux rows and two faults added; wake-up capped at 20 ps and run to 124 ns; sequencer remapped for area | 144.2 |
| commit 5fba7c8 | the macro decks share one fixture, the same circuits | 144.1 |
| commit ee63f0a | return pins, bleed, new combiner and 1.45 pF unit, core release one period sooner, the power-down and div3_phase steps, the wake-up step bound | 119.8 (txpa only) |
| commit c37d949 | the 39-device mux, the model's supply stretch, 1.3 pF units | 92.6 on two cores, 137.5 on eight |
| commit 9f52752 | the merged extraction rounded to four significant digits, the same circuits | 113.5 on two cores |

Each bench's runs and CPU budget are in `doc/cpubudget.csv`, whose budgets were set
against the 150-minute limit and have not been revised for 125, and `doc/cputime.csv`
holds one run of each at tt and ss_hot from commit 553a375, with the benches added
since measured by hand and every clean-clone run since. The 48 core runs take about
half the time, the four wake-up runs about a quarter and the model bench about a
fifteenth. What is left to cut is work in each step: every device is evaluated at
every step of about 13 ps, the twelve muxes are 468 of the core's devices and the
divider's enable retimers another 144, and the sequencer adds 814 transistors to each
wake-up and power-down run.

## Accuracy of the shortened runs

CI's time was cut by changing the runs, never the corners, samples or rows:

- The carrier is the same 100 ps trapezoid, written as a clipped triangle in a B
  source. A repeating PWL's corners are breakpoints, and ngspice restarts its step at a
  tenth of its size at each of them, four times a carrier period.
- The core runs cap the step at 15 ps, below the mux's shortest dead time (18 ps at
  ff_hot), with a truncation-error tolerance (trtol) of 15 instead of 7, so that the
  cap sets the step. They release the divider at 5.41 ns, once the buffer's clocks have
  settled (clkb's duty at ss_cold is 54 to 55% at 2 ns and at most 54.1% over the check
  at 3.2 to 5.4 ns, against the bench's 55% guard), and read two Fc/3 periods ending at
  32.11 ns, which begin 7.5 to 9 ns after the last bank starts.
- Supply power is still taken at the source, less the change over the window of the
  energy stored in the board's decoupling and the package leads. The board's 10 nF
  rings with its own inductance at about 92 MHz for tens of nanoseconds after each
  turn-on, and without that term the 44 ns runs read the efficiency up to 0.2 points
  low.
- The power-down runs let the truncation error set the step, capped at 200 ps; nothing
  switches there but the carrier at the input pins.
- The wake-up run follows the sequencer, which now wakes in 91 to 93 ns instead of 151
  to 154 ns (design notes), and reads two Fc/3 periods before pd.
- The wake-up run now ends at 124 ns and is capped at 20 ps. Against the 15 ps cap at
  tt, ss_cold and ff_hot (commit c46d869's design), every figure that a row of the
  wake-up bench holds moved within its bound (output 0.008 dB, efficiency 0.07 points,
  h3_ratio 0.0003, excursions 11 mV, wake-up time and pd_order not at all), and its
  printed spurs, all under -55 dBc, moved by up to 7 dB. A 17 ps cap in the core runs
  moved the bank residue of mixed at ss_cold sample 1 from -46.3 to -49.9 dBc, and a
  20 ps cap in inbuf_start moved its settling time by two carrier periods, so neither
  is used.
- The power-down runs take trtol 50 instead of 15, which rejects fewer steps. In the
  wake-up run trtol 50 moved a resolved bank residue by 12 dB, so it keeps 15.
  `doc/cpu_cuts.csv` and the design notes hold every cut that was measured.

Each change was compared at tt and at the worst corner and sample of the last CI run,
against bounds of 0.2 dB for power and for spurs above -45 dBc, 1 dB below -45 dBc,
0.3 points of efficiency, 2 ns of wake-up, 0.005 of h3_ratio and 20 mV of excursion.
The reference is the same netlist and stimulus run to 60 ns and read over its last six
Fc/3 periods ("settled"), because the 44 ns runs were not settled themselves.
`doc/run_length.csv` (written by `tools/runtable.py`) holds every figure of the 44 ns
runs at commit c078906 ("before", from separate `signoff sim` runs), of the clean-clone
CI run at 553a375 ("after") and of the settled runs, for fc3 at tt and ss_hot and mixed
at ss_cold and ff_hot with samples 1 and 2, and peak at tt and ss_cold. The step-cap
comparisons made before the array was drawn are kept in `doc/step_cap.csv`.

| case | figure | before | after | settled |
|---|---|---|---|---|
| fc3, ss_hot, sample 1 (worst spur_fc3 and bank_fc3) | spur_dbc | -36.10 | -35.84 | -35.76 |
| | bank_dbc | -36.14 | -36.48 | -36.39 |
| fc3, ss_hot (worst eff_fc3) | eff_pct | 16.15 | 16.27 | 16.30 |
| fc3, tt, sample 1 | spur_dbc | -44.48 | -43.82 | -42.48 |
| | bank_dbc | -40.54 | -41.82 | -40.78 |
| peak, ss_cold (worst pout_peak) | pout_dbm | 14.07 (CI run of 1008374) | 14.083 | 14.091 |
| peak, tt | eff_pct | 44.02 | 44.59 | 44.34 |
| mixed, ss_cold, sample 1 (worst turnon_mixed) | turnon_past_v | 0.393 | 0.390 | 0.390 |
| mixed, ff_hot, sample 1 | past_v | 0.280 | 0.268 | 0.268 |
| | eff_pct | 28.64 | 28.84 | 28.68 |

Every figure of the new runs is within its bound of the settled one except the spur and
bank residue at tt sample 1 (-42.5 and -40.8 dBc settled), 1.3 and 1.0 dB off against
0.2 dB, which the 44 ns runs read 2.0 and 0.2 dB off. At tt these small residues also
moved by 1.4 dB with reltol 2e-3 instead of 1e-3, so they carry about 1 dB of numerical
uncertainty in any window. Spur and bank figures below -50 dBc move by several dB with
the window in either run and are not resolved; none is within 15 dB of its limit. Two
other cuts were measured and not used: a 20 ps cap at 1.8 and 1.62 V (dead time 28 and
41 ps there) moved the peak efficiency at ss_cold by 0.33 points and the worst spur by
0.36 dB, and reltol 2e-3 moved the tt spurs by 1.4 dB. In the wake-up run at tt and
ss_cold the output moved by 0.003 and 0.007 dB, h3_ratio by at most 0.0001 and the
turn-on excursion by at most 0.0008 V against the run at commit c078906, and the
wake-up time by the sequencer's change.

## Supply and decoupling

Every bench of the macro feeds it from `bench/package.spice`: a source with 0.05 ohm of
regulator resistance, 10 nF of board decoupling at the pins, and two bond wires in
parallel in each of vdd, vss, vddc and vssc (0.5 nH and 0.05 ohm a lead). Supply power
is taken at the source, less the change over the analysis window of the energy stored
in the board's decoupling and the leads, which the package model gives as a voltage. The block benches in `bench/blocks/`, `inbuf_start` and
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
identical in shape and surroundings, with dummies at the ends. The bank is 265.96 um by
64.79 um (17,232 um2). Each driver also carries the 2 um by 1 um bleed NMOS beside its
final NMOS, its gate on a met1 rail along the lower edge. `make layout` draws it, extracts it with capacitance only and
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
cells drive the primary's 16 ohm through 3.11 ohm instead of 3.0 ohm, and the peak
output falls by about 0.05 dB. This too is a hand estimate. Each met5 strap carries one
unit's current, 4.6 mA mean and 11.4 mA peak when the supply drew 97 mW at tt; with the
125 mW of today's combiner that scales to about 6 mA mean and 15 mA peak, about
1.5 mA/um against the kit's 10.2 mA/um (hand estimates).

Magic's extraction adds about 29 fF of met4-over-met3 capacitance inside each 17.91 um MIM
half on top of the cap_mim_m3_1 model (28.9 fF on a lone half drawn by `layout/mim_lone.tcl`),
so every extracted run counts the bank about 4.5% high. `layout/strip_mim.py` writes the
extraction with that coupling taken off, and the array bench runs both and prints
pout_nomim_dbm beside array_pout (see `signoff/pending`, where the tool item stays open).

The three phase routes from the divider to the muxes are not drawn yet. They carry an
equal 25 fF estimate in `txpa_core`, and a 20 fF difference moves a phase by about 9 ps,
about -35 dBc, so they must be drawn matched when the macro is drawn.

## Power budget

The plan's first-cut budget against block figures measured on the schematic at tt
(1.8 V, 27 C) with `signoff sim` runs of the block benches. The whole-circuit figures
are in the results table above.

| item | budget | measured | from |
|---|---|---|---|
| mux, one cell at Fc | | 0.258 mW | driver_fc (one bank, two cells at Fc, two at Fc/3) |
| input buffer | | 1.00 mW | inbuf_start |
| divider, with the enable retimers | | 1.23 mW | inbuf_start |
| buffer, divider and twelve muxes | 4 mW | 5.3 mW | the three above |
| power-down current at ff_hot | 20 uA | see pd_current above | pd bench |

The mux figure is from `signoff sim signoff/txpa.toml driver_fc --corner tt` at commits
7618461 and 0c4a433 (the same 0.258 mW with either unit), the buffer and divider figures
(pbuf_mw and pdiv_mw of inbuf_start at tt) from the two-core clean-clone run at c37d949.
The fixed blocks are 1.3 mW over their first-cut share. The mux was redrawn
with 39 devices instead of 42 and draws 0.258 mW a cell at Fc against 0.364 (design
notes); the rest of the 4 mW would leave about 0.15 mW a mux, and the 2Fc/3 mode gives
every mux a third input, so it stays open until that mux is drawn. The mux dead time
spans 18.1 to 71.8 ps over the corners against 30 to 60 ps (rising and falling gaps of
28.1 and 38.9 ps at tt, 47.4 and 71.8 at ss_hot, 30.0 and 62.6 at ss_cold, 18.1 and 24.7
at ff_hot), and the driver's Fc duty at the plate is 48.2 to 48.9% against 48 to 52%
(driver_fc at commit 0c4a433, with the 1.3 pF unit; 47.9 to 48.7% with 1.45 pF). A
gate-delay skew follows the ss-to-ff delay ratio of 2 to 3.5, which is wider than the
2:1 window, and an RC delay tried in its place was no better (design notes). The fixed
power and the dead time stay open in `signoff/pending`, and so does the duty, which the
crossed corners still miss (46.4% at sf_cold).

## Real-number model

`model/txpa_model.sv` is a real-number SystemVerilog model of the macro and its test
load, run in Icarus Verilog. Each bottom plate is a pull-up and a pull-down device,
with the gate edges, dead time and delays of the mux and driver, and the device tables
of the final stage, all from block simulations at the same corner. It couples through
the bank's unit capacitance to the combiner of `bench/combiner.spice`, behind the
package and the macro's decoupling, and it follows the sequencer's outputs as the core
does, so it is also the plant of the sequencer's testbench. `model/README.md` is its
guide, with every recorded attempt at its accuracy.

Bench `model` characterises it at every corner (`model/characterise.py` with the
decks in `bench/model/`, the extracted array included), runs it at peak and runs
`bench/peak.spice` at the same corner, and row model_peak holds the difference of the
two peak outputs to 0.5 dB. Bench `sfdr` compares the model's Fc/3 residue of the
banks' switched sources with the closed-form SFDR of phase interleaving under
amplitude and phase mismatch (Zhang and Chen, Section II.C, eqs. (14) and (19), with
one bank in error and the phase error taken at Fc/3) from -60 to -20 dBc, for row
model_sfdr. The model reads the peak output 0.06 to 0.36 dB below the transistors
(0.359 dB at ss_hot) and the peak efficiency 0.4 to 1.8 points above them
(`doc/model_agreement.csv`, bench model at every corner at commit 0c4a433), and it is
within 0.015 dB of the closed forms over the grid (the clean-clone CI run at commit c37d949). Its enable delay is a typical value
(`signoff/pending`), and with the planted short-overlap fault it counts more crowbar
current than the transistors show (27.4 against 8.8 mW more at tt,
`doc/fault_shsmux_model.csv`). `make
model-records` writes the back-off curve over all 81 codes, the spur map against bank
mismatch, the agreement at every corner and that fault's shift of the model's figures.

## Sequencer verification

`tb/txpa_seq_tb.sv` runs the sequencer's RTL in Icarus with the model as its plant and
checks the wake-up order and time, pd in every state with ref_clk running and stopped,
a mode change in RUN (`sel` never changes within half a reference period of a
`drv_en` edge, and `ready` stays low through HOLD), the off codes 00 and 11 and
every one of the 256 mode values. `tb/txpa_seq_reset.sv` starts the synthesised gate
netlist with the kit's cell Verilog from random or unknown flop states and fails on any
unknown, floating or wrong output after pd. `flow/seq_flow.sh` takes the same gate
netlist through the stock OpenROAD flow for sky130hd on a 46 um square, with slow and
fast Liberty corners and a 5% derate, and prints the worst setup and hold slack and the
routing violations. The flow adds hold buffers on the mode inputs and the clock tree,
which the simulated netlist does not carry. In the CI run the testbench made 16,827
checks with no failure, the reset test found no unknown output in 200 starts, and the
routed sequencer has 11.26 ns of setup slack and 0.148 ns of hold slack at worst
with no routing violation. The planted one-cycle HOLD fails the testbench.

## Crossed corners

Each block's shortest bench was run once on the schematic, without mismatch, at eight
crossings that the specification's ranges allow beyond the locked corners: slow and
cold with fast passives, slow and hot with fast passives, fast at the low supply hot and
cold, fast and hot with slow passives, the two skewed processes cold at the low supply,
and slow and cold at the high supply (`make crossed`, `bench/crossed.toml`, recorded in
`doc/crossed_corners.csv`, at commit c37d949). Every block works at every crossing.
The input buffer settles in 8.7 to 16.4 ns with 87.8 degrees or more of loop phase
margin, the divider leaves its illegal states within two carrier periods and keeps its
phase steps within 1.01 ps, and the bank array gives 11.03 dBm or more against the
9.23 dBm of array_pout (11.02 dBm or more on the extraction without the coupling inside
each MIM). The plan's block targets missed here are the two that the driver and mux
already come near at the locked corners: the mux dead time reaches 67.3 ps on the falling gap with fast
passives at ss_hot and falls to 13.6 ps on the rising gap at ss_cold on the high
supply (16.9 ps at ff_hot with slow passives), and the driver's Fc duty, within 48 to
52% at the locked corners, spans 46.4 to 49.5% here (46.4% at sf_cold). Both stay open in `signoff/pending`, and no crossing is kept
as a row of its own.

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
and the datasheet's row table from the last `signoff run` of both configurations.

The records that are too long for CI have their own targets. The plots need matplotlib
(`python3 -m pip install matplotlib`), which CI does not install.

| command | what it records |
|---|---|
| `make mode-change` | the whole circuit at tt through a code change in RUN: `doc/mode_change.csv` and `.png` |
| `make model-records` | the model's back-off curve over all 81 codes at tt and ss_hot, its spur map against bank mismatch, its agreement with the transistors at every corner, and the mux fault's shift of the model's figures (`doc/model_*.csv`, `doc/fault_shsmux_model.csv` and their plots) |
| `make -j3 combiner-sweep` | the model's sweep of the unit capacitance, the primary and secondary inductance and the tuning capacitor at tt, ss_hot and ss_cold, and every code of the chosen and today's combiner (`doc/combiner_sweep.csv` and `.png`, see `model/README.md`) |
| `make plots LABEL="..."` | the datasheet's spectra and wake-up waveform from peak, fc3 and wake runs at tt (`doc/spectrum.png`, `doc/wake.png`) |
| `make seq-bench`, `make seq-reset`, `make seq-flow` | the sequencer's testbench, reset test and OpenROAD flow, as signoff runs them |

## Sign-off

The project needs `signoff`, the sign-off command installed on the machine (`signoff
help`). `signoff/txpa.toml` runs the benches in `bench/` at the corners of
`signoff/txpa.limits.toml` and holds each figure to its limit. `signoff/txpa_array.toml`
checks the drawn bank array: DRC, LVS, its extraction and row array_pout, with the
limits of `signoff/txpa_array.limits.toml`. Only a run whose last line reads SIGNOFF
PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list,
`signoff/pending`, which also names every part of the specification that is not built
yet and every figure that a record misses.

Four planted faults, each a patch in `tests/faults/` whose first lines say that it is a
deliberate test bug, must each be caught: a late divider phase (row phase_step at every
corner), a mux whose non-overlap delay is left out (row shsmux_dead_rise at every
corner; it also moves the model's dead time and efficiency,
`doc/fault_shsmux_model.csv`), a MIM half drawn small in the bank array (LVS against
the schematic) and a one-cycle HOLD in the sequencer (row seq_bench). In the CI runs at
a065059, 5fba7c8 and c37d949 each was caught.

## Ports of txpa_top

| port | direction | description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V, -40 to 85 C; the drivers and the muxes |
| vddc, vssc | supply | the same supply on its own pins, for the input buffer, the divider and the sequencer |
| rf_inp, rf_inn | input | differential 915 MHz carrier, AC-coupled inside |
| ref_clk | input | 50 MHz reference clock |
| pd | input | power-down, active high, asynchronous |
| mode[7:0] | input | mode[2p+1:2p] sets position p: 00 off, 01 Fc, 10 Fc/3, 11 off; synchronous to ref_clk |
| txo0, txo1, txo2 | output | bank outputs to the three primaries; they swing from -3.36 to +3.54 V against vss at peak at ff_hot (extracted array, clean-clone CI run at c37d949), so their pads need clamps that stay off in that range (datasheet, Pins) |
| rtn0, rtn1, rtn2 | return | the other end of each primary, joined on chip to the array's vss through a 20 um by 40 um met5 strap, so that each bank's RF current closes beside its txo pin and not through the macro's vss lead |
| ready | output | high while the drivers are enabled with the current code |

A code gives the carrier amplitude (n_Fc + n_Fc3/3)/4 of full scale. When pd falls,
`awake` rises at once and the input buffer settles while pd passes the sequencer's
two-flop synchroniser; the sequencer then releases the divider ring and its retimers
together, each synchronised on its own clock edge inside the divider, and raises
`drv_en` one reference cycle later: 80 ns after pd falls when pd falls 0.5 ns after a
ref_clk edge, as in the wake bench, and up to one reference cycle later at other
alignments, because the flops stay in reset until pd's release has passed the delay
chain. In power-down the bottom plates float up to vdd. From pd's release until the
divider runs, the sequencer's `bleed` output turns on a small NMOS (2 um by 1 um) on every
plate, which brings the twelve plates down over about 12 ns, slowly enough that the
series-resonant combiner hardly passes the step; the muxes' `hold` input, driven by
`div_rst_n`, keeps both final devices off until then, and the final NMOS takes each
plate as the divider starts. The
divider passes `drv_en` to each bank through two flops clocked on the falling edge of
that bank's Fc/3 phase, so every cell starts, and stops, with a whole pulse, one to two
Fc/3 periods after `drv_en` rises and within one period after it falls. pd clears
`drv_en` at once, and the rest of the sequencer through a delay chain of 22 cells, so
no reference clock is needed to power down and `awake` falls only after the last bank
has stopped and holds its bottom plates at vss. A mode change while transmitting holds
the drivers off for two reference cycles and loads the new code on the middle edge.
The sequencer's timing constraints let mode change from 1 to 5 ns after a rising edge
of ref_clk.

## Repository

| folder | contents |
|---|---|
| `design/` | xschem leaves with their symbols, and the SPICE levels above them (`txpa_array`, `txpa_core`, `txpa_top`) |
| `layout/` | the Magic script of the bank array, its extraction script, the finger merge and the make rules |
| `rtl/` | the wake-up sequencer in SystemVerilog and its synthesis script |
| `tb/` | the sequencer's self-checking testbench around the model, its reset test on the gate netlist and its smoke run, with their make rules |
| `flow/` | the script that takes the sequencer through the stock OpenROAD flow, with its constraints |
| `model/` | the real-number model and its run harness, the characterisation command, the SFDR check and the scripts of the model's records |
| `bench/` | ngspice decks of every row, the block benches in `bench/blocks/`, the model's block decks in `bench/model/`, the combiner, the package, the mode-change run and the crossed-corner configuration |
| `tools/` | `tones.py` (the measurement script), `seq2spice.py` (gate netlist to SPICE), `cputime.py`, `crossed.py`, `results.py`, `plots.py`, `layout_png.py` |
| `tests/` | tests of `tones.py` and of the model's scripts with their input files in `tests/cases/`, and the planted faults in `tests/faults/` |
| `signoff/` | the two configurations, the locked limits and the pending list |
| `doc/` | the datasheet, the design review table, the design notes, the CPU-time, crossed-corner, model and mode-change records, and the plots |
