Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it,
working concrete cases by hand. A second reading of the plan added the power-down
cases P1 and P2. Each row gives the failing case, its severity, the fix, and the
bench or run that covers it now. A row whose cover is not built yet says so, and the
missing part is listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 26 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - All cells at Fc/3 at ss_hot after extraction. Harmonic currents were left out
       of the budget and a 10 to 12 ohm driver switches 1.2 to 1.5 pF, so the Fc/3
       efficiency lands between 13.5 and 16.5% against 15%.
     - high
     - Budget with the harmonic terms, drivers at most 2.5 mW at Fc, fixed blocks at
       most 4 mW, fc gated off by ``fc_en`` when no position selects Fc.
     - ``fc3`` bench at every corner (row eff_fc3); ``bench/blocks/driver_fc.spice``
       prints a driver's power and resistance at Fc; the README budget table holds
       measured figures.
   * - R2
     - One bank's phase arrives 20 ps late. The bank sources carry a -28 dBc Fc/3
       residue, the combiner takes 29 dB off it, and spur_fc3 still passes.
     - high
     - ``bank_dbc`` is taken on the phasor sum of the three bank sources (each the mean
       of its four driver outputs) and held to -30 dBc, worst of the samples. Driver
       outputs are ports of ``txpa_array``, so they stay probed after extraction.
     - ``fc3`` and ``mixed`` benches with five mismatch samples at every corner (rows
       bank_fc3, bank_mixed); ``tests/test_tones.py`` checks a 20 ps bank delay
       against the phasor result. The model's spur against bank mismatch is checked
       against the closed-form expressions on the banks' switched sources (row
       model_sfdr) and recorded at the load and the bank sources by
       ``make model-records``. The planted phase-skew fault
       (``tests/faults/div3_phase_late.patch``, one phase's output stage drawn at
       L = 0.18 um) is caught by row phase_step on the short divider bench at every
       corner.
   * - R3
     - pd while transmitting at ff_hot. If ``awake`` and ``drv_en`` fall together,
       both sides of every final stage open while each primary carries about 43 mA,
       and the driver outputs fly a diode drop past the rails.
     - medium
     - pd clears ``drv_en`` at once, and each bank stops on the next fall of its
       Fc/3 phase and holds its bottom plates at vss. ``awake`` and the divider
       resets follow through the power-down delay chain (22 cells), after the last
       bank has stopped.
     - ``wake`` bench asserts pd after RUN and prints vmax_v, vmin_v and pd_order_ns,
       from the last bank's enable to ``awake`` (row pd_order), at every corner.
   * - R4
     - ``ret_rst_n`` never released. The phases keep 1/3 duty, the Fc/3 cells give no
       carrier, and the mixed code still passes function_tt, wake and spur_mixed.
     - medium
     - ``h3_ratio`` per bank at one Fc/3 cell output, held to 0.30 to 0.36.
       ``tools/tones.py`` fails when a tone that it divides by or takes the phase of
       is more than 20 dB below the level that the code implies.
     - ``fc3``, ``mixed`` and ``wake`` benches (rows h3_fc3, h3_mixed, h3_wake);
       the absent-tone cases in ``tests/test_tones.py``.
   * - R5
     - A late or interrupted carrier leaves the divider ring in 000, 110 or 111. A
       plain one-hot ring never leaves it, and 110 inverts the Fc/3 carrier.
     - medium
     - Self-correcting ring (q0 takes NOR(q0, q1)) with dummy loads, and retimers that
       take D = q_k.
     - ``bench/blocks/div3_start.spice`` starts the divider from 000 and from 110 and
       prints the carrier periods to the correct sequence (1 and 2 at ss_hot in the
       last CPU-time run, and at all four corners in direct ngspice runs of the deck).
       It gates no row, so ``signoff run`` leaves it out; ``make cputime`` runs it at
       tt and ss_hot.
   * - R6
     - Power-down at ff_hot with ref_clk running. The pd synchroniser and its clock
       gate draw 3.3 to 5.3 uA from clock activity.
     - medium
     - The clock gate closes in OFF for every flop, synchroniser included, and opens
       on pd's release.
     - ``pd`` bench at ff_hot with carrier and ref_clk running (row pd_current).
   * - R7
     - A mode change while transmitting. With a one-cycle HOLD, ``sel`` and
       ``drv_en`` change on the same edge and a mux can pass a runt.
     - medium
     - HOLD lasts two cycles and ``sel`` loads on the middle edge, 20 ns from either
       ``drv_en`` edge.
     - ``tb/txpa_seq_tb.sv`` (row seq_bench) holds ``sel`` away from every ``drv_en``
       edge, with the model as plant, and the planted one-cycle HOLD
       (``tests/faults/seq_hold_short.patch``) must fail it. ``make mode-change``
       records the whole circuit through a change in RUN (``doc/mode_change.csv``),
       which found runts at the drivers' stop; see row M1.
   * - R8
     - The carrier sources started at one level and the divider was released before
       the AC-coupled buffer had settled, so clk and clkb had the wrong duty.
     - medium
     - Carrier sources start at their mean, and core benches release ``div_rst_n`` only
       after the clocks are clean.
     - ``peak``, ``fc3`` and ``mixed`` stop with an error unless clk and clkb duty is
       within 45 to 55% over the four carrier periods before ``div_rst_n``.
   * - R9
     - CPU time. The plan's own figures came to 380 to 440 CPU minutes with the
       power-down run, the model's block simulations, the faults and the build.
     - medium
     - Shorter core transients (33.2 ns, two Fc/3 periods read) and wake-up run
       (124 ns at a 20 ps cap), the budget restated from measured figures (row L1).
     - The README lists the CPU time of every bench, and each bench's ``minutes``
       follows from it. The clean-clone CI runs at a065059 and 5fba7c8, with the
       model, the sequencer's benches and flow and all four faults, took 144.2
       and 144.1 CPU minutes, 22 and 24 minutes on 8 cores.
   * - R10
     - At peak the third carrier harmonic reaches the load about 10 dB below the
       carrier, and no row covers it.
     - low
     - None in the IP, because the radio's harmonic filter is outside it. The level is
       stated.
     - ``peak`` prints harm3_dbc, and the datasheet states it.
   * - P1
     - pd raised together with stopping ref_clk. Without a clock, pd never passes the
       synchroniser, ``awake`` stays high and the self-biased buffer draws milliamps.
     - high
     - pd clears the whole sequencer asynchronously through a delay chain of 22
       delay cells, longer than the last bank's stop and the primaries' ring-down, so
       no clock is needed to power down.
     - ``wake`` bench stops ref_clk before pd and holds ``awake`` low 12 to 16 ns
       after it at every corner (row pd_noclk); the settled current of that state is
       the ``pd`` bench's; ``tb/txpa_seq_tb.sv`` asserts pd in every state with
       ref_clk running and stopped (row seq_bench).
   * - P2
     - The supply ramps with pd high. With no reset port the flops start at random,
       and if the clock gate closes with ``awake`` high, no edge ever clears it.
     - high
     - The same asynchronous clear holds every flop in OFF while pd is high.
     - ``pd_ramp`` bench ramps the supply with pd high and no ref_clk and holds
       ``awake`` low at every corner (row pd_powerup); the ``pd`` bench takes the
       settled current of that state at ff_hot (row pd_current).

Review of the first landing
---------------------------

The whole circuit on the schematic was read again as at a design review, with the
waveforms of the fc3, mixed and peak runs at tt and ff_hot. These rows are the faults
found there and how each is covered now.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 26 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - L1
     - CI on a 2-core machine. The clean-clone run took 221 CPU minutes, about 115
       minutes on 2 cores against CI's 120, before extraction or any fault.
     - high
     - Every run made cheaper, never fewer corners, samples or rows: the carrier
       without PWL breakpoints, core runs capped at 15 ps (below the 18 ps dead time
       at ff_hot) with trtol 15, released at 6.5 ns and read over two Fc/3 periods
       ending at 33.2 ns, with the supply power corrected for the energy the board
       stores; power-down runs stepped by the truncation error; the sequencer wakes in
       about 92 ns instead of 153 ns, so the wake-up run ends at 124 ns, now at a
       20 ps cap; the sequencer was remapped for area. Each change was checked
       against the same netlist run to 60 ns (``doc/run_length.csv``) or with the
       old setting (design notes).
     - The clean-clone CI run's CPU time in ``doc/cputime.csv`` and the README, with a
       budget for each bench in ``doc/cpubudget.csv``: 138.0 CPU minutes at commit
       553a375, 153.1 for a second run of the same design at 99e8400 on a slower
       machine state, 139.5 at e91466a and 137.6 at 062dfa5, 144.2 at a065059
       and 144.1 at 5fba7c8 with the model, the sequencer's benches and flow and
       all four faults, all on eight cores. At commit c37d949 the run took 92.6 CPU
       minutes held to two cores, as on CI's machines, within the 125 that leave room
       for the 2Fc/3 mode's bench and below the 110 once aimed at; on eight cores it
       took 137.5, and 120.0 at ed0f828 with the same circuits. Held to two cores
       again at 9f52752, with the same circuits, it took 113.5.
   * - L2
     - Mixed code: held Fc/3 plates reach 2.30 and -0.35 V in steady state at
       ff_hot, and runts after every enable take a plate to -0.57 V at tt.
     - high
     - ``drv_en`` is retimed for each bank onto the falling edge of ph_k, which removes
       the runts. The steady overshoot was attacked twice at the final stage's edges
       without success (design notes).
     - ``tools/tones.py`` prints past_v over the window and turnon_past_v before it;
       rows swing_fc3, swing_mixed, turnon_mixed and turnon_wake at every corner, open
       in ``signoff/pending``.
   * - L3
     - No decoupling, and a supply fed through 0.1 ohm. With 0.5 nH and 0.05 ohm in
       each lead the core's supply rippled by 602 mV at peak at tt.
     - high
     - Every bench of the macro feeds vdd and vss through ``bench/package.spice`` (two
       bond wires in each lead, 10 nF on the board). The core carries 1 nF of MOS
       capacitance behind a 0.4 ohm metal resistor, which puts the resonance near
       160 MHz with a Q near 2, and each drawn bank adds 22.5 pF under and beside its
       MIM units.
     - ``tools/tones.py`` prints ripple_mv, held to 100 mV by row ripple_peak at every
       corner; every row was measured again.
   * - L4
     - h3_ratio on the loaded plate reads 0.277 to 0.296 for a 50% wave, because the
       bank's carrier current through the switch lowers the Fc tone.
     - medium
     - The figure was at fault, not the circuit. The ratio is taken from the cell's
       switching instants, and the loaded ratio is printed as h3_loaded.
     - fc3, mixed and wake (rows h3_fc3, h3_mixed, h3_wake); tests of a 1/3-duty
       wave, an edge on the wrong carrier edge, a duty error, a missing phase and a
       switch drop in ``tests/test_tones.py``.
   * - L5
     - The stages shared by a bank's four cells set 1.5 to 2 ps of each bank edge, and
       a 20 fF difference between phase routes moves a phase by 9 ps.
     - medium
     - RB and RC, and the fc copies GB and GC, were doubled. The README says that the
       phase routes must be drawn matched.
     - fc3 and mixed print each bank's phase step and amplitude error; row
       phase_step on ``bench/blocks/div3_phase.spice`` at every corner, with the
       planted late-phase fault ``tests/faults/div3_phase_late.patch``.
   * - L6
     - txo swings about 2 V either side of vss, so a pad with an n+ diode to vss would
       conduct every cycle.
     - medium
     - Stated in the README's port table and in the datasheet's pins.
     - The README and the datasheet.
   * - L7
     - The five xschem sheets were written by a device-list script.
     - low
     - The sheets are the sources, edited by hand, and the script is gone.
     - A reading of ``design/``.
   * - L8
     - Supply power at the source after turn-on. The board's 10 nF, its 0.3 nH and the
       regulator's 0.05 ohm ring at about 92 MHz with a time constant near 9 ns, so
       the power averaged over the 44 ns runs' window read the efficiencies up to
       0.2 points low, and any shorter run would read them worse.
     - medium
     - ``bench/package.spice`` gives the energy stored in the board and the leads, and
       ``tools/tones.py`` takes its change over the window off the source's energy.
     - ``tests/test_tones.py`` (stored energy in both directions, a 92 MHz ring over a
       short window); ``doc/run_length.csv`` against runs to 60 ns.
   * - A1
     - The extracted driver output carries about 200 fF of layout parasitic against the
       60 fF estimate, and signoff's extraction gives one device per finger, which made
       a whole-circuit run three times slower.
     - medium
     - The estimated plate loads left ``txpa_core.spice``. The array is signed off on
       the project's own finger-merged Magic extraction.
     - Every row of ``signoff/txpa.toml`` on the extracted array; ``signoff/txpa_array.toml``
       with DRC, LVS and row array_pout, and the planted layout fault
       ``tests/faults/array_mim_half.patch``.
   * - A2
     - Peak at ss_cold with the package. The drivers' current bounced the macro's
       vss by about 0.3 V against the board at every carrier edge, which shifted the
       AC-coupled buffer's trip points and took the Fc duty to 38%: 11.98 dBm against
       14 dBm.
     - high
     - The buffer, the divider and the sequencer have their own supply pins (vddc,
       vssc) with 150 pF of decoupling behind 2 ohm.
     - ``peak`` at every corner (row pout_peak), with the package in every bench.
   * - C1
     - Corners beyond the locked four: slow and cold with fast passives, fast at the
       low supply, fast with slow passives, skewed processes, slow at the high supply.
     - medium
     - Each block's shortest bench was run once at eight such crossings. Every block
       works at each of them. The mux dead time and the driver's Fc duty miss the
       plan's targets there as at the locked corners, and no crossing needed a row of
       its own.
     - ``make crossed`` with ``bench/crossed.toml``, recorded in
       ``doc/crossed_corners.csv``.
   * - M1
     - A mode change while transmitting, in the whole circuit at tt. ``drv_en``
       cleared each bank's enable at once, so the sequencer's reference edge cut the
       last pulse of six Fc plates and two Fc/3 plates to 367 to 401 ps, against
       about 500 ps in steady state.
     - medium
     - Only ``awake`` clears the enable synchroniser's output flop, so a ``drv_en``
       fall reaches each bank on the next fall of its phase, while fc is low; pd's
       delay chain grew from 12 to 22 cells so that ``awake`` still falls after
       the last bank has stopped.
     - ``make mode-change`` (``doc/mode_change.csv``); the enable's fall against fc
       on ``bench/blocks/div3_phase.spice`` at every corner; row pd_order from the
       last bank's stop. The plates' dip just after pd grew to 0.45 V at ff_hot
       (no row), and the first and last pulses at ss_hot are short; both stay open
       in ``signoff/pending``.
   * - M2
     - The model against the transistors at peak. With ideal switches it read
       1.27 dB high at ss_cold, and with the final gates' Miller feedback still
       0.63 dB, because the gates reached full drive 30 to 120 ps early and fc
       reached the muxes with too fast an edge.
     - medium
     - Seven recorded attempts (the model's README); the last takes the held cell's
       gate edges with their tails, device tables with the current at half supply,
       fc's own edges and the held cell on the extracted array.
     - Bench ``model`` at every corner (row model_peak); the model's agreement record
       (``make model-records``).
   * - S1
     - The routed sequencer is not the simulated one. The stock flow adds hold
       buffers on the mode inputs and a clock tree, which the gate netlist that the
       whole-circuit runs simulate does not carry.
     - low
     - None: both are timing-only cells on inputs that are synchronous to ref_clk,
       and the flow's slow and fast timing covers the routed netlist.
     - ``flow/seq_flow.sh`` (rows seq_setup, seq_hold, seq_route).

Review of the specification as built
------------------------------------

The built design was read again once the specification was met, with the waveforms of
the peak, fc3, mixed and wake runs of a clean-clone CI run at every corner, and the
plan's next steps (headroom, return path, wake-up, the 2Fc/3 mode, CPU) were worked
through by hand. These rows are the faults found there and how each is covered now.
The figures in the last two columns are from the clean-clone CI run at commit c37d949
(extracted array, rest schematic) unless a row names another run. N4
and the 2Fc/3 parts of N5 and N7 belong to the 2Fc/3 mode, which is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 26 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - N1
     - Peak output at ss_cold was 14.07 dBm extracted, 0.07 dB above the row, with
       the straps' resistance not extracted and every MIM counted 4.4% high. Each step
       after the specification (a third mux input, a drawn phase path) costs output.
     - high
     - The combiner and the bank chosen together on the model (1.3 pF units, 5.24 nH
       primaries resonant at the MIM's high corner, 2.58 nH secondaries, 16 ohm at
       Fc), with project rows on the headroom.
     - ``peak`` at every corner with the extracted array: rows pout_peak and
       pout_goal (at least 15 dBm; 15.26 dBm at ss_cold), eff_peak_goal (41.3%),
       pdc_peak_goal (123.9 mW at tt); ``fc3``: eff_fc3_goal (22.95% at ss_hot); the
       sweep of ``make combiner-sweep`` (``doc/combiner_sweep.csv``).
   * - N2
     - The primaries returned through the 0.5 nH vss lead: at peak at ss_cold the
       macro's vss moved from -0.30 to +0.39 V against the board, and in the first
       periods a plate went 0.96 V below it, 0.73 V past a rail with all cells at Fc/3.
     - high
     - A return pin beside each txo, joined to vss at its bank by a met5 strap; the
       package that every figure assumes is stated in the datasheet.
     - ``peak`` prints vss_max_v and vss_min_v at every corner; rows turnon_peak and
       turnon_fc3 at every corner, open in ``signoff/pending`` after three recorded
       attempts (design notes).
   * - N3
     - The plates floated to vdd in power-down and ``awake`` pulled all twelve to vss
       in one edge: 0.98 to 1.50 V peak reached the load 85 ns before ``drv_en``.
     - medium
     - A bleed device on each plate, on from pd's release until ``div_rst_n``, and
       the final NMOS held only from ``div_rst_n``.
     - Row burst on the ``wake`` bench at every corner; rows pd_current and wake.
   * - N4
     - With fc_en raised only for Fc positions, a code with every position at 2Fc/3
       would stop fc and the output.
     - high
     - The 2Fc/3 mode is not built yet; its sequencer decode must raise fc_en for Fc
       or 2Fc/3.
     - The 2Fc/3 mode's work (``seq_bench`` cases 0xFF and 0xFA); listed as
       gating_2fc3 in ``signoff/pending``.
   * - N5
     - The 2Fc/3 budget counted only the carrier current, but each primary keeps Lp and
       its bank at the subharmonics and circulates about 27 and 18 mA at 2Fc/3 and
       4Fc/3, so all cells at 2Fc/3 would give about 33% at tt and 26% at ss_cold.
     - high
     - The combiner and bank chosen for a higher reactance at the subharmonics; the
       model's harness runs the 2Fc/3 wave (letter G) and prints each primary's rms
       current.
     - ``make combiner-sweep`` at commit 0c4a433: the model's all-2Fc/3 code reads
       33.47% at ss_hot with the chosen 1.3 pF combiner, 33% or more at every corner;
       the g23 bench of the 2Fc/3 mode's work holds the transistors.
   * - N6
     - A turn-on ramp delays the last position by 9.8 ns, about 25 CPU minutes a CI
       run, which the budget did not count.
     - high
     - The return path first; the ramp was tried on the bench only and is not built,
       for its CPU.
     - The clean-clone CI run's CPU time (``doc/cputime.csv``): 92.6 CPU minutes at
       commit c37d949 and 113.5 at 9f52752 on two cores; the design notes.
   * - N7
     - txo swings 2.05 V either way at tt and 2.37 V at ff_hot at peak, and further
       with the circulating currents of the 2Fc/3 mode or a lower load line.
     - medium
     - The datasheet states the range of each mode at ff_hot.
     - ``peak``, ``fc3`` and ``mixed`` print txo_max_v and txo_min_v at every corner;
       the 2Fc/3 mode's g23 bench adds its own.
   * - N8
     - Row mim_extraction was a tool item with no own check standing in.
     - low
     - The array bench also runs the extraction with the coupling inside each MIM
       taken off, from a lone MIM half extracted alike.
     - ``array`` prints pout_nomim_dbm beside array_pout at every corner.
   * - N9
     - The mode-change record and its plot came from a commit with uncommitted
       changes.
     - low
     - Recorded again from a commit.
     - ``make mode-change`` (``doc/mode_change.csv``).
   * - N10
     - The buffer, the divider and the twelve muxes drew 6.6 mW at tt against the
       plan's 4 mW, the muxes 4.4 of it. With all cells at Fc/3 the plates went
       0.60 V past vdd at ss_cold in steady state, unmet after three attempts: they
       float through the falling dead time while the primary's subharmonic current
       charges them.
     - medium
     - The mux redrawn with 39 devices (0.258 mW a cell at Fc against 0.364, 5.3 mW
       for the fixed blocks), the rest open as fixed_power until the 2Fc/3 mode's
       mux is drawn. A fourth attempt at the excursion's cause: the new combiner's
       smaller subharmonic current.
     - ``driver_fc`` at tt (mux power, outside CI), rows shsmux_dead_rise and
       shsmux_dead_fall; row swing_fc3, 0.231 V at ss_cold, open in
       ``signoff/pending``.
   * - N11
     - Documents called pd 0.5 ns after a ref_clk edge the worst alignment; a ref_clk
       edge during the delay chain's reset is lost, adding up to 20 ns.
     - low
     - Statements narrowed to that alignment.
     - Row wake, at that alignment only.
   * - N12
     - Magic's extraction differed between runs in the seventh digit of a few
       capacitances, and turnon_wake at ss_cold followed it from 0.285 to 0.303 V, so
       CI's verdict on the row changed with nothing changed in the design.
     - medium
     - The merged extraction writes wiring capacitance to four significant digits and
       repeats; the turn-on ramp of N6 would give the row margin.
     - Row turnon_wake, 0.2856 V at ss_cold with the rounding (wake bench on the tree
       of commit 6bc790e); no bench checks that the extraction repeats.
