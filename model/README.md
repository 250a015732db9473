# Real-number model

`txpa_model.sv` is a real-number SystemVerilog model of the macro with its test load. It runs in
Icarus Verilog (`iverilog -g2012`) and makes its own 915 MHz time base. Each of the twelve bottom
plates is driven by a pull-up and a pull-down device, with the mux's delays and dead time between
their gates. Each gate is a state that its pre-driver moves along the characterised gate edge,
slow tail included, while the plate's own slew pulls it back through the final device's
gate-to-drain capacitance. The mux's delay and the pre-driver's edge both run slower while the
macro's supply stands below its nominal value, as the characterised cell's do. The devices follow tables of conductance and of current at half and
at the whole supply against gate drive, interpolated in their logarithm, so an edge stalls and
saturates as the final stage does and a device near its threshold loses current with its drain
voltage. The
plates carry their parasitic capacitance to the macro's vss and couple through the unit
capacitance to the top plate, which drives the combiner of `bench/combiner.spice` (coupled
primaries with their Q, the series secondaries, the tuning capacitor and 50 ohm). Each primary
closes on the macro's vss through its return strap, as the core's return pins do, so the banks'
carrier current flows in the macro's rails and its decoupling and not in the vss lead. The
secondaries return to the board's ground. The macro's rails reach the
supply through the leads and the source resistance of `bench/package.spice`, decoupled by the
core's 1 nF branch and the banks' own capacitance, so the rails bounce against the board as they
do in the transistor runs. The network is integrated with second-order backward differences and
a Newton iteration on the final-stage devices. Each plate, top plate and primary current is
eliminated into the secondary current and the two rails, so a step costs a 3 by 3 solve.

As a plant, the model follows `awake`, `div_rst_n`, `ret_rst_n`, `fc_en`, `drv_en` and `sel` as
the core does. The buffer's clocks start `buffer_settle_s` after `awake` rises, each reset passes
two flops on its own clock, the ring starts from reset, and `drv_en` passes two flops on the
falling edge of each bank's phase, so the banks start 3 to 7 ns after `drv_en`. A fall of `drv_en`
clears the first flop at once and reaches en_k on the next falling edge of ph_k, so every cell's
last pulse is whole and its plate is then held at vss. `awake` low clears both flops at once and
lets every plate float. The inputs are sampled at each carrier cycle's clk edge.

A cell at 2Fc/3 switches with fc but skips one pulse in three. Bank k skips the pulse that rises
while its ring stage is high, one carrier period after bank k-1's, the same step as the Fc/3
phases, so the three banks' Fc/3 and 2Fc/3 tones cancel in the series secondaries while Fc adds.
Every pulse that passes is whole, with fc's own edges and the mux and driver delays of an Fc
cell. The gated wave keeps two thirds of the carrier, so all cells at 2Fc/3 give about -3.5 dB
against all at Fc. fc must run (`fc_en` high) while any position selects Fc or 2Fc/3.

The network is not stepped while it is at rest with nothing queued. Once the plant's whole state
repeats from one Fc/3 period to the next (within a part in 10^6, and 1 fs for every pending edge)
with the inputs unchanged, the model replays the stored period's outputs instead of stepping.
The first cycle whose inputs differ restores the stored state of that cycle and steps on from
it. A testbench that needs every step can clear `replay_enable`, and a trace turns replay off.
Driven in the sequencer's order at FFFF with the typical parameters, the plant repeats about
50 ns after `drv_en` rises. Its first microsecond then takes 7.3 CPU seconds in Icarus and each
further microsecond about 1.9 seconds, against 132 seconds a microsecond stepped throughout.
These three figures were measured on the model of the fifth attempt below; the current
model takes about a quarter longer at a steady-state code and was not timed this way
again. The whole sequencer testbench, with this model as plant, takes about 80 CPU s.
After a change of `sel` and a fall of `drv_en` from a replayed period, every window's output
matched the stepped run within 1e-5 dB.

| port | direction | description |
|---|---|---|
| awake, div_rst_n, ret_rst_n, fc_en, drv_en | input | the sequencer's outputs |
| sel[7:0] | input | position p: the pair (sel[2p+1], sel[2p]) selects 01 Fc, 10 Fc/3, 11 2Fc/3, 00 off |
| pout_dbm | output | carrier power at the load over the last Fc/3 period, -200 when there is none |
| phase_err_deg | output | worst departure of the bank phase steps from 120 degrees at Fc/3, 0 when no bank runs Fc/3 |
| runt | output | high for a carrier period after a plate takes a pulse shorter than 40% of a period |

## Running one code

`make model-build` builds `build/model/txpa_model_run.vvp`. You run one steady-state code with

    vvp -n build/model/txpa_model_run.vvp +params=FILE +code=CCCC [+ampK=X] [+skewK_ps=X] [+trace=FILE]

CCCC gives positions 0 to 3 as F (Fc), T (Fc/3), G (2Fc/3) or 0 (off). `ampK` raises bank K's drive by that
fraction and `skewK_ps` delays bank K's Fc/3 phase. FILE holds "name = value" lines in SI units,
and without it the module's typical values stand. The harness releases every control at once,
waits for all three banks and six Fc/3 periods more, and prints the figures of the next two.

| figure | meaning |
|---|---|
| pout_dbm, pdc_mw, eff_pct | carrier power at the load, supply power at the source with the fixed blocks and the drivers' own energy, and their ratio |
| fc3_dbc, fc23_dbc, spur_dbc | the Fc/3 and 2Fc/3 tones at the load against the carrier, and the worse of the two |
| bank_fc3_dbc, bank_fc23_dbc | the same on the phasor sum of the three bank sources (the mean of each bank's plates) |
| src_fc3_dbc, src_fc23_dbc | the same on the banks' open-circuit switched sources |
| harm3_dbc, phase_err_deg, runts | the third carrier harmonic at the load, the phase error and the runts counted |
| primaryK_rms_ma | primary K's rms current over the two periods |
| primaryK_fc3_ma, primaryK_fc23_ma, primaryK_fc_ma, primaryK_fc43_ma, primaryK_fc53_ma | the rms of its components at Fc/3, 2Fc/3, Fc, 4Fc/3 and 5Fc/3 |
| txoK_max_v, txoK_min_v, txo_max_v, txo_min_v | the extremes of top plate K against the board over the two periods, and of all three |

A run exits non-zero on a bad argument, an unknown parameter or a failed run. A code takes 4 to 8
CPU seconds, most of it in the 20 ps steps of the network.

## Characterisation

Bench `model` of `signoff/txpa.toml` runs `model/characterise.py` at every corner. It simulates
four short block decks of `bench/model/` through the corner's header and netlist, writes the
parameters to `model.params` in its run folder, runs the model at FFFF, and then runs
`bench/peak.spice` with `tools/tones.py` exactly as bench peak does, with the extracted array.
It prints `error_db`, the two outputs beside each other and every parameter.

| deck | block and load | parameters |
|---|---|---|
| array_ac | extracted txpa_array, static and at Fc; the final stages' devices as drawn | r_up_ohm, r_down_ohm, c_unit_f, c_plate_f, c_top_f (with the core's wire load), c_rail_f, the device tables, miller_up and miller_down, the core's decoupling branch (c_decap_f, r_decap_ohm) and one return strap (r_return_ohm) |
| clock | txpa_div3 fed by txpa_inbuf from the carrier, awake from the operating point, loaded by the mux inputs | fc_rise_s, fc_fall_s, ph_rise0_s to ph_fall2_s, p_divider_w, the divider's clock load, fc's 10 to 90% edges for cell_timing |
| cell_timing | txpa_shsmux into txpa_driver with fc's edges from the clock deck, loaded by one unit and a quarter of a primary, beside a second mux driving the first cell of the extracted txpa_array with every plate held at mid-rail, and a third such pair on a supply 3% low; every mux output carries the core's wire to its array | from the held cell: mux_rise_s, mux_fall_s, dead_rise_s, dead_fall_s, the four gate edges (edge_up_on_2 to edge_down_off_98); from the cell on the low supply: stretch_up_on, stretch_up_off, stretch_down_on, stretch_down_off; from the loaded cell: e_mux_j, e_driver_j |
| buffer | txpa_inbuf from the carrier, loaded by the divider's clock charge | buffer_settle_s, clkb_lag_s, p_buffer_w |

The gate edges are taken from the held cell, so they carry no pull from the plate, and the model
adds that pull itself. Each edge is kept as the time at which it has gone 2, 10, 20 ... 90 and
98% of its way, counted from its 50% point, and the model follows it segment by segment from
wherever the gate stands. Past 98% the gate settles exponentially with the time constant of its
last tenth. The tail matters at ss_cold, where the PMOS conducts little below 70% of its drive.

The held cell is the first of a drawn array, because the layout's wiring slows the pre-drivers
unequally. At ss_cold it lengthens the rising dead time from 46 to 85 ps (92 ps in the transistor
peak run) and the delays from fc to the gates by 80 to 100 ps. The deck reaches the cell's final
gates through `txpa_array_probe`, a copy of the extracted txpa_array that `characterise.py`
writes with those two nodes as extra ports, so the bench needs the extracted array. The loaded
cell, which gives only the energies, stays on the schematic driver.

The mux's output stage is weak, so every mux of cell_timing drives its array through the core's
estimated wire (4 fF on each of pg and ng), which `characterise.py` reads from `txpa_core`. At
ss_hot the wires delay the held cell's gate edges by 13 to 27 ps.

The macro's supply moves with the carrier. In the transistor peak run at ss_hot it stands at
1.57 V while the PMOS turns off and at 1.65 V while it turns on, and the mux and pre-driver are
as slow at the low end as a 3% lower supply makes them. The held cell gives every delay on the
nominal supply, and the cell on the low supply gives each delay's stretch, the fraction by which
it lengthens per fraction of supply lost (1.3 to 1.7 at tt, 1.8 to 2.7 at ss_cold). Each queued
gate edge waits out its delay from the mux input edge that launched it at a pace of 1 + stretch
times the fraction by which the macro's supply stands below `vdd_v`, and the edge then moves at
the same pace. With the peak run's rails on the held cell, the turn-off of the PMOS and the
turn-on of the NMOS come 14 and 17 ps later and the other two edges within 1.2 ps. In the model
the stretch moves the first two by 10 and 9 ps and the other two 6 and 2 ps earlier.

The divider's delays count from the clock edges, so the clock deck feeds it from the buffer
itself. The buffer's clk rises in 79 ps (10 to 90%) at ss_hot, twice as slowly as the 50 ohm
sources did. The two clocks come from separate chains, so clkb rises about half a period after
clk whatever clk's duty, and the buffer deck gives that lag as `clkb_lag_s`. clk's own duty is
still moving at the end of the buffer deck (48.0% at 25 ns at ss_hot, against 50.1% in the peak
run), but the lag has settled within 5 ps of the peak run's.

The device tables hold, for each tenth of gate drive, the conductance at 50 mV and the current at
half and at the whole supply. Between the tenths each is interpolated in its logarithm, since the
current near threshold grows exponentially with the drive. The current limit of the model's
saturating conductance follows the drain voltage exponentially between the two supply points,
which stands for drain-induced barrier lowering. At ss_cold and 60% drive the PMOS carries
0.55 mA at half supply against 1.46 mA at the whole supply.

miller_up and miller_down are each final device's gate-to-drain capacitance over its whole gate
capacitance, both averaged over the swing by Simpson's rule (gate half on and the drain at 10, 50
and 90% of vdd, or the drain at mid-rail and the gate at 10, 50 and 90% drive). The pre-driver's
own output capacitance is not in the sum.

The leads and source resistance are read from `bench/package.spice`, and the coils, their
coupling and Q, the tuning capacitor and the load from the parameters and the load resistor of
`bench/combiner.spice`, so a change of either reaches the model at its next characterisation. The
characterisation fails if the combiner takes its coils' Q at another frequency than the carrier.
`enable_s` keeps its typical value, because the clock deck runs with `drv_en` low.

## Accuracy

Model and transistor peak output at each corner, from `signoff sim signoff/txpa.toml model --corner X`
runs of this model with the primaries on their return pins (transistor figures from the extracted
array, rest schematic):

| corner | model dBm | transistor dBm | error_db | model eff_pct | transistor eff_pct |
|---|---|---|---|---|---|
| tt | 16.277 | 16.363 | 0.086 | 44.2 | 42.6 |
| ss_hot | 14.279 | 14.578 | 0.299 | 40.1 | 39.1 |
| ss_cold | 14.217 | 14.268 | 0.051 | 40.8 | 39.1 |
| ff_hot | 17.251 | 17.303 | 0.052 | 39.2 | 39.8 |

Every corner is within the 0.5 dB of row model_peak. The worst is ss_hot, where the model reads
0.30 dB low. The efficiency reads 1.0 to 1.7 points high at tt and the ss corners (at ss_cold the
model draws 64.7 mW against 68.3 mW), and the drivers' own energy still comes from the loaded cell
on the schematic driver, which has none of the layout's wiring. With the return pins the carrier
current of the PMOS half-cycles closes through the core's decoupling, whose 0.4 ohm now counts in
both the model and the transistors: at tt the transistors draw 101.6 mW against 96.8 mW in the
clean-clone CI run at commit 5fba7c8, before the return pins.

With all cells at Fc/3 the model reads 19.46, 16.53 and 19.89% at tt, ss_hot and ss_cold against
18.80, 16.32 and 18.73% on the transistors (`signoff sim signoff/txpa.toml fc3 --corner X
--samples 0` on the circuit of commit 9fe9e75, extracted array), 0.2 to 1.2 points high.

The sixth attempt followed the waveforms of one bank cell at ss_cold (the model's trace against
the peak deck at the same corner, extracted array and the rest on the schematic, with the first
cell's final gates saved). Before it the model's gates reached full drive 30 to 120 ps before the
transistors' did, partway through an edge its devices carried up to twice the transistors'
current, fc reached the muxes with a 147 ps rising edge against the deck's 47 ps, and the held
cell's rising dead time was 46 ps against the transistors' 92 ps. Through the longer gap the
transistors' plate swings back (it peaks at 0.87 V and falls to 0.82 V before the PMOS
conducts), and the rest of its swing is switched hard. What the model still leaves out is the
rail bounce in the mux. The macro's vss rises by 0.28 V and its vdd by 0.27 V against the board
as the plates fall, while fc, from the quiet vddc domain, is crossing, so the mux sees fc late.
The falling dead time is 97 ps in the transistor run against 71 ps in the held cell on ideal
rails.

Each attempt so far, at tt and ss_cold:

| model | tt error_db | ss_cold error_db |
|---|---|---|
| instant switches at the gate's mid-point, fixed switch resistance, ideal supply | 0.256 | 1.273 |
| conductance ramped with the gate drive above an extrapolated threshold | 0.151 | 0.678 |
| device tables of conductance and saturation current against gate drive | 0.190 | 0.894 |
| the same with the package, the decoupling and the rails | 0.026 | 0.689 |
| gates as states: edges of a cell with its output held, and the plate's pull through the final devices' gate-to-drain capacitance | 0.008 | 0.626 |
| the held edges followed segment by segment with their tails, device tables interpolated in their logarithm with the current at half supply, and fc into the mux with the divider's own edges | 0.065 | 0.400 |
| the same with the held cell on the extracted array | 0.068 | 0.174 |
| the same with each primary closed on the macro's vss through its return strap, as the core now does | 0.086 | 0.051 |
| the mux and pre-driver slowed by the macro's supply as it dips, clkb's lag from the buffer, the divider deck fed by the buffer, the muxes loaded with the core's wires; 1.45 pF units, the new combiner and the 39-device mux | 0.116 | 0.220 |

The last two rows are on different circuits. With the 1.45 pF units and the new combiner the
model of the row before read 0.113, 0.504, 0.198 and 0.057 dB at tt, ss_hot, ss_cold and
ff_hot (clean-clone CI run at ee63f0a), 0.004 dB over the row's 0.5 dB at ss_hot, where the
model read 15.18 dBm against the transistors' 15.68 dBm: the mux and pre-driver slow down while the macro's supply dips at
each edge, which the held cell on its ideal rails did not show. With the supply stretch and
the buffer-fed clock the model read 0.119, 0.405, 0.364 and 0.060 dB on the old mux
(`signoff sim signoff/txpa.toml model` at commit 1b66c72), and 0.116, 0.357, 0.220 and
0.060 dB with the 39-device mux (`signoff run signoff/txpa.toml` at commit 7618461), and
0.116, 0.359, 0.218 and 0.058 dB with the 1.3 pF units (the same at commit 0c4a433).

## Combiner and bank sweep

`make -j3 combiner-sweep` characterises the model at tt, ss_hot and ss_cold (bench `model`, three
at once) and runs `model/combiner_sweep.py` on the three parameter files. It writes
`doc/combiner_sweep.csv`, whose first line names the runs and the commit, and
`doc/combiner_sweep.png`. The whole target took 106 CPU minutes and 36 minutes on three cores at
commit e25af3a, and it needs matplotlib for the plot.

Each candidate sets the unit capacitance (four units a bank), the primary inductance Lp, the
secondary inductance Ls and the tuning capacitor ctune. Every coil keeps its Q of 12 and the
coupling stays at 0.8, because both are properties of the transformers. Lp is resonant at 915 MHz
with four units at the MIM's nominal 2.0 fF/um2 (lp_ratio 1) or at its high 2.23 fF/um2, where
the ss corners sit (lp_ratio 0.9). Ls sets the resistance that each primary sees at Fc with the
secondary loop tuned (load_ohm, 25.4 ohm today), and ctune tunes 3 Ls at 915 MHz. A few
candidates detune Lp or ctune further. A smaller unit scales the characterised c_unit_f, and so
the extraction's excess inside each MIM. c_plate_f changes only by the unit's bottom plate, its
met3 area and edge over field with Magic's default coefficients (19.5 fF at 2.0 pF against 280 to
292 fF characterised), because the rest of it is the driver's drains and the wiring. c_top_f is
the top plate's route to its pin and does not change.

Every candidate runs FFFF, TTTT, GGGG and FFTT at the three corners. The chosen candidate and
today's combiner then run every composition of the four positions over F, G, T and 0 (35 codes).
The positions are identical, so a code's figures depend only on how many positions take each
letter. Both also run FFFF, TTTT and GGGG with the MIM at the kit's low and high values, and
with a final stage and pre-drivers 1.3 times wider, which is a what-if of the output stage and
not the circuit.

The targets hold on the transistors at the worst corner, and the sweep holds the model to them
with the margins that the model showed against the transistors with today's combiner:

| target | transistors | model |
|---|---|---|
| peak output, every corner | 15.0 dBm or more | 15.0 dBm or more, with no credit for reading 0.30 dB low at ss_hot |
| supply power at peak, tt | 130 mW or less | 122.6 mW or less (the transistors drew 6% more) |
| all-Fc/3 efficiency | 17% or more at every corner, and not below today's | 18.2% or more, and not below today's model figure at any corner |
| peak efficiency | 33% or more | 37% or more |
| all-2Fc/3 efficiency | | 33% or more at every corner |

### Choice

The unit is 1.3 pF (5.2 pF a bank), Lp 5.24 nH, Ls 2.58 nH and ctune 3.909 pF (candidate
u1.3_r16_lp0.9). Each primary is resonant with its bank at the MIM's high corner, so it is 10%
capacitive at tt, and sees 16 ohm at Fc with the secondary loop tuned.

It was chosen in two steps. The first sweep (model characterised on the array of 2.0 pF units
at commit e25af3a) chose 1.45 pF with Lp 4.69 nH, Ls 2.91 nH and ctune 3.466 pF: 15.03 dBm at
ss_cold, 119.4 mW at tt, 22.1% at Fc/3 and 41.3% at peak at worst, but 31.5% with all cells at
2Fc/3 at ss_hot, and no candidate then met 33% there without losing the peak. The model then
gained the supply stretch of the mux and pre-driver and was characterised on the 39-device mux
and the 1.45 pF array, and the sweep was run again, with its scaling taken from the drawn unit
(design notes). That sweep (characterised at commit 3ddcda5, script at 12566f0) read the
1.45 pF choice at 32.61% with all cells at 2Fc/3 at ss_hot, and put eight candidates above
every target. The 1.3 pF one keeps the 16 ohm load and the high-corner tuning:

| corner | code | pout dBm | eff % | pdc mW | primary rms mA | txo V |
|---|---|---|---|---|---|---|
| tt | FFFF | 17.51 | 48.5 | 116.1 | 35.8 | -2.24 to 2.37 |
| tt | TTTT | 8.18 | 26.0 | 25.3 | 16.4 | -1.44 to 1.49 |
| tt | GGGG | 14.09 | 39.3 | 65.1 | 29.3 | -2.52 to 2.34 |
| ss_hot | FFFF | 15.31 | 43.1 | 78.8 | 27.7 | -1.46 to 1.65 |
| ss_hot | TTTT | 6.74 | 23.1 | 20.4 | 14.9 | -1.18 to 1.28 |
| ss_hot | GGGG | 11.92 | 33.5 | 46.5 | 23.9 | -1.81 to 1.68 |
| ss_cold | FFFF | 15.04 | 42.4 | 75.2 | 27.1 | -1.47 to 1.65 |
| ss_cold | TTTT | 7.13 | 25.6 | 20.1 | 15.3 | -1.23 to 1.29 |
| ss_cold | GGGG | 11.78 | 34.8 | 43.3 | 23.3 | -2.02 to 1.63 |

Against 1.45 pF in the same sweep it gives 0.87 points more with all cells at 2Fc/3 at ss_hot
(33.48 against 32.61%) and 0.3 points more at Fc/3 there, for 0.06 dB less peak output at
ss_cold (15.04 against 15.10 dBm), and its primaries carry 9.6 mA rms at Fc/3 with all cells
at Fc/3 against 10.7 mA. Today's combiner of 2.0 pF units and 3.8 nH primaries reads 14.17 dBm
at ss_cold, 17.4% at Fc/3 and 26.0% at 2Fc/3 at ss_hot in that sweep. A lower load raises
the output and the supply power together, and 13 ohm misses the supply target at tt.

The sweep on the 1.3 pF array (`model/combiner_sweep.py` with the arguments of `make
combiner-sweep` but seven model runs at once, characterised at commit 0c4a433,
`doc/combiner_sweep.csv`) reads the choice within 0.01 dB and 0.1 points of the sweep that chose
it: 15.04 dBm at ss_cold, 116.2 mW at tt, 23.1% at Fc/3 and 33.47% with all cells at 2Fc/3 at
ss_hot at worst (34.78% at ss_cold, 39.34% at tt), so every model target is met. The model
reads efficiency 0.4 to 1.8 points above the transistors at peak, which the 33% allows for.

With the MIM at the kit's low value the choice gives 14.82 dBm at ss_cold and 31.9% with all
cells at 2Fc/3 at ss_hot, because its Lp is tuned to the high value; that crossing (slow devices
with a low MIM) lies outside the locked corners. With the final stage and its pre-drivers 1.3
times wider it would give 15.57 dBm at ss_cold and 34.8% at 2Fc/3 at ss_hot, but 126.7 mW at
tt; that stage is a what-if of the model and not the circuit.
