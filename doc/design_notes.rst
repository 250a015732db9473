Design notes
============

Each entry is a design failure met while building the macro, with its cause and the
fix. Figures come from schematic simulations at the corner named.

Non-overlap from gate feedback was too slow
-------------------------------------------
The first SHS mux fed pg and ng back into NAND3 and NOR3 gates. Each gate stage takes
40 to 47 ps at tt, so the dead time came to 58 and 103 ps. The fed-back signal was
moved straight onto the gate that needs it.

A NOR latch spread the dead time over the corners
-------------------------------------------------
A cross-coupled NOR non-overlap sets its gap with one stacked-PMOS delay, which grows
2.2 times from ff_hot to ss_cold against the two-to-one width of the 30 to 60 ps
window (66.6 ps at ss_cold, 23.4 ps at ff_hot). It was replaced by an open-loop skew.

Weak pull-ups bent the output duty
----------------------------------
The open-loop skew slowed each turn-on edge with a weak pull-up. The NMOS gate then
stalls on its Miller plateau near vdd/2 while the output falls, so the output fall
time reached 153 ps at ss_cold and 275 ps at ss_hot and the Fc duty 70%. In the whole
circuit at tt the Fc/3 cells gave h3_ratio 0.2935, under the 0.30 bound, and the
driver outputs overshot to 2.2 V and -0.51 V.

Unequal chains made the dead time drift with temperature
--------------------------------------------------------
The delay-based non-overlap that replaced the weak pull-ups first had three inverting
stages on the PMOS side against two and a pass gate on the NMOS side, with fan-outs
near 19 behind near-minimum PMOS. The dead time then swung by about 30 ps between
ss_hot and ss_cold, and went negative in one trial (shoot-through). Both sides now
count four inverting stages and a NOR, with fan-outs of 3 to 6, and the dead time
moves by a few picoseconds between the two ss corners. It still spans 19 to 70 ps over
the four corners against the 30 to 60 ps target, because a pure gate-delay skew
follows the ss to ff delay ratio of 2 to 3.5.

The Fc/3 cell's own switch resistance lowers h3_ratio
-----------------------------------------------------
With all cells at Fc/3 at tt the Fc/3 cell output gives h3_ratio 0.298, under the
0.30 bound, although the driver's Fc duty is within 49%. The carrier current of the
bank (about 3.2 mA a cell at tt) flows through the 12 ohm final stage in phase with
the Fc component, which lowers that component by about 10%, while the Fc/3 current is
nearly in quadrature and barely changes its tone. A 50%-duty wave behind 12 ohm
therefore reads about 0.30. The row stays open, see ``signoff/pending``.

A 2.0 pF unit does not fit one MIM device
-----------------------------------------
The kit's Magic generator draws cap_mim_m3_1 with sides of 2 to 30 um, so one device
holds at most about 1.8 pF. Each 2.0 pF unit is two 22.21 um square devices, each
its own instance, so each still gets its own mismatch draw.

Measurements in a second control block found no vectors
--------------------------------------------------------
The core benches first ran the transient in the deck's control block and measured in
an included second block. The vectors made by ``let`` there were not seen by
``meas``. The whole control sequence, ``run`` included, now sits in one included
block.

The core transient took 9 CPU minutes
-------------------------------------
``.tran 2p 40n`` caps the step at 2 ps, so the core bench took 9 minutes at tt. With
a 10 ps cap (edges are still followed by the truncation-error control) and the KLU
solver it takes 1.7 minutes, and the peak figures moved by less than 0.1 dB.

The sequencer netlist at transistor level is slow
-------------------------------------------------
The synthesised sequencer was 113 cells (123 with the longer delay chain), about 1,300
transistors. Alone it took 9 CPU
minutes for the 270 ns wake-up record, 6 with KLU. The power-down benches were cut to
60 ns with a 50 ps step cap, since nothing in them switches faster than the carrier's
100 ps edges.

Icarus rejects ``inside``
-------------------------
Icarus Verilog 13 does not support the ``inside`` operator, so the sequencer's state
decodes are written as comparisons.

A port that only aliases another port
-------------------------------------
``ready`` was first assigned from ``drv_en``. In the gate netlist that leaves two
ports on one net, which a SPICE subcircuit cannot express without an element.
``ready`` now has its own kit buffer, which also isolates the pin.

The power-down delay was short of the first bound
-------------------------------------------------
The first wake-up run at tt gave 3.4 ns between ``drv_en`` and ``awake`` falling,
from eight delay cells, against a first bound of 5 ns that had no basis. The
primaries ring down through the held NMOS with 2L/R of 0.27 ns (3.8 nH against the
25 ohm reflected load and the switches), so the bound was set at 2 ns, over seven time
constants, and the chain was lengthened to twelve cells to keep margin at ff_hot.

Off PMOS dominated the power-down current
-----------------------------------------
The first whole-macro power-down run at ff_hot drew 28.7 uA against the 20 uA limit.
Feeding each block from its own supply showed 9.0 uA in the input buffer, 3.6 uA in
the divider, 4.7 uA in the twelve muxes and 10.5 uA in the twelve drivers. At ff_hot
an ordinary pfet_01v8 that is off with vdd across it leaks 52 nA per um of width (an
lvt pfet at L = 0.35 um 418 nA per um), against 66 pA for pfet_01v8_hvt and 44 pA
for nfet_01v8, so nearly all of it came from PMOS that sit off in sleep. The buffer's
lvt stages now hang from a 40 um hvt header driven by ``awake``, and the divider's
sleep-off pull-ups are hvt, 1.5 times wider where they set a phase edge (0.13 and
1.04 uA). In the mux and the driver hvt devices at the same widths broke the timing,
because at ss_cold a pfet_01v8_hvt gives 0.2 times the mid-swing current, and duty
fell to about 30%. Seven PMOS there are ordinary devices at L = 0.16 um instead, which
leak 6.3 nA per um and lose about 10% of drive (0.12 uA a mux, 0.16 uA a driver).

hvt devices made fc late
------------------------
With hvt pull-ups in the fc replica, fc rose 20 to 30 ps after the phase edges,
because the replica path has slower internal edges than the phase path and the higher
threshold costs it more. The fc OR stage and the fc output pull-up stay ordinary
devices (0.8 uA of the divider's 1.04 uA), and the GC pull-up was cut to 1.0 um to
bring the fc falling edge back within 2 to 7 ps of the phases.

A self-biased inverter at ss_cold barely swung
----------------------------------------------
A regular-Vt self-biased inverter at 1.62 V and -40 C draws 0.8 uA and its output
barely swung, and a minimum-size feedback switch near mid-rail rectified the feedback
current into a 0.1 to 0.17 V bias offset, so clk stuck high or drifted to 70% duty.
The first two stages are now identical lvt inverters with a wide lvt switch, and the
feedback resistor was cut from 40 to 20 kohm for settling time.

The ring skipped to 101
-----------------------
With the clock PMOS at the top of the TSPC NOR stack, charge shared from the stack's
inner nodes lifted the first-stage node from 0 to 0.9 V while clk was high, and the
ring went from 010 to 101. The clock PMOS now sits next to that node.

Bottom plates charge after power-down
-------------------------------------
The first wake-up runs measured the supply current 15 to 30 ns after pd with
ref_clk stopped, and read 124 uA at ff_hot against 0.8 uA at tt. With ``awake`` low
both sides of each final stage are off, and the twelve bottom plates, held at vss
until then, charge towards vdd through the final PMOS leakage (308 um of ordinary
pfet_01v8, about 4 mV/ns on 2 pF a plate at ff_hot). That is a one-off charge of about
48 pC, not a power-down current. The row on the wake-up bench now checks that ``awake``
is low, and so does the supply-ramp bench, whose window read 96 uA at ff_hot for the
same reason. The settled current of that state (all flops cleared) is the ``pd``
bench's, 5.2 uA at ff_hot.

The board capacitor hid the supply power
----------------------------------------
The first package model put 100 nF of board decoupling behind the regulator's 0.1 ohm.
Its 10 ns time constant let the board capacitor carry part of the drivers' mean current
through the analysis window, so the supply power taken at the source read 65 mW at tt
against 96 mW at the pins, and the efficiency 64%. The board decoupling is now 10 nF
behind 0.05 ohm (0.5 ns), which settles before the window.

Undamped decoupling rang near Fc/3
----------------------------------
With ideal capacitors of 150 to 500 pF between the macro's rails and the package's 1 nH,
the enable step rang at 225 to 410 MHz with a Q near 14. At 300 pF (290 MHz, close to
Fc/3) the peak run at tt gave 228 mV of ripple and 15.43 dBm instead of 16.3 dBm. The
macro now carries 1 nF of MOS capacitance behind a 0.4 ohm metal resistor, which puts
the resonance near 160 MHz with a Q near 2. The same run gives 51 mV of ripple and
16.20 dBm. Without any decoupling the ripple was 608 mV.

h3_ratio was low because of where it was taken
----------------------------------------------
The figure, not the circuit, was at fault. On the loaded bottom plate the bank's carrier
current through the Fc/3 cell's switch lowers the Fc tone, so a 50%-duty cell read 0.28
to 0.30. The ratio is now taken from the cell's switching instants, the crossings of the
middle of the macro's own rails, which the IR drop does not move. The mixed run at tt
gives 0.324 from the switching instants and 0.256 on the loaded plate, and the fc3 run
0.330 and 0.293. The loaded ratio is still printed as h3_loaded.

The enable made runts at every turn-on
--------------------------------------
``drv_en`` reached the muxes straight from the sequencer, so the first pulse after
each enable and each mode change could be cut short. In the mixed code at tt a bottom
plate went to -0.57 V at turn-on. The divider now retimes ``drv_en`` for each bank
through two static flops clocked on the falling edge of ph_k, cleared at once when
``drv_en`` falls. en_k then rises while fc and ph_k are both low, 65 to 171 ps after
the later of the two falls and 116 to 293 ps before fc rises again over the four
corners. The turn-on excursion in the mixed run at tt fell from 0.58 V to 0.32 V. The
rest of it is the dead-time overshoot described below, not a runt.

The enable rose too late through a two-inverter clock
------------------------------------------------------
The first enable flop clocked its slave stage through two local inverters, and en0
rose 265 ps after ph0 fell at tt, only 17 ps before fc rose. The slave stage and its
keeper are now clocked by ph_k itself, with a larger NAND and output driver.

One bank's enable flops skewed the phases
-----------------------------------------
With only bank 0's synchroniser drawn, about 1.3 um of extra gate on ph0 moved the
phase steps by -2.8 and +2.5 ps at tt. All three banks now carry identical flops, and
the worst step is 0.7 ps. The phase routes must stay matched in the drawn macro for
the same reason.

A smaller output stage made the phase early, not late
-----------------------------------------------------
A ph1 output stage drawn at two thirds of its width moved the rising edge 4.7 ps late
but the falling edge 6.6 ps early, because the internal node then carried less load.
A longer channel (L = 0.18 um) delays both edges, by 14 to 26 ps over the corners.

The core benches measured before the last bank was enabled
----------------------------------------------------------
With the enable retimed, the banks start one to two Fc/3 periods after ``drv_en``. The
core benches raised ``drv_en`` at 14 ns and analysed from 20.3 ns, so bank 0 started
inside the window (at 21.0 ns at tt) and the mixed run read a 10 degree phase step and
-24 dBc bank residue. The benches now release the retimers at 11 ns and ``drv_en`` at
11.5 ns, and analyse the last six Fc/3 periods of a 44 ns record.

Plates overshoot the rails through the held switches and the dead time
----------------------------------------------------------------------
Two mechanisms take the bottom plates past the macro's rails in steady state, and
they need opposite fixes. In the mixed code a held Fc/3 plate follows the top plate
through its unit when the two Fc plates switch, and its 12 ohm switch lets it move by
about R C dV/dt (12 ohm, 2 pF, 0.9 V in 90 ps, about 0.24 V). With all cells at Fc/3
the four plates of a bank float together through the dead time at the falling Fc/3
edge while the primary current charges them, from 1.69 to 1.93 V in about 100 ps at
ss_hot, and a longer dead time makes it worse. Three attempts failed, and the rows
swing_fc3, swing_mixed, turnon_mixed and turnon_wake stay open:

* Weaker turn-on pre-drivers (MNp3 16 to 8 um, MPn2 13.8 to 6.9 um) cut the mixed
  excursion from 0.319 to 0.230 V at ff_hot but dropped the peak output at ss_cold from
  14.69 to 12.14 dBm, because a transistor-limited gate slew spreads about 2.5 times
  over the corners. The all-Fc/3 excursion at ss_hot rose from 0.357 to 0.559 V.
* A kit poly resistor in each turn-on path (289 and 578 ohm) cut the mixed excursion
  to 0.179 V at tt and 0.221 V at ff_hot, but the peak output at ss_cold fell to
  11.04 dBm and the all-Fc/3 excursion at ss_hot rose to 0.451 V. With the resistor
  setting the gate ramp, the plate edges still spread from 96 to 204 ps between ff_hot
  and ss_cold, because the final device's threshold and strength decide where on the
  ramp it turns on.
* A shorter falling gap (third attempt, at the cause of the all-Fc/3 overshoot):
  the ng delay inverter widened from 1.8 to 3.6 um and the ng NAND's pull-down from 2 to
  3 um, which brings the NMOS on sooner after the PMOS turns off. In direct runs of the
  clean-clone CI decks at commit 553a375 it cut swing_fc3 only from 0.599 to 0.545 V at
  ss_cold and from 0.394 to 0.349 V at ss_hot, while the Fc/3 output fell by 0.2 to
  0.3 dB, the Fc/3 efficiency at ss_hot from 16.27 to 15.70% and the peak efficiency at
  ss_cold from 38.40 to 38.02%. The plates rise by the primary current over the bank's
  plate capacitance for as long as both switches are off, and the gap cannot close
  enough for 0.2 V before the two switches conduct together. The mux was left as it was.

An RC non-overlap delay was tried for the dead time too. Its ramp crosses a gate
threshold that moves with vdd and Vt, so it spanned 24 to 98 ps from ff_hot to
ss_hot, no better than the gate delays. Shortening the non-overlap with the present
driver gave overlap (-10.6 ps at tt). Not tried yet: a turn-on slew set by a bias
current, a lower on-resistance in the final stage (the drawn array would be redrawn),
or skewing the edges of a bank's two Fc cells (which would cost the peak output about
0.1 dB, more than its margin at ss_cold).

Decoupling under the MIM units loaded the bottom plates
-------------------------------------------------------
The first drawn bank carried 14.7 pF of MOS capacitance under its MIM units. Their
gates sat under the bottom plates and added about 50 fF to each driver output, on top
of the final stage's own wiring, so the Fc/3 efficiency at ss_hot came to 14.73%
extracted against the 15% row. Without them it is 15.41%, and the bank keeps about
8 pF beside the drivers. The macro's decoupling is carried by the 1 nF in the core.

Magic's finger merge wrote the wrong junction areas
---------------------------------------------------
signoff's extraction gives one device for each finger, 616 devices a bank, and a
whole-circuit peak run took 469 CPU seconds instead of 160. Magic's own merge
(``ext2spice merge aggressive``) wrote 3024 um2 of junction area on three of the four
driver outputs instead of 63.5 um2, and the array bench gave 10.77 dBm instead of
11.67 dBm. The array is now extracted finger by finger and merged by
``layout/merge_fingers.py``, which groups parallel fingers of one size and keeps each
net's total junction area. It gives 11.671 dBm against 11.664 dBm unmerged, in 3.4
CPU seconds against 25.9.

The supply pins at one end starved the far unit
-----------------------------------------------
The first bank took vdd and vss from labels at its left end, so unit 3 saw about
1 ohm more supply resistance than unit 0 (hand estimate). The supplies now come up on
met5 straps at every unit, and each unit sees about 0.4 ohm on vdd and 0.5 ohm on vss.

Ground bounce moved the buffer's trip points
--------------------------------------------
With the package in place and one pair of supply pins, the first whole run with the
extracted array gave 11.98 dBm at peak at ss_cold against the 14 dBm row. The drivers'
current through the 0.5 nH vss lead moved the macro's vss between -0.34 and +0.45 V
against the board at every carrier edge. The carrier reaches the AC-coupled buffer from
the board, so the bounce shifted both inverters' trip points: clk and clkb were each
high 55% of the time and fc 38%. The buffer, the divider and the sequencer now have
their own vddc and vssc pins on the same supply, with 150 pF of their own decoupling,
and the same run gives 14.07 dBm.

Supply power counted the board's ring
-------------------------------------
Supply power is taken at the source, ahead of the board's 10 nF. That capacitor, its
0.3 nH and the regulator's 0.05 ohm ring at about 92 MHz with a time constant near
9 ns after every turn-on. In the fc3 run at ss_hot the source power averaged over one
Fc/3 period swung between 22.9 and 28.2 mW from 10 to 20 ns after the banks started,
while the macro's own supply had settled within 1 mV. The 44 ns runs read their window
6 to 26 ns after the last bank started, so their efficiencies carried up to 0.2 points
of that ring (16.15% at ss_hot against 16.30% settled). ``bench/package.spice`` now
gives the energy stored in the board capacitor, its inductance and the four leads, and
``tools/tones.py`` takes its change over the window off the energy drawn from the
source. The macro's own decoupling is not in that sum, so its settling still counts.

The 44 ns core runs were read before they settled
-------------------------------------------------
The core runs analysed six Fc/3 periods that began 6 ns after the last bank started.
Against the same netlist run to 60 ns and read over its last six periods, the worst
spur (fc3 at ss_hot, sample 1) read -36.10 dBc against -35.76 dBc, and at tt sample 1
-44.5 dBc against -42.5 dBc. The runs now release the divider at 6.5 ns and read two
Fc/3 periods ending at 33.2 ns, which begin about 12 ns after the last bank starts;
``doc/run_length.csv`` holds the three readings of each case. Spur and bank figures below -45 dBc keep moving by 1
to 3 dB for tens of nanoseconds, in the old window as in the new one, and at tt the
spur of sample 1 (-42.5 dBc settled) still reads 1.3 dB off, outside its 0.2 dB bound;
none of these figures is within 10 dB of its limit.

A repeating PWL carrier restarted the step at every corner
----------------------------------------------------------
ngspice takes every corner of a PWL source as a breakpoint, cuts the next step to a
tenth and drops to first order there. The two carrier legs gave four corners a carrier
period. The same 100 ps trapezoid is now a clipped triangle in a B source, which has
none, and a core run takes about 10% less. A smooth tanh edge with the same 10 to 90%
time saved as much; the trapezoid was kept because it is the source the plan names,
so every figure keeps its stimulus.

A 20 ps cap and a looser reltol moved the worst figures
-------------------------------------------------------
The mux dead time is 28 ps at 1.8 V and 41 ps at 1.62 V, so a 20 ps cap at those
supplies keeps the step below it. Against the settled runs it moved the peak
efficiency at ss_cold by 0.33 points and the worst spur (fc3 at ss_hot, sample 1) by
0.36 dB, both outside their bounds, for 20% less CPU time. reltol 2e-3 moved the tt
spurs by 1.4 dB at -42 dBc. Neither is used.

The divider released at 4 ns saw clkb near 55%
----------------------------------------------
With the divider released at 4 ns, the clock check over the two periods before it
read clkb's duty at 54 to 55% at ss_cold, while the buffer's bias was still settling,
against the bench's 55% guard, so a mismatch sample could void the run. Released at
6.5 ns it reads 52.4% at ss_cold.

The buffer waited for the synchroniser
--------------------------------------
``awake`` rose only when the state left OFF, two reference cycles after pd's release,
BUF then gave the buffer two more, and the retimers were released one cycle after the
ring. ``awake`` now rises as soon as pd falls (it biases the buffer, lets the
divider's clamps go and holds the bottom plates at vss, while the divider stays in
reset), so the buffer settles during the synchroniser's two cycles: it has at least
40 ns before ``div_rst_n`` against its 18.6 ns at worst. The sequencer then releases
the ring and the retimers together, each synchronised on its own edge inside the
divider, and raises ``drv_en`` one cycle later, so the order in which they start no
longer reaches a driver. In the clean-clone CI run at 553a375 the wake-up takes 90.7
ns at tt and 92.9 ns at worst (ss_hot), against 151.9 and 154.1 ns before at tt and
ss_cold, and the wake-up run ends at 128 ns instead of 205 ns.

The plan's block budgets are missed
-----------------------------------
Three block targets of the plan are not met; the rows that they protect are. Figures
from ``driver_fc`` and ``shsmux_deadtime`` (schematic, ``signoff sim`` at commit
99e8400) and the power budget in the README.

* Driver duty at the bottom plate: 46.5% at tt, 44.9% at ss_hot, 44.5% at ss_cold and
  47.9% at ff_hot against 48 to 52%. The plate falls more slowly than it rises (102
  against 84 ps at tt, 221 against 122 ps at ss_cold), because the NMOS gate rises later
  and more slowly than the PMOS gate falls (163 against 101 ps at tt, 203 against
  105 ps at ss_cold) and the falling gap is the longer one (40 against 28 ps at tt, 73
  against 41 ps at ss_cold). A stronger NMOS pre-driver and a shorter falling gap would
  centre it, but both speed up the plate's edges, which raises the held-plate
  excursion (swing_mixed), and the shorter gap alone cost 0.6 points of Fc/3
  efficiency at ss_hot in the third excursion attempt above. Not attempted as such.
* Mux dead time: 18 to 75 ps against 30 to 60 ps (entries above).
* Fixed blocks: 6.6 mW at tt against 4 mW (buffer 1.00, divider 1.23, twelve muxes
  0.364 each). The muxes alone draw 4.4 mW, each switching its own 42 devices and the
  driver's first stage at Fc; 4 mW in all would leave about 0.15 mW a mux. Not
  attempted: the Fc/3 efficiency that the budget protects holds 1.27 points above its
  row at ss_hot with the extracted array.

The -40 dBc spur stretch is missed on the 2Fc/3 tone
----------------------------------------------------
In the clean-clone CI run at 553a375 the stretch row spur_fc3_stretch is missed in 5
of 20 samples (ss_hot samples 1 and 3, ss_cold samples 1 to 3), at worst -35.8 dBc
(ss_hot, sample 1), and every miss is the 2Fc/3 tone: the Fc/3 tone of those samples is
at -61 dBc or below. Their bank phase steps are at most 0.70 degrees and their amplitude
errors at most 0.10%, which keep the Fc/3 residue low; the 2Fc/3 residue comes from
bank-to-bank differences in the Fc/3 duty, the rise minus the fall of each bank's
phase. In each bank the rising edge of ph_k comes from
the ring stage q_k and the falling edge from the retimer r_k, so the mismatch of those
two stages and of the phase's OR and output stages moves the two edges apart, and the
combiner takes only 3 dB off 2Fc/3. Those are the devices to size for the stretch row;
they are not resized yet.

The enable's clear cut the last pulse at every HOLD
---------------------------------------------------
The recorded mode change (``make mode-change``, tt, code FFTT to TTFF) showed the last
high pulse of all six Fc plates and of bank 1's Fc/3 plates cut to 367 to 401 ps
against the 437 ps bound, 40% of a carrier period. ``drv_en`` cleared both flops of
each bank's enable synchroniser at once, so every bank stopped wherever the carrier
was when the sequencer's reference edge came. Only ``awake`` now clears the second
flop, so a ``drv_en`` fall passes the flops on the next fall of ph_k, the edge on which
en_k rises, and every cell ends on a whole pulse (shortest pulse 481 ps after the
change, tt). That fall path runs through the slave's pull-down and the NAND's PMOS, which
were drawn small for the rising path, and en0 first ended its fall after fc had risen
again at ss_hot. The slave input is now 1 um, the NAND PMOS 1.4 um and the output
NMOS 2 um. Measured on ``bench/blocks/div3_phase.spice``, en0 now starts its fall 149
to 323 ps after fc falls and ends it 46 to 241 ps before fc rises (ss_hot is the
tightest), and en_k still rises 81 to 206 ps after fc falls and 79 to 275 ps before
it rises. The phase steps did not move.

pd now stops each bank up to one Fc/3 period and one flop delay after ``drv_en``
(3.5 ns at ff_hot in the wake-up run), so twelve delay cells no longer held ``awake``
2 ns beyond the last bank. The chain is now 22 cells, and the pd_order row reads
from the last enable's fall instead of from ``drv_en``. In the clean-clone CI run at a065059
pd_order is 3.6 to 6.0 ns. The plates' dip past the rails just after pd (off_past_v,
no row) rose from 0.26 to 0.45 V at ff_hot with the whole last pulse and fell from
0.31 and 0.34 V to 0.22 V at the ss corners; it is listed in ``signoff/pending``.

An energy term stopped a run at its operating point
---------------------------------------------------
A wake-up run at ff_hot stopped with "2.42866e+202, 2 out of range for ^" during the
gmin steps of its operating point. The package model squared each lead current for
the stored-energy output with ngspice's power operator, which stops the run when a
trial point overflows it. The terms are now squared as products of values clipped at
1 kA or 1 kV, far beyond any current of the macro.

The new benches left no room in the CPU budget
----------------------------------------------
The model bench, the sequencer's benches and flow and the mux dead-time rows added
about 15 CPU minutes, and a clean-clone CI run of them with the old wake-up run took
151 CPU minutes (with other simulations on the machine), against the project's 150.
The longest runs were tried with less work per run, each against the same netlist and
stimulus with the old setting.

* The wake-up run is now capped at 20 ps instead of 15 ps and ends at 124 ns instead of
  128 ns. At tt, ss_cold and ff_hot every figure that a row of the wake-up bench holds
  moved within its bound: the output by 0.008 dB, the efficiency by 0.07 points,
  h3_ratio by 0.0003, the excursions by 11 mV, and the wake-up time and pd_order not
  at all. Its printed spurs moved by up to 7 dB and its phase error from 0.10 to
  0.26 degrees at worst (ss_cold), but all of them lie under -55 dBc, where neither
  run resolves a spur. The run takes 13% less CPU.
* A 30 ps cap in the wake-up run took 26% less CPU and kept the same rows within
  their bounds, but its phase error read 0.34 to 0.55 degrees and its spur 17 dB
  higher at ss_cold (-44.2 against -61.3 dBc), which is resolved, so it was not used.
* Reading one Fc/3 period instead of two in the core runs would end them 3.3 ns
  earlier. On the records of the clean-clone CI run at 062dfa5, one period moved the
  efficiency by up to 0.5 points (tt and ff_hot) and the worst spurs by up to 1.4 dB
  (ss_cold, sample 3), against bounds of 0.3 points and 0.2 dB, so it was not used.
* A 17 ps cap in the core runs kept the worst spur, efficiency and output of fc3 at
  ss_hot and peak at ss_cold within their bounds, but moved the bank residue of mixed
  at ss_cold sample 1 from -46.3 to -49.9 dBc, which the 10 ps, 15 ps and settled runs
  all put near -46 dBc, so it was not used.
* A 20 ps cap in inbuf_start took 21% less CPU at ss_hot but moved the settling time
  from 16.4 to 18.6 ns and clkb's duty from 49.4 to 51.5%, so it was not used.
* The flow's own metric reports (SKIP_REPORT_METRICS) cost nothing measurable.
* Looser abstol and vntol (1e-10 and 1e-5) gave the same fc3 run at tt in the same
  time.
* The sequencer was remapped for area and its state recoded, from 950 to 734
  transistors before the longer delay chain (22 cells, 814 transistors in all).

The mux dead-time bench now steps at 3 ps instead of 1 ps, which reads the dead times
within 0.1 ps at tt, ss_hot and ff_hot in half the time.

Device bypass moved the supply power, and the divider could start one period sooner
-----------------------------------------------------------------------------------
The transistor runs were tried with less work per run at commit 9fe9e75. Each cut was
run with ``ngspice -b`` on the decks that ``signoff sim`` wrote, against the same deck
unchanged and, for the core runs, against the settled run (the same deck run to 60 ns
and read over its last two Fc/3 periods). ``doc/cpu_cuts.csv`` holds every figure of
those runs with its CPU seconds and ngspice's transient iteration count. The machine
was shared, and repeats of one deck took up to 30% more or less CPU, so each saving
below is given as the change in iterations, which repeats exactly.

* The core runs release the divider, the retimers and ``drv_en`` exactly one carrier
  period sooner (5.41, 6.41 and 6.91 ns) and end at 32.11 ns. Every edge keeps its
  carrier phase, so the banks start one period sooner and the window keeps its
  distance from them. This takes 2.8 to 4.0% fewer iterations at the four corners of
  peak and fc3. Against the CI run, the output moved by at most 0.005 dB, the
  efficiency by 0.016 points, the worst spur by 0.13 dB (mixed at ss_cold, sample 1),
  the bank residue of the worst samples by 0.02 dB, the steady excursion by 2.5 mV and
  the mixed turn-on excursion by 2 mV. The spurs of the runs without mismatch, all
  below -57 dBc and held by no row, moved by up to 11 dB, and they differ by up to
  4.8 dB between the CI run and the settled one. Against the settled runs every row's
  figure stays as far off as in the CI run. The efficiency of peak at tt is 0.288
  points off (the CI run 0.289), and the spur of mixed at ss_cold sample 1 is 2.7 dB
  off (the CI run 2.5 dB), the one figure that neither run holds within its 1 dB.
* The clock check before the earlier release reads clkb at up to 54.1% at ss_cold
  (sample 5, 53.8% over the old window) in all five samples of the fc3 and mixed codes,
  below the bench's 55% guard. At the other corners it reads at most 52.8% even three
  periods sooner.
* Releasing two or three periods sooner read clkb at up to 54.6 and 54.95% at ss_cold,
  and three periods moved the bank residue of mixed at ss_cold sample 1 to 1.02 dB from
  the settled run, so neither is used. A release 3.0 ns sooner, which moves the edges
  against the carrier, moved the same bank residue by 0.26 dB and the peak efficiency
  at tt by 0.13 points.
* trtol 50 in the wake-up run took 11, 8, 8 and 3% fewer iterations at tt, ss_cold,
  ss_hot and ff_hot (435 against 374 CPU s side by side at tt). The output moved by at
  most 0.003 dB, h3_ratio by 0.0003, the excursions by 7 mV, pd_order by 0.014 ns and
  the wake-up time not at all, but the printed bank residue rose from about -62 to
  -50 dBc at tt and ff_hot and the phase error to 0.4 degrees. That residue is resolved
  and moved far outside the 1 dB that a spur below -45 dBc may move, so the cut is not
  used.
* The power-down runs now take trtol 50 instead of 15. At 15 the carrier's corners
  rejected about one step in five. This takes 34% fewer iterations in pd at ff_hot and
  15 to 28% in pd_ramp, and moved the power-down current by 0.09% and awake at the end
  of the ramp by at most 0.6 mV. A 400 ps cap on top of trtol 50 moved the current by
  2.2%, and a 1 ns cap alone by 2.3%, so neither is used.
* div3_phase now caps its step at 7 ps instead of 5 ps, for 21 to 23% fewer
  iterations at ss_hot, tt and ff_hot. Against a 2 ps run every phase step moved by at
  most 0.025 ps (0.02 ps at 5 ps), the worst phase_step from 0.856 to 0.881 ps at
  ss_hot, and the enable margins by at most 0.9 ps.
* ``.option bypass=1`` took 4% fewer iterations in the peak run at tt and 6% in the
  wake-up run, but raised the supply power. The peak efficiency at tt fell from 42.62
  to 37.44%, the fc3 efficiency at ss_hot sample 1 from 16.40 to 11.47% and the printed
  wake-up efficiency from 29.13 to 26.32%. The supply power rose by 12% even over the
  first 6.5 ns, where no driver switches. Set with ``option`` before ``run`` it gave the
  same figures. It is not used.
* trtol 50 in the core runs took 5% fewer iterations at tt but moved the turn-on
  excursion of peak at tt by 19 mV, and a 16 ps cap moved the spur of mixed at ss_cold
  sample 1 by 1.2 dB and its bank residue by 1.3 dB, so neither is used. A 25 ps cap in
  the wake-up run took 10% fewer iterations at tt with the same printed residue as
  trtol 50. It was run at tt only and is not used.
* itl4 of 20 or 40, gmin 1e-10 and rshunt 1e12 left the iterations of the peak run at
  tt as they were, because no step is rejected for want of convergence, only for its
  truncation error. trtol 50 changed nothing in inbuf_start, whose every step the
  15 ps cap sets.

These cuts take an estimated 4.5 CPU minutes off a CI run (3 in the core runs and the
model's peak runs, 1.5 in the power-down runs and div3_phase). The core and wake-up runs spend their time in about
four Newton iterations over every device at every 15 or 20 ps step, and no option
tried lowers that count without moving a figure.

The primaries' current bounced the macro's vss
-----------------------------------------------
Each primary closed on the board's ground, so the carrier current of every bank came
back through the macro's 0.5 nH vss lead. At peak at ss_cold the macro's vss moved
from -0.30 to +0.39 V against the board at every carrier edge, and in the first
periods after the enable a bottom plate went 0.96 V below it (peak bench, extracted
array, rest schematic, clean-clone CI run at 5fba7c8). Each primary now closes on a
return pin of its own beside its txo, which the macro joins to vss at its bank through
a met5 strap, and both bond wires of a primary count in its inductance. In the same
peak run at commit 9fe9e75 the macro's vss stays within -0.02 and +0.03 V of the board
at ss_cold, the output rose from 14.07 to 14.27 dBm and the turn-on excursion fell
from 0.96 to 0.61 V.

The carrier current of the PMOS half now closes through the core's decoupling instead
of the package, so the efficiency at tt fell from 44.6 to 42.6% and the supply ripple
rose from 24 to 57 mV. The decoupling's 0.4 ohm damping resistor dissipates 0.78 mW of
that (measured in the peak run at tt), and the load's third harmonic rose from -15.2
to -11.6 dBc, since the leads no longer sit in the primaries' loops. The array bench,
whose bank had only its own 8 pF, lost its plate swing at ss_cold (39% duty, 9.6 dBm)
until it was given the bank's share of the macro's supply: three pin pairs in series
and a third of the core's decoupling behind three times its resistance.

awake stepped every bottom plate at once
----------------------------------------
In power-down both final devices are off and the plates float up to vdd. ``awake``
then turned every final NMOS on in one edge, and the step of twelve plates rang the
combiner: 1.37 V peak reached the load at tt, 3 ns after pd's release (wake bench,
commit 9fe9e75). Each driver now has a bleed NMOS (2 um by 1 um) on its plate, driven
by the sequencer's ``bleed`` output from pd's release until ``div_rst_n`` rises, and
the muxes hold the final NMOS only from ``div_rst_n`` on. The plates come down in
about 12 ns at every corner, which the series-resonant combiner hardly passes, and the
load's peak before ``drv_en`` is 31 mV at tt, 28 mV at ss_cold and 38 mV at ff_hot
(row burst, wake bench at commit 5b84e9a). The bleed device is off in power-down, so
the plates still float up and the power-down current stays at 5.9 uA at ff_hot.

The finger merge read only the first line of the subcircuit
------------------------------------------------------------
With the bleed port the extracted ``.subckt`` line of the array ran onto a
continuation line, and ``layout/merge_fingers.py`` compared only the first line's
ports with the schematic's and refused the netlist. It now joins continuation lines
before it reads the netlist.

The combiner and bank were chosen on the model
----------------------------------------------
With the primaries on their return pins the model read 14.22 dBm at peak at ss_cold,
16.5% with all cells at Fc/3 and 25.7% at 2Fc/3 at ss_hot. Each primary kept its own
Lp and bank at the subharmonics, so it circulated 15 mA rms at Fc/3 in the Fc/3 mode
and 18 mA at 2Fc/3 in the 2Fc/3 mode, through the switches and the coils. The sweep of
``make combiner-sweep`` (``doc/combiner_sweep.csv``, model, tt, ss_hot and ss_cold,
commit e25af3a) chose a 1.45 pF unit with a 4.69 nH primary resonant at the MIM's high
corner and a 2.91 nH secondary, so each primary sees 16 ohm at Fc (tuning capacitor
3.466 pF). In the model it gives 15.03 dBm at ss_cold, 119.4 mW at tt, 22.1% at Fc/3
and 41.3% at peak at worst, and the Fc/3 current of a primary falls from 14.7 to
10.5 mA rms at tt. The peak at ss_cold and the supply power at tt bound the load: 14.5
ohm gives 15.12 dBm but 125 mW. The all-2Fc/3 efficiency misses its 33% at ss_hot
(31.5%), and no combiner reaches it without losing the peak: the best, with 0.95 pF
units, gives 33.1% and only 14.61 dBm. A final stage 1.3 times wider would reach
33.2% with a 1.1 pF unit (model estimate), so the output stage is the lever left for
the 2Fc/3 mode.

On the transistors (extracted array, rest schematic, runs without mismatch at commit
6a6667a) the choice gives 15.22 dBm at ss_cold and 126.1 mW at tt, and the all-Fc/3
efficiency rose from 16.26 to 22.15% at ss_hot. With the smaller subharmonic current
the plates' steady overshoot with all cells at Fc/3 fell from 0.60 to 0.28 V at
ss_cold (row swing_fc3), the fourth attempt at that row.

A larger MIM half shorted a plate to the top plate
--------------------------------------------------
The planted layout fault drew one MIM half 21.21 um square. Once the halves shrank to
18.91 um, that half reached past its unit's wiring and the extraction joined drv2 to
txo, so the fault's build failed instead of LVS catching it. The fault now draws the
half 18.01 um square, 4.6% less capacitance for that unit.

The plates overshoot at turn-on while the primaries' current builds
--------------------------------------------------------------------
Rows turnon_peak and turnon_fc3 hold the excursion of any plate past the macro's rails
between the enable and the analysis window. In the first periods the primaries'
current has not settled into phase with the plates, so at an edge it flows the wrong
way through the dead time and a floating plate runs on until a drain junction clamps
it, about 0.6 V past the rail. With all cells at Fc at ss_cold it is bank 0's plates
at their second fall, and with all cells at Fc/3 it is the last bank's plates at
their first rise, while the current that the running banks induce in its primary
flows out of them. Three attempts were recorded, figures from peak at ss_cold
(extracted array, rest schematic):

* The return pins took the primaries' current off the vss lead: 0.96 to 0.61 V (peak
  runs at 9fe9e75).
* The new combiner and bank, with less circulating current: 0.65 V (clean-clone CI run
  at ee63f0a), and 0.58 to 0.63 V with all cells at Fc/3.
* A turn-on ramp, tried on the bench only: positions 1 to 3 enabled one Fc/3 period
  apart after every bank had started with position 0, each enable moved while fc is
  low. The excursion fell to 0.19 V at ss_cold, with the same settled output and
  efficiency. With Fc/3 cells a ramp must follow each bank's phase, so it cannot be
  tried from the bench's static select lines. It is not built: the last position
  would start 9.8 ns later, every core run would need about 10 ns more to settle, and
  that is about 25 CPU minutes of a CI run that measured 119.8 minutes for
  ``signoff/txpa.toml`` at ee63f0a against the project's 125.

The 39-device mux (entry below) moved them without aiming at them: in ``signoff run
signoff/txpa.toml`` at commit 7618461 turnon_peak read 0.449 V at ss_cold (0.652 V
before) and turnon_fc3 0.754 V at ss_cold sample 3 (0.633 V before), while
turnon_wake fell from 0.297 to 0.276 V and turnon_mixed from 0.341 to 0.318 V (the
earlier figures from the clean-clone CI run at ee63f0a). The 1.3 pF units then gave
0.474 V (turnon_peak, ss_cold), 0.753 V (turnon_fc3, ss_cold sample 3), 0.286 V
(turnon_wake) and 0.476 V (turnon_mixed, tt sample 4), and took swing_fc3 from 0.277 to
0.231 V (``signoff run signoff/txpa.toml`` at commit 0c4a433).
Both rows stay open in ``signoff/pending``.

The mux drew most of the fixed power
------------------------------------
The buffer, the divider and the twelve muxes drew 6.6 mW at tt against the plan's
4 mW, the muxes 4.4 of it (0.364 mW a cell at Fc, driver_fc at tt, schematic). Each
mux switched 42 devices at Fc, several of them sized for edges that the driver's own
pre-driver already sets. The mux was redrawn with 39 devices:

* each input reaches ``mux_n`` through its own select pair and an enable device of its
  own, so an unselected input never moves ``mux_n`` (a shared enable let ph move the fc
  edges by 3 ps);
* a delay chain gives ``mux``, ``mux_n2`` one stage later for the NMOS side, and
  ``late`` and ``late_n`` two stages behind;
* pg is the AND of ``mux``, ``late`` and ``hold``, and ng the AND of ``mux_n2``,
  ``late_n`` and ``hold``, as three-input NANDs with an inverter. Each gate turns its
  final device off with the early input and on only after the late one, and the
  ``hold`` device sits at the grounded end of the stack, where it never switches with
  data;
* the input ``awake`` is now ``hold``, because the core drives it from ``div_rst_n``:
  it holds both final devices off until the divider runs, while the bleed devices
  bring the plates down (entry "awake stepped every bottom plate at once" above).

At tt one cell at Fc draws 0.258 mW (0.212 at ss_hot, 0.200 at ss_cold, 0.327 at
ff_hot; driver_fc at commit 7618461, schematic), so the fixed blocks draw about
5.3 mW against 4 mW. The final gates' edges at tt are within 1.5 ps of the old mux's
(gp 117.1 and 102.3 ps, gn 165.8 and 114.0 ps, 10 to 90%), the dead times span 18.1
to 71.8 ps over the four corners against 18.1 to 75.0 ps (shsmux_deadtime), and the
driver's Fc duty at the plate moved from 47.0 to 48.2% at tt (47.9 to 48.7% over the
four corners, against 44.5 to 47.9% before). The plate's extremes in the same bench moved by
at most 12 mV. The planted mux fault was drawn again on the new netlist: its NAND takes
``mux`` in place of ``late``. Reaching 4 mW would leave about 0.15 mW a mux, and the
2Fc/3 mode adds a third input to every mux, so the rest stays open in
``signoff/pending`` until that mux is drawn.

The wake-up run steps finely only once the divider runs
-------------------------------------------------------
Until ``div_rst_n`` rises at about 61 ns, only the input buffer, the sequencer and the
bleed devices move in the wake-up run, yet the 20 ps cap held every step. The run now
caps its step at 80 ps and a step bound (``bench/txpa_step_bound.va``, an OpenVAF
module with ``$bound_step`` from a given time on, compiled by ``make osdi``) holds it
to 20 ps from 60 ns on. At ss_cold, at commit ef41c4e, the run with the bound took
347 CPU s with other simulations on the machine, and the same deck with the 20 ps cap
throughout took 365 s on a nearly idle machine; every printed figure agreed within
0.0002 V of excursion, 0.0001 dB of output, 0.0001 points of efficiency and 1.0 mV of
burst, and the spurs below -54 dBc within 0.16 dB. A wake-up run with pd raised at
104 ns instead of 107.5 ns moved the printed efficiency by 0.72 points and a spur by
11 dB, so it is not used.

The sweep scaled from 2.0 pF after the array had 1.45 pF units
--------------------------------------------------------------
``model/combiner_sweep.py`` scaled every candidate's unit from 2.0 pF, the unit of the
array on which it was first characterised. Run again on the 1.45 pF array (model of
commit 3ddcda5, with the supply stretch and the 39-device mux) it scaled the drawn units
once more and read the chosen candidate 1 dB low, 16.53 against 17.58 dBm at tt. The
script now reads the drawn unit from the bank's schematic (``--capbank``, default
``design/txpa_capbank.sch``) and scales from it, with tests of the reading and of its
failures.

The corrected sweep (``signoff sim signoff/txpa.toml model`` at tt, ss_hot and ss_cold at
commit 3ddcda5, the script at 12566f0) reads the 1.45 pF choice at 15.10 dBm at worst,
117.4 mW at tt, 22.8% at Fc/3 and 32.61% with all cells at 2Fc/3 at ss_hot, below the
33% target. Eight candidates meet every model target. The 1.3 pF unit with a 5.24 nH
primary resonant at the MIM's high corner and a 2.58 nH secondary (u1.3_r16_lp0.9, the
same 16 ohm at Fc, ctune 3.909 pF) gives 15.04 dBm at ss_cold, 116.2 mW at tt, 23.1% at
Fc/3 and 33.48% with all cells at 2Fc/3 at ss_hot, 0.87 points more than 1.45 pF for
0.06 dB less peak output, and its primaries carry 9.6 mA rms at Fc/3 with all cells at
Fc/3 against 10.7 mA. The units were redrawn at 1.3 pF (17.91 um halves); the array
passes DRC and LVS, is 265.96 by 64.79 um, and gives 11.30 dBm at ss_hot against
array_pout's 9.23 dBm (``signoff run signoff/txpa_array.toml`` at commit 0c4a433). The
planted MIM fault now draws its half 17.01 um square.

On the transistors (``signoff run signoff/txpa.toml`` at commit 0c4a433, extracted array)
the 1.3 pF units give 15.26 dBm at ss_cold (15.32 with 1.45 pF), 123.9 mW at tt (125.1),
41.3% at peak at worst (41.5) and 22.95% at Fc/3 at ss_hot (22.70), and swing_fc3 fell from
0.277 to 0.231 V. The sweep run again on the 1.3 pF array reads the choice at 33.47% with all
cells at 2Fc/3 at ss_hot, so the model's 2Fc/3 target is met (``model/README.md``).

The extraction did not repeat, and turnon_wake followed it
----------------------------------------------------------
Magic sums a net's capacitance in an order that follows the process's addresses, so two
extractions of the same GDS differ in the last printed digit of a few capacitances
(84.25192 against 84.25193 fF on one plate). Six extractions of one GDS here gave six
different raw netlists, and the same extraction run with address randomisation off
(``setarch -R``) repeated only while the environment stayed the same. The wake-up run's
turn-on follows those digits: turnon_wake read 0.2854, 0.2856, 0.2929 and 0.3032 V at ss_cold in four clean-clone CI
runs of the circuits of commit c37d949 (c37d949 on eight and on two cores, de883da, and
6851983 on two cores), so the last run failed the 0.3 V row with nothing changed in the
design. ``layout/merge_fingers.py`` now writes each wiring capacitance to four
significant digits (0.05% at most), and the six extractions above give one netlist. With
it the wake-up bench reads 0.2856 V at ss_cold (``signoff sim signoff/txpa.toml wake
--corner ss_cold`` on the tree of commit 6bc790e). The row passes, but by less than
the spread that a change of one part in ten million in a few capacitances makes; the
turn-on ramp of row turnon_peak is the fix that would give it margin.
