# daybreak_txpa datasheet

daybreak_txpa is a transmit power amplifier macro for a 915 MHz IoT radio on SKY130,
built from 1.8 V devices only. Three banks of four switched-capacitor cells drive the
three primaries of an off-chip series transformer combiner into a 50 ohm load. Each
cell switches the bottom plate of its 1.3 pF MIM unit with the carrier (Fc), with a
50%-duty square wave at Fc/3, or holds it at vss. The third harmonic of the Fc/3 wave
is the carrier at one third of full amplitude, so every code between full power and
off is made by selecting Fc, Fc/3 or off for each of four cell positions, without
touching the supply or the load. Bank k's Fc/3 wave starts one carrier period after
bank k-1's, so the Fc/3 and 2Fc/3 tones of the three banks cancel in the combiner
while the carrier adds in phase (Zhang and Chen, A Watt-Level Phase-Interleaved
Multi-Subharmonic Switching Digital Power Amplifier, Sections II.B and II.C).

A wake-up sequencer on the 50 MHz reference clock starts the input buffer, releases the
divide-by-three and enables the drivers, and a power-down pin stops everything but
leakage.

Every figure below says where it comes from: the model (the real-number SystemVerilog
model in `model/`), the schematic (xschem leaves simulated in ngspice with estimated
wire loads), or extracted (the drawn bank array from its Magic extraction in all three
bank positions, the other blocks on the schematic). The whole-circuit runs are
transistor level, with the sequencer's synthesised gate netlist as kit transistors.

## Pins

| pin | direction | description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V for the drivers and the muxes |
| vddc, vssc | supply | the same supply on separate pins for the input buffer, the divider and the sequencer |
| rf_inp, rf_inn | input | differential 915 MHz carrier from a 50 ohm source, 0.6 V peak to peak open circuit on each side, AC-coupled inside |
| ref_clk | input | 50 MHz reference clock |
| pd | input | power-down, active high, asynchronous |
| mode[7:0] | input | mode[2p+1:2p] sets position p: 00 off, 01 Fc, 10 Fc/3, 11 off; synchronous to ref_clk |
| txo0, txo1, txo2 | output | bank outputs to the three primaries |
| rtn0, rtn1, rtn2 | return | the other end of each primary, joined on chip to the array's vss through a 20 um by 40 um met5 strap |
| ready | output | high while the drivers run with the current code |

Each primary runs from txo_k to rtn_k, so its RF current closes beside its own pin and
not through the macro's vss lead. Every figure assumes the package of
`bench/package.spice` and `bench/combiner.spice`: each of txo_k and rtn_k is one bond
wire, both of them counted in the primary's 5.24 nH, and two bond wires in parallel in
each of vdd, vss, vddc and vssc (0.5 nH and 0.05 ohm a lead). At peak the macro's vss
moves by -0.036 to +0.046 V against the board at tt and by -0.029 to +0.050 V at
ff_hot (vss_min_v and vss_max_v of the peak bench).

The txo pins swing well either side of vss. Over the whole of each run, turn-on
included, at ff_hot (extracted array, rest schematic, mismatch samples included):

| mode | txo highest | txo lowest |
|---|---|---|
| all cells at Fc (peak) | +3.54 V | -3.36 V |
| all cells at Fc/3 (fc3) | +1.87 V | -2.00 V |
| two at Fc, two at Fc/3 (mixed) | +2.70 V | -2.61 V |

(txo_max_v and txo_min_v of the peak, fc3 and mixed benches in the clean-clone CI run at
commit c37d949; at tt +3.40 and -3.25 V at peak.) The 2Fc/3 mode
is not built yet, and its range is not given. A pad that carries txo must have clamps
that stay off over the whole range: an n+ diode to vss, for example, would conduct on
every cycle.

## Operating conditions

| condition | range |
|---|---|
| supply, vdd and vddc | 1.62 to 1.98 V |
| junction temperature | -40 to 85 C |
| carrier | 915 MHz, 100 ps edges |
| reference clock | 50 MHz |
| load | three-way series transformer combiner, coils with a Q of 12, into 50 ohm |

Sign-off covers four corners: tt (1.8 V, 27 C), ss_hot (1.62 V, 85 C), ss_cold
(1.62 V, -40 C) and ff_hot (1.98 V, 85 C), with the resistor and capacitor corners
that go with them, and five fixed-seed mismatch samples at each corner for the spur
rows.

## Performance

Every row of sign-off is listed with its worst figure over the corners and mismatch
samples, its margin to the limit and the view it was judged on: extracted (the drawn
array in every bank position, the rest on the schematic), schematic, model, or the
sequencer's RTL, gate netlist or routed layout.

<!-- rows: begin -->
Written by tools/results.py from the clean-clone run of CI=true bash .ci/run at commit 2d58a04, held to two cores.

| row | limit | worst | corner | margin | view | status |
|---|---|---|---|---|---|---|
| pout_peak | >= 14 dBm | 15.26 dBm | ss_cold | +1.26 dBm | extracted txpa_array, rest schematic | pass |
| eff_peak | >= 25 % | 41.34 % | ss_cold | +16.3 % | extracted txpa_array, rest schematic | pass |
| pdc_peak | <= 160 mW | 123.9 mW | tt | +36.1 mW | extracted txpa_array, rest schematic | pass |
| eff_fc3 | >= 15 % | 22.95 % | ss_hot | +7.95 % | extracted txpa_array, rest schematic | pass |
| eff_fc3_stretch (stretch) | >= 22 % | 22.95 % | ss_hot | +0.952 % | extracted txpa_array, rest schematic | printed |
| spur_fc3 | <= -30 dBc | -39.47 dBc | ss_cold sample 3 | +9.47 dBc | extracted txpa_array, rest schematic | pass |
| spur_mixed | <= -30 dBc | -43.52 dBc | ss_cold sample 3 | +13.5 dBc | extracted txpa_array, rest schematic | pass |
| spur_fc3_stretch (stretch) | <= -40 dBc | -39.47 dBc | ss_cold sample 3 | -0.533 dBc | extracted txpa_array, rest schematic | printed |
| spur_mixed_stretch (stretch) | <= -40 dBc | -43.52 dBc | ss_cold sample 3 | +3.52 dBc | extracted txpa_array, rest schematic | printed |
| wake | <= 250 ns | 92.9 ns | ss_cold | +157 ns | extracted txpa_array, rest schematic | pass |
| pd_current | <= 20 uA | 5.175 uA | ff_hot | +14.8 uA | extracted txpa_array, rest schematic | pass |
| function_tt | >= 10 dBm | 14.2 dBm | tt | +4.2 dBm | extracted txpa_array, rest schematic | pass |
| function | >= 10 dBm | 12.33 dBm | ss_cold | +2.33 dBm | extracted txpa_array, rest schematic | pass |
| inbuf_start | <= 40 ns | 16.39 ns | ss_hot | +23.6 ns | schematic | pass |
| inbuf_loop | >= 60 deg | 88.68 deg | ss_cold | +28.7 deg | schematic | pass |
| model_peak | <= 0.5 dB | 0.359 dB | ss_hot | +0.141 dB | model against extracted txpa_array, rest schematic | pass |
| model_sfdr | <= 0.5 dB | 0.0151 dB | tt | +0.485 dB | model | pass |
| seq_bench | <= 0  | 0 | tt | +0 | RTL, model as plant | pass |
| seq_reset | <= 0  | 0 | tt | +0 | gate netlist | pass |
| seq_setup | >= 0 ns | 11.24 ns | tt | +11.2 ns | routed layout | pass |
| seq_hold | >= 0 ns | 0.147 ns | tt | +0.147 ns | routed layout | pass |
| seq_route | <= 0  | 0 | tt | +0 | routed layout | pass |
| pout_goal | >= 15 dBm | 15.26 dBm | ss_cold | +0.257 dBm | extracted txpa_array, rest schematic | pass |
| eff_peak_goal | >= 33 % | 41.34 % | ss_cold | +8.34 % | extracted txpa_array, rest schematic | pass |
| pdc_peak_goal | <= 130 mW | 123.9 mW | tt | +6.06 mW | extracted txpa_array, rest schematic | pass |
| eff_fc3_goal | >= 17 % | 22.95 % | ss_hot | +5.95 % | extracted txpa_array, rest schematic | pass |
| bank_fc3 | <= -30 dBc | -33.45 dBc | ss_cold sample 3 | +3.45 dBc | extracted txpa_array, rest schematic | pass |
| bank_mixed | <= -30 dBc | -37.8 dBc | ss_cold sample 2 | +7.8 dBc | extracted txpa_array, rest schematic | pass |
| h3_fc3 | >= 0.3 and <= 0.36  | 0.3333 | tt | +0.0267 | extracted txpa_array, rest schematic | pass |
| h3_wake | >= 0.3 and <= 0.36  | 0.3332 | tt | +0.0268 | extracted txpa_array, rest schematic | pass |
| pd_noclk | <= 0.1 V | 0.002602 V | ff_hot | +0.0974 V | extracted txpa_array, rest schematic | pass |
| pd_order | >= 2 ns | 3.498 ns | ff_hot | +1.5 ns | extracted txpa_array, rest schematic | pass |
| pd_powerup | <= 0.1 V | 0.003676 V | ff_hot | +0.0963 V | extracted txpa_array, rest schematic | pass |
| h3_mixed | >= 0.3 and <= 0.36  | 0.3218 | ss_cold sample 2 | +0.0218 | extracted txpa_array, rest schematic | pass |
| swing_fc3 | <= 0.2 V | 0.2313 V | ss_cold | -0.0313 V | extracted txpa_array, rest schematic | open, in signoff/pending |
| swing_mixed | <= 0.2 V | 0.18 V | ff_hot sample 4 | +0.02 V | extracted txpa_array, rest schematic | pass |
| turnon_mixed | <= 0.3 V | 0.4764 V | tt sample 4 | -0.176 V | extracted txpa_array, rest schematic | open, in signoff/pending |
| turnon_wake | <= 0.3 V | 0.2856 V | ss_cold | +0.0144 V | extracted txpa_array, rest schematic | pass |
| turnon_peak | <= 0.3 V | 0.4737 V | ss_cold | -0.174 V | extracted txpa_array, rest schematic | open, in signoff/pending |
| turnon_fc3 | <= 0.3 V | 0.7527 V | ss_cold sample 3 | -0.453 V | extracted txpa_array, rest schematic | open, in signoff/pending |
| burst | <= 0.1 V | 0.03562 V | tt | +0.0644 V | extracted txpa_array, rest schematic | pass |
| ripple_peak | <= 100 mV | 81.66 mV | ss_hot | +18.3 mV | extracted txpa_array, rest schematic | pass |
| phase_step | <= 2 ps | 0.881 ps | ss_hot | +1.12 ps | schematic | pass |
| shsmux_dead_rise | >= 10 ps | 18.06 ps | ff_hot | +8.06 ps | schematic | pass |
| shsmux_dead_fall | >= 10 ps | 24.74 ps | ff_hot | +14.7 ps | schematic | pass |
| array_pout | >= 9.23 dBm | 11.3 dBm | ss_hot | +2.07 dBm | extracted | pass |
<!-- rows: end -->

Stretch rows gate nothing. A row marked open in signoff/pending is not met, and its
reason and best figure are given there.

## Output power and efficiency against code

A code gives the carrier amplitude (n_Fc + n_Fc3/3)/4 of full scale, where n_Fc and
n_Fc3 count the positions at Fc and at Fc/3. The 81 codes give eleven distinct
amplitudes from -21.6 dB to full scale. The curve below is the model's, over all 81
codes at tt and at ss_hot, the corner of the lowest Fc/3 efficiency, with the model's
parameters from its own characterisation at each corner. The line joins the best code
of each level. With all cells at Fc the model gives 48.6% at tt and 43.1% at ss_hot,
and with all cells at Fc/3 (-9.5 dB) 26.0% and 23.1%. Where codes share a level, the
Fc/3 code is the better one: at -9.5 dB one cell at Fc with one at Fc/3 gives 20.8% at
tt (`make model-records` at commit 0c4a433, `doc/model_backoff.csv`). The model reads
the peak efficiency 0.4 to 1.8 points above the transistors (43.1% against 42.3% at
ss_hot, `doc/model_agreement.csv`), so the rows above, from the transistors, are the
binding figures.

![Back-off efficiency](model_backoff.png)

## Spectrum and spurs

The spectra below are of the load voltage over the last two Fc/3 periods of the peak
and fc3 runs at tt (extracted array, rest schematic, `make plots` at commit 0c4a433). With all cells at Fc the only
tones are the carrier and its harmonics. The third harmonic reaches the load 12.9 dB
(ff_hot) to 40.6 dB (ss_cold) below the carrier, 14.3 dB at tt (harm3_dbc of the peak
bench, the clean-clone CI run at commit c37d949),
because the series combiner passes 3Fc; the radio's harmonic filter must take it off,
as it is outside this macro. With all cells at Fc/3 the Fc/3 and 2Fc/3 tones cancel in
the combiner, and the spur rows above give their worst level under mismatch. Lines at
odd multiples of Fc/6 are not tones of the circuit: the waveform repeats every Fc/3
period, and they show how far the two-period window is from that steady state.

![Output spectrum at tt](spectrum.png)

The Fc/3 and 2Fc/3 tones depend on how well the three banks match. The model gives
them against one bank's amplitude and phase error; at the bank sources they follow the
closed-form SFDR of phase interleaving (Zhang and Chen, Section II.C, eqs. (14) and
(19)) within 0.015 dB (row model_sfdr, the clean-clone CI run at commit c37d949). At the load the combiner takes about
29 dB off the Fc/3 tone of an amplitude error. The 2Fc/3 tone at the load stays near
-67 dBc for amplitude errors and rises to about -50 dBc for the larger phase errors,
above the sources' own 2Fc/3 tone, so at the load it is not set by the sources alone.
With small errors the model's own residue sets a floor near -57 dBc at the sources,
because its characterised divider delays differ from bank to bank; the SFDR check sets
them equal. A 1% amplitude error or a 5.2 ps delay of one bank (0.6 degrees at Fc/3)
gives about -40 dBc at the bank sources (`make model-records` at commit 0c4a433,
`doc/model_spur_map.csv`).

![Spur level against bank mismatch](model_spur_map.png)

## Wake-up, mode change and power-down

When pd falls, `awake` rises at once and biases the input buffer, which settles in
10.9 to 16.4 ns (row inbuf_start, schematic). The sequencer's flops stay in reset until
pd's release has passed the 22-cell delay chain; counting ref_clk edges from then, the
sequencer passes the release through two flops, releases the divider on the third edge
and raises `drv_en` on the fourth, and each bank starts on the second fall of its own
phase after that. The output is within 0.5 dB of its final level and the bank phases
within 5 degrees of 120 91.8 to 92.9 ns after pd's release (row wake, limit 250 ns),
with pd released 0.5 ns after a rising edge of ref_clk. A ref_clk edge that comes while
pd's release is still passing the chain is lost, so at other alignments the wake-up can
take up to one reference cycle (20 ns) longer. The
bottom plates, which float up to vdd in power-down, are brought down before the
drivers start: from pd's release until the divider runs, the sequencer's `bleed`
output turns on a 2 um by 1 um NMOS on every plate, which takes them down over about
12 ns, and the muxes' `hold` input keeps both final devices off until the divider is
released. The load's peak voltage from pd's release until `drv_en` rises is 32 to
36 mV over the four corners (row burst, limit 0.1 V), against 1.37 V at tt when one
edge of `awake` pulled all twelve plates down at once. The first periods after the
enable overshoot the macro's rails by up to 0.29 V (ss_cold, row turnon_wake), a
figure that moved between 0.285 and 0.303 V when a few extracted capacitances changed
in their seventh digit (design notes), so the row has no margin to speak of. With
all cells at Fc or all at Fc/3 the turn-on overshoot is larger, up to 0.47 and 0.75 V
at ss_cold (rows turnon_peak and turnon_fc3, open in signoff/pending). The figures of
this paragraph are from the clean-clone CI run at commit c37d949 (extracted
array, rest schematic). The plot shows the wake-up at tt with positions 0 and 1 at Fc
and 2 and 3 at Fc/3.

![Wake-up at tt](wake.png)

A mode change while transmitting drops `drv_en` and `ready` on the next ref_clk edge,
loads the new code one edge later and raises both one edge after that. Each bank stops and
starts on a fall of its own phase, so every cell begins and ends with a whole pulse.
The recorded change from positions 0 and 1 at Fc and 2 and 3 at Fc/3 to the reverse
(`make mode-change` at commit 0c4a433, tt, extracted array and the rest schematic) shows
no runt: the shortest pulse on any bottom plate is 506.7 ps, against 437 ps for 40% of
a carrier period. `ready` stays below 0.03 V through HOLD, `sel` moves 20.1 ns after
`drv_en` falls and 20.1 ns before it rises again, and the output is within 0.5 dB of its
new level 10.9 ns after `drv_en` rises (14.20 dBm before and after, as both codes give
the same amplitude). At ss_hot (`signoff sim signoff/txpa.toml mode_change --corner
ss_hot` at commit 0c4a433) the last pulse of bank 1's Fc cells before the stop is 408 ps,
and the first rising edge of a plate after each enable is not monotonic: the plate rises
to about 0.81 V through the dead time, falls back and only then rises with the PMOS, which
a half-supply threshold reads as pulses of 2 to 34 ps on 5 plates. Both stay open in
`signoff/pending`; the second is the turn-on overshoot of the rows above.

![Mode change at tt](mode_change.png)

pd clears `drv_en` at once. Each bank stops on the next fall of its phase, within
4 ns, and holds its bottom plates at vss while the primaries ring down, and the rest of
the sequencer follows through a 22-cell delay chain, so `awake` falls 3.5 to 6.0 ns
after the last bank has stopped (row pd_order) and no reference clock is needed to
power down. Nothing toggles in power-down: the sequencer's clock gate is closed, and
the buffer and divider are off. The supply current in power-down with the carrier and
ref_clk running is 5.2 uA at ff_hot (row pd_current, limit 20 uA). In power-down
the bottom plates float and charge towards vdd through the final PMOS leakage over some
hundreds of nanoseconds, which is why the bleed devices bring them down at the next
wake-up. Just
after pd, while the held NMOS carries the ring-down current, the plates go 0.17 to
0.53 V past the macro's rails (0.53 V at ff_hot, off_past_v of the wake-up bench in the
clean-clone CI run at commit c37d949), which no row holds and which stays open in `signoff/pending`.

## Supply

Every figure assumes the package model of `bench/package.spice`: the supply source
with 0.05 ohm of regulator resistance and 10 nF of board decoupling at the pins, and
two bond wires in parallel in each of vdd, vss, vddc and vssc (0.5 nH and 0.05 ohm a
lead), with each primary closing on its own rtn pin (Pins, above). The macro carries
1 nF of MOS decoupling on vdd behind a 0.4 ohm metal resistor, which puts the package
resonance near 160 MHz, below Fc/3, with a Q near 2, and 150 pF behind 2 ohm on the
clock path's vddc, near 410 MHz. About 8 pF a bank is drawn in the array. With the
return pins the carrier current of the PMOS half-cycles closes through that
decoupling, so the ripple of the macro's vdd against its vss at peak is 70 to 82 mV
over the corners, 82 mV at ss_hot (row ripple_peak, limit 100 mV; the clean-clone CI
run at commit c37d949). Supply
power is taken at the source, so the package loss is counted in every efficiency.

## Area

The drawn bank array is 265.96 um by 64.79 um (17,232 um2, figure area_um2 of
`signoff/txpa_array.toml`), and the macro holds three of them (51,700 um2). The rest of the macro is not drawn yet, and its area is an estimate:

| part | area, um2 | basis |
|---|---|---|
| three bank arrays | 51,700 | drawn |
| core decoupling, 1 nF | 130,000 | thin-oxide MOS capacitance, about 7.7 fF/um2 |
| clock-path decoupling, 150 pF | 19,500 | the same |
| twelve muxes | 1,900 | 468 devices |
| divider | 1,200 | 380 small devices |
| input buffer | 1,000 | two 16 um MIM coupling capacitors and the inverters |
| sequencer | 2,100 | the routed 46 um square of the OpenROAD flow |
| routing, phase routes and guard rings | 30,000 | about 15% of the above |
| macro | about 240,000 | 0.24 mm2 |

The decoupling takes about 60% of the area.

![The drawn bank array](txpa_array.png)

## Noise

ngspice has no periodic steady-state or periodic noise analysis, and its devices make no
noise in a transient run. No noise figure of the switched output is given here. Any
noise figure of this macro would be an estimate from a .noise analysis of one switching
state, and would say so.

## Figures and their runs

| plot | generator | run |
|---|---|---|
| model_backoff.png | model/backoff.py (`make model-records` at commit 0c4a433) | model, characterised by signoff sim signoff/txpa.toml model at tt and ss_hot at commit 0c4a433 |
| spectrum.png, wake.png | tools/plots.py (`make plots`) | signoff sim of peak, fc3 and wake at tt, commit 0c4a433, extracted array and the rest schematic |
| model_spur_map.png | model/spur_map.py (`make model-records` at commit 0c4a433) | model, characterised at tt at commit 0c4a433 |
| mode_change.png | model/mode_change.py (`make mode-change`) | signoff sim of mode_change at tt, commit 0c4a433, extracted array and the rest schematic |
| combiner_sweep.png | model/combiner_sweep.py (`make combiner-sweep`; the script at commit 0c4a433, run with seven model runs at once) | model, characterised at tt, ss_hot and ss_cold at commit 0c4a433 |
| txpa_array.png | tools/layout_png.py (`make layout-png`) | the drawn array, commit 0c4a433 |
