# Real-number model

`txpa_model.sv` is a real-number SystemVerilog model of the macro with its test load. It runs in
Icarus Verilog (`iverilog -g2012`) and makes its own 915 MHz time base. Each of the twelve bottom
plates is driven by a pull-up and a pull-down device, with the mux's delays and dead time between
their gates. Each gate is a state that its pre-driver moves along the characterised gate edge,
slow tail included, while the plate's own slew pulls it back through the final device's
gate-to-drain capacitance. The devices follow tables of conductance and of current at half and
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
| clock | txpa_div3 from 50 ohm clocks, loaded by the mux inputs | fc_rise_s, fc_fall_s, ph_rise0_s to ph_fall2_s, p_divider_w, the divider's clock load, fc's 10 to 90% edges for cell_timing |
| cell_timing | txpa_shsmux into txpa_driver with fc's edges from the clock deck, loaded by one unit and a quarter of a primary, beside a second mux driving the first cell of the extracted txpa_array with every plate held at mid-rail | from the held cell: mux_rise_s, mux_fall_s, dead_rise_s, dead_fall_s, the four gate edges (edge_up_on_2 to edge_down_off_98); from the loaded cell: e_mux_j, e_driver_j |
| buffer | txpa_inbuf from the carrier, loaded by the divider's clock charge | buffer_settle_s, clk_duty, p_buffer_w |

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
