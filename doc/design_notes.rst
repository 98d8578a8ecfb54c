.. ============================================================================
.. design_notes.rst  Design failures met, with cause and fix
.. ============================================================================

============
Design notes
============

Each note gives a failure met while building the stage, its cause and its fix.
Figures come from the schematic with estimated wire loads unless a note says
otherwise, and name the run that made them.

1. Circuits
===========

1.1 Tap switches wired with gate and source exchanged
-----------------------------------------------------

The first drive test of rdac with its select drivers (plain ngspice, tt) left
X at 1.0 V and drew 6.5 mA. The transmission gates had been written as drain,
tap, gate line, bulk, so every gate line drove a tap. The instances were
rewritten in drain, gate, source, bulk order, after which the same test put X
on its tap with 27 uA of supply current.

1.2 Boosted gate line cut off before it reached VDD
---------------------------------------------------

In the same test the selected NMOS gate line reached only 0.88 V at tt and
never crossed VDD/2 at ff_hot. The shared plate line rose 50 ps after the line
started to charge, which turned off the precharge path early. The plate line
now follows BOOST through four long-channel inverters (0.5 ns), and the
precharge devices are 6 um. The selected line then reaches 1.37 V at tt,
1.27 V at ss_cold and 1.46 V at ff_hot, below the 1.6 V terminal limit.

1.3 Top plates opened after the samplers
----------------------------------------

In the first whole-stage runs PH1E_B, which drives 2 x 48 um reset PMOS and
their dummies, rose 336 ps after PH1S_B, so X floated while the top plates were
still held and took their charge injection. The PH1E driver was made a
tapered chain with a 16 um final PMOS, and the sampler phase was given a
longer chain with one long-channel stage. The top-plate gate now turns off
35 ps (tt), 44 ps (ss_cold) and 34 ps (ff_hot) before the sampler gate, at
half the supply. The reset switch adds its own lead of 70 to 86 ps, because
the summing node follows its RC after the gate turns off; the sine bench
prints the driver part as aperture_ps.

1.4 Offset of the open-loop OTA stored on Cf
--------------------------------------------

With the top plates held at VREFP in PH1 and only a gate shorting the outputs,
the open-loop OTA drove its offset times its gain into the short, and Cf kept
that voltage (about 190 mV per mV of offset at ss_cold). The first stage is now
reset in PH1 (its fold nodes shorted by a PMOS and its outputs by a
transmission gate), which brings this to 0.45 mV per mV at ss_cold. The stage
offset before calibration is 6.4 mV at 3 sigma (tt, 20 seeds, residue bench).

1.5 Comparator kickback on the floating X
-----------------------------------------

A four-input StrongArm with neutralizing devices alone moved X_p - X_n by
148 mV and its common mode by 170 mV when the strobe rose, because the input
pairs' channel charge depends on the input; neutralization changed this by
about 4%, since both drain nodes fall together. Threshold errors exceeded
120 mV. Two additions bring the thresholds back: devices with their gate on
each input and their source and drain on STROBE return half of the pairs'
channel charge, and each reference input is fed through 10 kOhm onto a local
64 fF capacitor, so it sees its own kickback as X does. The threshold error
without mismatch is now at most 2.3 mV (comparator bench, tt). X is still
moved by up to 140 mV after the decision; see 3.1.

1.6 Comparator integration nodes above 1.6 V
--------------------------------------------

At ff_hot the pairs pushed channel charge into their drain nodes as the tail
fell, and those nodes reached 1.69 V. 30 fF on each brings the peak to 1.51 V.

1.7 Common-mode loop with too little gain or too much lag
---------------------------------------------------------

A switched-capacitor CMFB on the output PMOS loads alone gave a common-mode
loop gain of about 2. The CMFB now sets the first-stage tail through an
inverting PMOS, so the loop runs through both stages. Bias lines that carried
common mode through Cgd, and a tail-gate pole near 450 MHz, were fixed by
decoupling the bias lines and doubling the control branch current. The
common-mode margin is 69 degrees at tt (stability bench).

1.8 Wider threshold spread at the ends of the ladder
----------------------------------------------------

Over 30 mismatch samples at tt (comparator bench, schematic) the threshold
error has a sigma of about 4 mV for the middle comparators and about 6 mV for
comparators 1, 2, 14 and 15, and the worst is 18.2 mV. Sample 1 gives 24.4 mV
at ss_cold on comparator 1, over the project's 20 mV budget, though within
the specification's 25 mV. At the ends of the ladder one input device on each
side of the StrongArm has its gate near 0.38 V, which is near its threshold at
ss_cold, so most likely only half of the input difference is sensed and every
other device's mismatch is referred to the input with a gain near 2. This was
not yet confirmed from the operating point. Larger input devices alone would
also load X. With the held inputs they no longer do, and comparators 1, 2, 14
and 15 now have doubled input pairs (sections 1.10 to 1.12).

1.9 Tap gate over its share of the source resistance
-----------------------------------------------------

With the lift that the select bank measures (1.11, 1.14 and 1.09 times VDD at
tt, ss_cold and ff_hot, sizing/selects.py), one transmission gate is 212 Ohm
at mid-ladder and 231 Ohm at its worst tap (0.65 V) at ss_cold
(sizing/rdac.py). With the ladder's 280 Ohm the sum is 511 Ohm, 2% over the
500 Ohm start value of the plan. A larger lift capacitor would lower it, and
ff_hot leaves 0.16 V to the 1.6 V limit for that. It is not changed yet,
because X settling misses for the larger cause in section 3.1.

1.10 X settling held back by the comparators
--------------------------------------------

The first cut's X settled to 4.9 mV at decision + 6 ns (section 3.1), because
the fifteen comparators sat on X and their 30 reference branches on the taps,
and both took their kick back from the ladder after the decision. The
comparators now decide on held copies: each samples X and its two taps onto its
own input gates through four equal switches while the hold line is high, and
the switches open before the strobe, so nothing that the comparators do reaches
X or the ladder. The same change removed 0.6 to 1 pF from X. With the ladder
and gates of 1.11 and 1.14 the settle bench then gave at most 0.11 mV at
ss_cold (design run of the settle bench, schematic with the extracted rdac,
reltol 1e-5, before the in-range cases of section 3.12 were added).

1.11 A shared comparator bus pushed the end thresholds outwards
---------------------------------------------------------------

The plan's first form of the held inputs put all fifteen comparators' X inputs
on one bus a side, joined to X by one gate. The threshold bench gave, without
mismatch, -42.6, -35.0, +34.5 and +42.2 mV on comparators 1, 2, 14 and 15 at
tt and -70 mV at ss_cold. With the other fourteen comparators' strobes held
low, comparator 15's threshold moved back by 42 mV, so the cause was the other
comparators' decisions, which kick the shared bus before a comparator near its
threshold has decided. Each comparator now has its own hold switches on X, of
the same size as its reference switches, so its four held nodes are alike and
no other comparator reaches them. Without mismatch the worst error is then
4.2 mV at tt, ss_cold and ff_hot (threshold bench, schematic).

1.12 Hold switch charge on a floating X
---------------------------------------

In that design the hold switches opened after the samplers, while X floated.
Their charge then moved X and, through the switches still turning off, the
held copies, but not the references on their stiff taps. The thresholds came
out 0.75 to 1% larger than the tap differences, 3 to 4.3 mV at the ends
(threshold bench without mismatch, tt, ss_cold and ff_hot). The hold line now
falls between the top plates and the samplers, so X is still held to the input
while the hold switches open, and the linear part vanished: the worst error
without mismatch is 1.4 mV at tt (threshold bench, schematic). A bulk on X,
which the first form used to avoid body effect, also coupled the held node to
X through the junction; the bulks now sit on the supplies.

1.13 Substrate NMOS in the tap gates
------------------------------------

The first cut put each tap's NMOS in an isolated p-well on its tap. The
layout sign-off cannot extract or compare an isolated p-well, and each one put
about 150 fF on its tap (kit model, tt). The NMOS now sits in the substrate, so
it has body effect: a 24 um / 48 um gate is 156 Ohm at its worst tap at
ss_cold with the gate at 1.2 VDD (sizing/rdac.py). The select lift capacitor
went from 14 to 30 fF for that level (sizing/selects.py: 1.15, 1.20 and 1.11
times VDD at tt, ss_cold and ff_hot), and the ladder from 1 kOhm to 400 Ohm, so
the worst source at X is 270 Ohm at ss_cold (rdac bench, extracted).

1.14 Calibration level 1 mV off on the extracted rdac
-----------------------------------------------------

With the extracted rdac the calibration conversions came out 0.6 mV,
input-referred, from the sampled ones, and the residue error at tt was
0.86 mV. X sat 1.0 mV off its level at PH1E's fall in a calibration
conversion and not in a sampled one. The controller cleared the calibration
gate levels with PH1, so the calibration gates switched off as the top plates
opened, and their gate lines kicked X through the extracted wiring. The
controller now keeps the levels until PH2 rises and the drivers time the gates
two stages behind PH1H, so the gates open after the top plates. The schematic
rdac, without the wiring, had not shown it.

1.15 Dummies on the held copies of X
------------------------------------

A comparator's four hold switches are equal and open together, so their
channel charge lands alike on the held copies of X and on the held
references, and it cancels in the difference that the comparator compares.
Half-size dummy switches on the two held copies of X, driven by the opposite
line, put charge on two of the four nodes only. The worst threshold error
without mismatch rose from 1.4 to 5.2 mV at tt (threshold bench, schematic),
so the dummies were removed.

1.16 Boot capacitor bottom plate below ground at turn-on
---------------------------------------------------------

At ff, 1.32 V and -10 C (stress bench, a crossed corner of make crossings)
the sampler's xpon saw 1.6005 V from gate to source, over the 1.6 V terminal
limit. When PH1S rises, xtop joins the boot capacitor to the switch gate
before xin has joined the bottom plate to the input, so the 30 fF of gate is
charged from the capacitor alone and both plates drop. The bottom plate went
to -0.30 V while PH1S stood at 1.31 V. A 2 um NMOS (xpre) now joins the bottom
plate to the input whenever PH1S is high, so the plate starts from the input
level. The worst pair is then 1.568 V at that corner and 1.549 V at ff_hot,
against 1.5645 V before (stress bench, schematic with the extracted rdac).

1.17 End comparators over the project's budget at tt
----------------------------------------------------

With the held inputs and the doubled end pairs, the 30 mismatch samples at tt
give 20.33 mV worst (sample 23, comparator 15) and 19.31 mV next (sample 12,
comparator 2), over the project's 20 mV budget and within the
specification's 25 mV (comparator bench, CI run of commit a9eccde, schematic
with the extracted rdac). The three samples at each of ss_cold and ff_hot give
at most 14.03 mV, so the doubled pairs did mend the corner case of section
1.8. In sample 23 the other end leans outwards too (comparator 1 at
-15.1 mV), and without mismatch the end thresholds lie 2.5 to 5.8 mV
outside their tap differences at the crossed corners ("Basrel at the crossed
corners", section 2.4): an outward shift of a few millivolts adds to the
mismatch at the ends. At tt without mismatch the shift is 4.81 mV at
comparator 1 and 4.34 mV at comparator 15, about 1.1% of the threshold
(comparator bench, commit d9d5c7f), against 1.4 mV worst when section 1.12
was written. Three runs at tt without mismatch, each on a copy of the tree
at commit d9d5c7f with one change (schematic with the extracted rdac unless
said), point at the hold line's timing: with the schematic rdac in
place of the extracted one the worst is 5.06 mV, without the sampler's xpre
4.46 mV, and with the hold line's two-stage driver of before commit 7f9c392
(which made the hold fall about 35 to 100 ps later, to take the copies nearer the
charge on Cs) 1.10 mV. The later hold brings back the linear part of section
1.12. On the same copy with the two-stage driver, the 30 mismatch samples at
tt give 15.94 mV worst (comparator bench), and the sine run at tt gives a
code distance of 33.08 mV, a held lag of 1.85 mV, a hold lead of 34 ps and a
phase gap of 245 ps (sine bench), against 32.51 mV, 2.44 mV, 103 ps and
174 ps with the four-stage driver. So the earlier hold is no worse at tt on
the figures that the later one was meant to improve. It was not carried into
the product in this revision: the calibration gates are timed from the hold
line (section 1.14), and the change needs a whole sign-off run at every
corner, which did not fit. The row stays in the pending list with its
figure.

2. Controller
=============

2.1 Two selects at once in the gate netlist
-------------------------------------------

The first controller latched the thermometer and enabled the select on the same
comparator edge. In RTL this never showed, but the same testbench on the Yosys
gate netlist found two or four select bits set at once at the enable instant.
The select is now a monotonic decode of the dual-rail comparator outputs
(majority correction on each rail, then a step detector), gated by
all-done or the timeout, so no gate delay can set two selects. A latch holds
only the undecided flags from the timeout on. The gate-level run with unit
delays is part of the controller test.

2.2 Half-tick setup at 480 MHz
------------------------------

A trial mapping in sg13g2 cells at the slow corner failed half-tick setup by
0.23 ns (old RTL) and 0.65 ns (first revision), because the tick decode with a
fanout of about 18 sat on those paths. The falling-edge decodes are now
registered on the rising edge before them, and the select is its own module;
the trial mapping then meets all three library corners.

2.3 Icarus cosimulation drops bits above 32
-------------------------------------------

ngspice's Icarus shim keeps each port in one 32-bit word. A probe with a 40-bit
input vector lost bits 32 and above. The wrapper therefore has two input
vectors (control and comparators) and one output vector; Verilator lists the
narrower vector first as well.

2.4 A second output vector for PH1H
-----------------------------------

PH1H made the controller's 33rd output, over the 32 bits that the Icarus shim
keeps in one port. The wrapper now has two output vectors, the clocked outputs
and the selects.

2.5 Icarus reports known outputs as unknown
-------------------------------------------

With PH1H added, the reset test reported every output as unknown, though each
was 0 when printed alone. Icarus 13 returns 1 from $isunknown on some known
concatenations (seen with widths of 10 and 49 bits). The test now uses a
reduction XOR, which is x for any x or z bit.

2.6 Select delay from a timed mapping
-------------------------------------

The select path's delays in the benches now come from sizing/controller_timing.py,
which maps the controller to the kit's cells and times it in OpenSTA. A comparator
rail reaches SEL in 1.65 ns in the slow library (1.08 V, 125 C); the same cells in
ngspice at ss, 1.08 V and -10 C were 3% slower. From the last decision to the
tap gate at half the supply the settle bench shows 1.26 ns at tt and 1.94 ns at
ss_cold, against the plan's 1.0 ns; sections 3.9 and 3.10 give how X settles
with it.

3. System
=========

3.1 X settling after the decision
---------------------------------

The settle bench (tt, schematic, reltol 1e-5) gives 4.9 mV at decision + 6 ns
against the 0.25 mV row, at mid-ladder; at the ladder ends the error is
0.5 mV. The comparators leave X 40 to 125 mV below its tap when they decide
(section 1.5), so the step at X is mostly common mode, and the common mode of
the summing nodes and of the ladder taps then settles with a time constant of
about 2 ns. Isolating the references through 3.3 kOhm instead of 10 kOhm
brought the figure only to 4.1 mV, so the reference recovery is not the main
part. The linear model of X, the summing node and the OTA (sizing/rdac.py)
predicts 0.45 mV for a 47 mV differential step with 500 Ohm at ss_cold, 4.5 ns
after the gate turns on, and 0.19 mV with 300 Ohm, so the differential part
alone is also near the row. Sections 1.10 and 3.10 give the fix and the
figures that followed.

3.2 Whole-stage simulation cost
-------------------------------

The first whole-stage run took 57 s a conversion. Three causes were found.
ngspice lowers trtol from 7 to 1 whenever XSPICE devices are present, which
roughly doubles the timepoints; the decks set xtrtol back to 7. A trapezoid
clock put a breakpoint on every edge; the clock is now a sine squared by the
controller's input bridge. And the print step limited the largest step to
20 ps; the decks now allow 400 ps. With reltol 1e-3 a conversion now takes
about 9 s at tt. The settle bench keeps reltol 1e-5 and vntol 0.1 uV. The
residue bench first ran at reltol 1e-4 and now runs at 1e-3, after one
sample at tt gave 0.159 mV with 1e-4 and 0.153 mV with 1e-3 (schematic).

3.3 Operating point of the whole stage
--------------------------------------

At ss_cold the operating point failed, because X, the summing nodes and the
CMFB control node float at DC while the controller is in reset. The decks add
10 GOhm from every node to ground (rshunt), which leaves time constants above
a millisecond. The CMFB still starts from an arbitrary level and needs about
eight conversions to settle. The stage decks other than start-up now start
the control node and the refresh capacitors at their settled levels (a
per-corner table), and run two warm-up conversions.

3.4 First comparator cycle after the operating point
----------------------------------------------------

In the first version of the comparator bench, comparator 1 read 24 mV of
threshold error while the rest read under 2.3 mV (tt, no mismatch). It was
tested in the first cycle after the operating point, before the CMFB had
settled, so the summing node and hence the floating X behaved differently. The
bench now runs six cycles at zero input first, and starts later runs from the
control level the first run settled to.

3.5 Comparator bench cost and a stopped run
--------------------------------------------

In the first whole sign-off run (schematic, 66 comparator samples) two
samples stopped with 'timestep too small' at the diode between the sampler's
isolated p-well and its deep n-well, under the trapezoidal rule, and the
comparator bench took about two thirds of the 104 minutes. A timepoint of
this deck costs about 40 ms, against the 4 ms the plan assumed, and a probe
cycle takes about 120 timepoints, most of them at the clock edges. Gear's
method runs through the stopped case but takes about a fifth more
timepoints, so a run is repeated with Gear's method only where the
trapezoidal rule stops, and the bench prints how often (gear_runs). The search
now starts from a 24 mV bracket and halves it four times (1.5 mV), since the
threshold sigma is about 5 mV (435 thresholds at tt), and the runs that widen
a bracket probe only the widened comparators. The input now changes with
PH1's rise instead of adding an edge of its own. A sample then takes about
5 minutes, and the whole .ci/run on a fresh clone took 85 minutes (commit
66a42bc) and 83 minutes (commit e470d31), with the 66 comparator samples
using 56% of the CPU time.

3.6 Power read twice
--------------------

The power deck first measured its averages with .meas lines, and also ran its
control section, so ngspice ran the transient twice. The averages are now
taken by measure.power from the one transient's raw file.

3.7 Cosimulation image rebuilt during a run
-------------------------------------------

The controller testbench script first rebuilt build/rtl/basrel_ctrl.vvp,
which the stage benches load through d_cosim, while those benches ran in
parallel under signoff. The image is built once by make rtl, and the script
only reads it.

3.8 Extracted rdac with one transistor a finger
-----------------------------------------------

Magic extracts every finger as its own device, so the extracted rdac held 648
PSP instances where the schematic has 76, and device evaluation is most of a
stage run's cost. layout/merge_fingers.py writes the netlist that the stage
benches simulate: fingers that share gate, bulk, length, model and channel
terminals become one device with their widths and junctions summed, and every
wiring capacitor is kept. signoff checks that this netlist matches the
schematic and holds Magic's capacitance.

3.9 rdac wiring resistance
--------------------------

Sign-off extracts rdac for capacitance only. One resistance extraction of the
same layout (signoff extract with parasitics rc, run once outside CI) gave tap
levels within 0.15 mV of the capacitance extraction at tt, varying linearly
from +0.15 mV at tap 1 to -0.15 mV at tap 15, which is about 0.13 Ohm of metal
at each end of the ladder and none between segments. The ends' metal shortens
the span between the ladder's own ends by 0.33 mV of 455 mV, which the
calibration's gain takes up for the middle of the range and which leaves at
most 0.3 mV at codes 0 and 15 where the span is sensed at the ports.

3.10 X settling with the held inputs, model against bench
---------------------------------------------------------

sizing/rdac.py models X, its tap, the summing node and the OTA as a linear
integrator. It takes the capacitance on X from an AC run with everything but Cs
attached (900 fF at ss_cold, of which about 250 fF is the extracted wiring),
the source from the gate and ladder sweeps (156 plus 118 Ohm at tap 9 at
ss_cold), the OTA from the stability bench (2.6 GHz from its gain at 10 MHz)
and the time from the last decision to the gate from the settle bench
(1.26, 1.94 and 0.87 ns at tt, ss_cold and ff_hot). For a 56 mV step it
predicts 0.027, 0.138 and 0.015 mV at decision + 6 ns. The settle bench
gives 0.085, 0.101 and 0.081 mV (commit eea2ebd, schematic with the extracted
rdac): more than the model at tt and ff_hot and less at ss_cold. The bench
judges the largest distance from decision + 6 ns until 0.5 ns before PH2
falls over fourteen cases, in-range residues with the OTA in the loop among
them (section 3.12), so ringing and the tap's own movement count; the model
judges one 56 mV step at decision + 6 ns and has no second pole in the OTA.

3.11 Controller image cannot be reset
-------------------------------------

The residue and settle decks first read the ladder span from an operating
point and reset the circuit before the transient. The Icarus image under
d_cosim then refused to restart ('This VVP simulation has already run and can
not be reused') and the controller's outputs were lost. The span now comes
from a per-corner table (benches/start_state.inc) that sizing/rdac.py prints,
and the residue measurement checks the inputs against the span it measures.

3.12 Settle cases that saturate the amplifier
---------------------------------------------

Forced steps of at least 56 mV a side, as first added, leave residues of about
1 V, so the OTA saturates and X settles as a plain RC, which is easier than
the in-range case. The settle bench keeps them and adds four forced codes on a
sampled input that leave the residue at +/-0.45 V, at mid-ladder and at both
ends. It also judges each side by its largest distance from the tap from
decision + 6 ns until 0.5 ns before PH2 falls, so ringing after the 6 ns
counts. The settled tap is read 0.5 ns before PH2 falls: 20 ps before the
edge, the falling PH2 had already moved the tap by 0.35 mV at tt.

3.13 Stability bench with the real source of X
----------------------------------------------

With X driven through the rdac gate and ladder, and the phases from the
drivers, the operating point of the amplifying state failed at ss_cold,
because the open switches left the sampler, the bus and X without a DC path.
The bench now gives X a 1 TOhm path to the input in the transient and 10 MOhm
in the operating point, and 1 TOhm from every node to ground, which moves the
summing node by under 1 mV against the transient. In ngspice's control
language '<' and '>' in a let statement redirect input and output, so the
bench compares with lt and gt.

3.14 Channel charge compensation kept
-------------------------------------

Without the comparators' channel-charge compensation devices, which would
have saved 60 of the stage's 843 transistors, the threshold bench gave 5.9 mV
worst without mismatch at tt against 1.4 mV with them, mostly at the ends.
They stay.

3.15 Stability bench operating point at ss, 1.08 V and 85 C
-----------------------------------------------------------

At that crossed corner the transient's operating point failed (gmin and
source stepping, then 'timestep too small' at the sampler's deep n-well
diode), because the transient started with the 1 TOhm paths of section 3.13
on nodes that every open switch leaves floating. The transient now starts
with the 10 MOhm paths of the first operating point and raises them to
1 TOhm half a tick in, while the samplers hold X to the input. The margins at
tt moved by under 0.2 degrees (66.28 and 69.36 degrees for the differential
and common-mode loops, stability bench, schematic with the extracted rdac),
and at the crossed corner they are 71.0 and 71.8 degrees.

3.16 Held error read on the wrong comparator
--------------------------------------------

The sine bench first compared, in every conversion, the held inputs of the
comparator whose threshold lay nearest the input with X and the taps at
PH1E's fall. Away from its threshold a comparator's held copy of X carries
switch charge that its held references match, so that error said little
about any decision. The bench now reports comparator 8's held copy of X,
where the hold line falls, against X where PH1E falls, in the conversions
within half a threshold step of comparator 8's threshold, where the input
moves fastest: 2.53 mV at tt and 2.89 mV at 30 MS/s (sine bench, commit
2706356, schematic with the extracted rdac). That is the input's slope over
the 100 ps from PH1E's fall to the hold line's. The comparator bench, with DC
inputs, cannot see this lag, and the sine run's code distance includes it.

3.17 Series probes on one X pair
--------------------------------

The comparator bench searches the fifteen thresholds one after another on one
shared input, which takes 35 to 52 probe cycles a sample. A faster mode,
built as an option of the bench in commit a81a1b6 and not kept, keeps
everything on the one X pair and puts each comparator behind
two ideal sources of its own, xp + e/2 and xn - e/2, so every cycle advances
all fifteen searches. It did not reproduce the thresholds, so the shared
input stays.

The check compared the two modes comparator by comparator on the schematic
with the extracted rdac, at the bench's reltol of 2e-3, with X sampled at 0 in
the series mode. The table gives the largest shift of a threshold and the cost
of a sample in user and system time. Without mismatch this is the whole
signoff sim run, of which the tool itself takes about 0.1 minute, and with
mismatch it is the bench and ngspice alone.

==========================  ===========  ==============  ==============
Case                        Worst shift  Probe cycles    CPU minutes
                                         shared, series  shared, series
==========================  ===========  ==============  ==============
tt, no mismatch             3.4 mV       37, 6           4.8, 1.2
ss_cold, no mismatch        0.6 mV       38, 6           5.1, 1.3
ff_hot, no mismatch         3.1 mV       35, 6           4.1, 1.3
tt, mismatch sample 1       3.0 mV       51, 9           6.5, 1.6
tt, mismatch sample 2       1.7 mV       52, 7           6.7, 1.4
==========================  ===========  ==============  ==============

The shifts are mostly outwards and grow towards the ends of the ladder. They
are not numerical: with reltol 1e-4 in both modes the shift at tt without
mismatch was still up to 2.1 mV, while the shared mode itself moved by at most
1.3 mV between the two tolerances.

The cause is the other comparators' hold switches. Their channel charge
reaches X as the hold line falls and depends on the level that each one
holds. With one shared input they all hold the input under test, while in the
series mode each holds its own probe. Comparator 13 was searched alone in the
series mode at ff_hot, on the same netlist, with the others held at fixed
inputs. With every other comparator at comparator 13's input, its threshold
came back to 283.9 mV against 283.7 mV with the shared input. With each of
them 50 mV past its own threshold, on the side it decides with the shared
input, it stayed at 286.3 mV against 286.7 mV in the series mode, so the other
comparators' decisions do not matter. The level of X
hardly matters: sampling X at 290 mV in place of 0 moved fourteen thresholds
by at most 0.23 mV at tt, though comparator 8 moved by 3.3 mV, which is not
explained. Sampling X at the median of the active probes gave the same
thresholds as at 0 within 2 uV at ff_hot. Putting all of e on the positive
side took comparator 1's held input down to 0.2 V, below the range of its
input pair, and the search failed. One X pair carries one sum of hold switch
charge a cycle, so no choice of level gives every comparator the sum it has
at its own threshold.

3.18 Groups of comparators on their own X pairs
-----------------------------------------------

An earlier cut of the comparator bench's cost gave each of five groups of
comparators its own samplers and X pair, so that five searches advanced in
every cycle (commit b479bb8, kept as the bench's groups option with one group
as the default). A sample then took 13 or 14 probe cycles in place of 51 or
52, but the thresholds moved outwards by up to 2.4 mV against those on one X
pair (tt, mismatch samples 1 and 2), and by 2.1, 1.1 and 2.6 mV without
mismatch at tt, ss_cold and ff_hot, beyond the bench's 1 mV resolution. A
comparator's copy of X depends on all that loads X as the hold line falls
(top plates, tap gates and the other comparators' hold switches), and a
group's X pair lacks most of it.

3.19 Settle bench input stepping inside the judged window
---------------------------------------------------------

After the window of section 3.12 was added, the settle bench gave 0.72, 0.81
and 0.70 mV at tt, ss_cold and ff_hot (settle bench, commit 4d2b381, schematic
with the extracted rdac), although X sat within a few microvolts of its tap
4 ns after the decision. The cases change their input at tick 12, inside the
window, and a 40 ps step of up to 0.5 V a side couples through the open
samplers into X, which the ladder then pulls back within a nanosecond. The
largest errors followed the cases whose successor stepped furthest. A band
limited input moves several hundred times slower, and the sine run covers it.
The settle cases now step their input half a tick into their own PH1, so the
judged window holds only the settling after the decision.

3.20 Sign-off time over its ceiling
-----------------------------------

The whole .ci/run took 100 minutes (6025 s) on eight cores on a fresh clone
of commit a9eccde, against a 60-minute ceiling and a 30-minute aim; an
earlier run, of commit 2706356, was stopped at CI's 120 minutes. On this
machine one comparator sample alone takes 4.5 minutes (about 54 probe cycles
of about 130 timepoints and 600 Newton iterations each), a conversion of the whole stage about 11 s of one core
alone, and eight runs at once each run about 1.2 times slower. The rows fix
the runs: 66 comparator samples, which take half of the CPU time, four sine
runs of 102 conversions, twelve residue runs of 39 conversions and four
settle runs at reltol 1e-5 (the README's CPU table gives each bench). The
sine run at 30 MS/s starts only after the 30 MS/s comparator samples, 73
minutes in, and the run ends about 27 minutes after it starts.

Three attempts on the comparator bench are recorded. Five groups of
comparators on their own X pairs (section 3.18, commit b479bb8) needed 13 or
14 probe cycles in place of 51 or 52 but moved thresholds by up to 2.4 mV.
Series probes on the one X pair (section 3.17, commit a81a1b6) cut the CPU
time of a sample to a quarter but moved thresholds by up to 3.4 mV. Looser
tolerances are spent: the deck runs at reltol 2e-3, where the thresholds lie
within 1.5 mV of those at 1e-4, and in the stage decks the trapezoidal rule,
a larger chgtol or a larger xtrtol moved residues by 0.05 to 0.4 mV on the
first cut. The OTA and the select bank are already left out of the
comparator deck. A cycle's timepoints sit at its three edges (PH1's rise,
the hold line's and samplers' fall, and the decisions), and every probe
needs all of them, so the remaining cut would be fewer devices on X as the
hold line falls, which is what moved the thresholds in the first two
attempts. The ceiling stays missed and stands in the pending list.
