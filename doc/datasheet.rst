.. ============================================================================
.. datasheet.rst  Basrel first pipeline stage
.. ============================================================================

=================================
Basrel first stage, IHP SG13G2
=================================

1. Description
==============

Basrel is the first stage of a 10-bit, 20 MS/s pipelined ADC. It samples a
differential input at 0.6 V common mode, whose full scale is plus or minus the
ladder span (section 2), with bootstrapped switches, resolves a 4-bit code with
one bit of redundancy in fifteen StrongArm comparators, and returns the residue
amplified by 8 to the back end.

The DAC is a precharged resistor ladder. Node X, the bottom plate of the
sampling capacitor Cs, holds the sampled input when the sampler opens. When the
controller closes one transmission gate on each side of X, the ladder only
settles the distance from the input to the selected tap, which is at most one
segment plus the comparator error. The same 16-segment rppd ladder feeds the
comparators' references and the DAC, so a threshold and the DAC level of the
code it decides come from the same taps. The MDAC has one Cs (8 x 62.5 fF) and
one Cf (62.5 fF) per side around a two-stage Miller OTA with switched-capacitor
common-mode feedback, so capacitor mismatch appears only as a gain error.

A SystemVerilog controller makes the phases from a clock at 16 times the
sample rate, detects when all comparators have decided, corrects bubbles in
the thermometer code, and enables one tap select a side. Its outputs reach the
analog blocks only through CMOS drivers.

All errors in this datasheet are given after the stage's gain and offset
calibration, input-referred, unless a table says otherwise. rdac, the ladder
with its tap and calibration gates, is drawn, and every stage bench simulates
its capacitance extraction. The other blocks are simulated from their
schematics, so each figure comes from the schematic with the extracted rdac.
The real-number model of the stage is not built yet, so no figure comes from
the model.

2. Ports
========

The top cell ``basrel`` (circuit/basrel.spice) has these ports.

==================  =========  ==============================================================
Port                Direction  Description
==================  =========  ==============================================================
INP, INN            input      Analog input at 0.6 V common mode. Full scale is plus or
                               minus the ladder span, differential: +/-0.5 V (1 Vpp) with
                               the ladder ends at 0.85 V and 0.35 V, and +/-450.6 mV to
                               +/-458.0 mV (residue.span_mv, section 6) with the references
                               through 20 Ohm each, as in section 3, where a 1 Vpp input
                               takes the end codes' residue past +/-0.5 V.
VREFP, VREFN        input      Ladder ends, 0.85 V and 0.35 V at the pins. The ladder
                               draws about 1.1 mA, so a source resistance narrows the
                               span and the full scale with it.
IBIAS               input      Bias current, 20 uA into the cell
CLK                 input      Clock at 16 x fs
RST_N               input      Reset, active low
CAL                 input      Calibration mode
CAL_CODE[3:0]       input      DAC code forced in calibration mode
CAL_LEVEL[2:0]      input      Calibration level applied by the on-chip gates at taps 7 to 9
OUTP, OUTN          output     Residue, 0.6 V common mode, +/-0.5 V differential range
CODE[3:0]           output     Stage code, registered when PH2 falls
VDD, VSS            supply     1.08 to 1.32 V
==================  =========  ==============================================================

3. Operating conditions
=======================

The stage is verified at three corners, with mismatch where matching matters.

=========  =======  =======  ======  =====================================
Corner     Process  VDD (V)  T (C)   Passives
=========  =======  =======  ======  =====================================
tt         tt       1.20     27      typical
ss_cold    ss       1.08     -10     worst case (res, cap)
ff_hot     ff       1.32     85      best case (res, cap)
=========  =======  =======  ======  =====================================

The benches drive the input through 50 Ohm per side and the references through
20 Ohm each. The clock is a digital source at 16 times the sample rate on the
controller's input, so its edges reach the controller on time. Each output
carries 0.4 pF (cap_cmim), the back end's load, at all times.

4. Timing
=========

One conversion takes 16 ticks of CLK (3.125 ns at 20 MS/s). The tap select is
self-timed from the comparators' dual-rail outputs.

============  ======================================================================
Tick          Event
============  ======================================================================
0             PH1, PH1E and PH1H rise, X tracks the input, top plates and OTA are
              reset, each comparator copies X and its two taps
7             PH1E falls and freezes the charge on Cs, the hold line falls 75 to
              162 ps later, and the samplers open at least 174 ps after that
7.5           PH2 and STROBE rise
decision      SEL and BOOST are enabled when all 15 comparators are done
9             timeout, undecided comparators read as 0
15.5          PH2 falls, the back end samples the residue, CODE[3:0] is registered
============  ======================================================================

5. Calibration
==============

In calibration mode the controller forces CAL_CODE onto the tap selects, and
CAL_LEVEL closes on-chip gates that put tap differences of 0 and of one and
two segments of the span either way of mid-scale onto X during PH1, so no
comparator decides and no external source is needed. The levels are
+/-31.25 mV and +/-62.5 mV only with the ladder ends at 0.85 V and 0.35 V at
the pins, and they shrink with the span.
One gain and one offset are fitted by least squares to the five residues. Each
conversion is then corrected as Vdac(code) + (residue - offset) / gain, with
Vdac uniform between the measured ends of the ladder, so ladder
non-uniformity stays an error. Full scale is the measured span between tap 0
and tap 16, and every residue and threshold error is referred to it.

6. Performance
==============

.. include:: results.rst

A row measured only at some corners says n/a at the others. "No figure" means
that no bench printed the figure, and the row stands in the pending list with
its reason. The stretch rows at 30 MS/s are printed and gate nothing.

7. Plots
========

The plots are drawn by doc/plots.py from the same run as section 6. The
residue over the sine run, at each corner, stays within the back end's
range of +/-500 mV.

.. image:: residue_sine.png

The static error after calibration, at the 32 clocked DC inputs of the
residue bench, for every mismatch sample and corner:

.. image:: static_error.png

The threshold errors of all comparators over the 30 mismatch samples at tt:

.. image:: thresholds.png

The rdac layout below is the drawn cell as ``layout/rdac.py`` writes it
(``make layout-picture``), not a simulation. The rppd ladder runs along the
top with a dummy segment at each end. Each tap has its own switch column under
its joint, with the xp switches and the xp line above the tap's n-well tie and
the xn switches and the xn line below it, drawn as mirror images.

.. image:: rdac_layout.png

8. Open items
=============

The list ``signoff/pending`` holds every row not met yet and every part not
built yet, each with its reason. At the run named in section 6 these were:

- The project's comparator budget (comparator_threshold_tight, 20 mV) is
  missed by 0.33 mV: 20.33 mV in one of the 30 mismatch samples at tt, on end
  comparator 15, and 19.31 mV in another, on comparator 2. The locked row
  (25 mV) is met with the same samples, and the extreme corners' three
  samples each give at most 14.03 mV. The errors of the end comparators lean
  outwards, as they do without mismatch at tt (4.8 mV at comparator 1) and
  at the crossed corners ("Basrel at the crossed corners", section 2.4); the
  shift came with the later hold line (design notes, section 1.17).
- The real-number model, with SNDR, SFDR and model agreement, the
  self-checking controller bench around it, the controller's OpenROAD flow,
  and the two planted faults that need them (one that moves a figure of the
  model, one in the logic) are not built yet.
- The whole CI run takes 100 minutes on eight cores, over the 60-minute
  ceiling (design notes, section 3.20).

Every other row of section 6 is met at every corner where it applies, on the
schematic with the extracted rdac, and rdac's own rows on its extraction.
