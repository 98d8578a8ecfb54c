.. ============================================================================
.. design_review.rst  Review of the Basrel plan and its revision
.. ============================================================================

=============
Design review
=============

1. First review
===============

The plan was reviewed before any design work by reviewers who had only the
specification and the plan. They worked concrete cases by hand and with small
linear models and Monte Carlo scripts, without circuit simulation. The table
below gives each fault they showed, how the plan was fixed, and the test or run
that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 30 20

   * - ID
     - Severity
     - Failing case
     - Fix or reason for none
     - Covered by
   * - DR1
     - serious
     - X at ss_cold after a 28 mV mid-ladder step, with 770 to 960 Ohm of
       source and a 550 MHz OTA, is 1 to 2.4 mV from its tap at decision + 6 ns,
       because the ladder keeps charging Cs until the OTA returns the top plate.
     - Cs of 0.5 pF, OTA unity gain above 1.5 GHz, gate, ladder and reference
       under 500 Ohm at ss_cold. The linear model of X is kept beside the bench
       result in the design notes.
     - Row x_settle (settle bench, whole MDAC with its OTA); design notes,
       section on X settling
   * - DR2
     - serious
     - 20 Ohm reference sources shorten the span, so correction with nominal
       DAC levels leaves 10.6 mV of error at codes 0 and 15.
     - Full scale is the measured span between tap 0 and tap 16; DAC levels are
       uniform between them; thresholds are judged against tap differences.
     - Rows residue_error and comparator_threshold; test of the calibration
       with a span 2% short (tests/test_calibration.py)
   * - DR3
     - serious
     - Latched comparator outputs do not change on a repeated code, so every
       select waits for the timeout.
     - Dual-rail return-to-zero comparator outputs; select enabled when all 15
       are done or at tick 9, held until PH2 falls, zero in reset.
     - Controller test cases (repeated code, late comparator, timeout, reset);
       residue bench
   * - DR4
     - serious
     - The CPU budget was over its own total and the comparator search was
       underestimated.
     - CPU time of each bench is measured and recorded.
     - README results table; CI log
   * - DR5
     - serious
     - An OTA input pair of 3 um2 gives 11 mV of stage offset at 3 sigma and
       breaks the redundancy sum.
     - Input pair sized for 1.3 mV sigma (6 mV at the stage input, 3 sigma);
       comparator target 15 mV; top plates reset to VREFP with an NMOS pair.
     - Project row stage_offset (residue bench, mismatch, every corner); sine rows
   * - DR6
     - moderate
     - A slower PH1E lead at ss_cold takes the spare out of the redundancy budget.
     - Lead of 60 ps at tt and at most 90 ps at ss_cold; 5.25 mV spare.
     - Rows sine_codes and sine_range; the sine bench prints aperture_ps
   * - DR7
     - moderate
     - A boost of VDD + 0.3 V puts 1.62 V on the tap gates; the bootstrapped
       gate reaches 2.17 V against a grounded bulk.
     - Tap gates boosted by a ratio, never above 1.6 V; sampler in an isolbox
       with its bulk on its source.
     - Project row terminal_voltage (stress bench, every MOS terminal pair)
   * - DR8
     - moderate
     - With switches held in PH2 the summing and CMFB nodes have no DC path.
     - Bench-only 1 TOhm paths to levels from a transient; the operating point
       is printed beside the transient's.
     - Stability bench
   * - DR9
     - moderate
     - Three calibration levels sit exactly on comparator thresholds.
     - In calibration the controller forces the code.
     - Residue bench; controller test calibration cases
   * - DR10
     - minor
     - The SNDR budget summed to 0.451 mV rms, 0.9 dB of margin.
     - Restated at 0.43 mV rms (57.4 dB).
     - Row sndr (model, not built yet)

2. Second review
================

A second set of cases was found by reading the plan and the specification,
without simulation. Each was checked against the design as it stands.

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 30 20

   * - ID
     - Severity
     - Failing case
     - Fix or reason for none
     - Covered by
   * - S1
     - serious
     - A comparator error of 24 mV passes the 25 mV row, but with the rest of
       the budget (11 mV) the total of 35 mV exceeds the 31.25 mV redundancy;
       the sine rows have no mismatch and cannot show it.
     - Project rows with mismatch at every corner: comparator threshold error
       at most 20 mV, and stage offset before calibration at most 7.5 mV (the
       OTA's 6 mV and charge injection's 1.5 mV of the budget).
     - Project rows comparator_threshold_tight, comparator_threshold_corners
       and stage_offset. One sample at ss_cold gives 24.4 mV, so the corner
       row stands in the pending list (design notes, section 1.8).
   * - S2
     - serious
     - Calibration inputs applied from outside are not tap differences when the
       references droop, so the fitted gain is 2% high and leaves 1.2 mV of
       error at segment edges.
     - Calibration levels are made on chip: CAL_LEVEL selects taps 7, 8 or 9
       onto X_p and X_n during PH1 with the samplers off, so calibration is in
       units of the stage's own ladder.
     - Residue bench (calibrated through CAL_LEVEL); controller test
   * - S3
     - moderate
     - A comparator bench that holds X with the source hides kickback that
       stays on the floating X in the stage.
     - Every bisection step runs PH1E, PH1 and STROBE with Cs, Cf, the
       top-plate switches and the OTA attached, so X floats at the strobe.
     - Comparator bench
   * - S4
     - moderate
     - X measured against the live tap sees only the drop across the gate, and
       a 2 kOhm ladder alone uses the 500 Ohm budget.
     - x_error_mv is X minus the settled level of its tap; the ladder is
       1 kOhm (260 Ohm at mid-ladder), leaving about 214 Ohm for the gate.
       The gate measures 231 Ohm at ss_cold (sizing/rdac.py), so the sum is
       511 Ohm, 2% over.
     - Row x_settle (settle bench), pending for the larger cause in the
       design notes, section 3.1

3. Review of the revised plan
=============================

The revision (on-chip calibration levels, a 1 kOhm ladder, tap switches with
their bulks on the tap, X judged against the settled tap, the comparator bench
with X floating, and the MDAC reset scheme) was reviewed by a reviewer who had
only the specification and the revised plan, with hand calculation and small
numpy models.

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 30 20

   * - ID
     - Severity
     - Failing case
     - Fix or reason for none
     - Covered by
   * - R1
     - serious
     - With the top plates held at VREFP and only a gate shorting the outputs,
       the open-loop OTA drives its offset times its gain into the short, and
       Cf keeps that voltage: 180 mV at the output (22 mV at the input) for a
       300 Ohm short and a 3 sigma offset.
     - The OTA's first stage is reset in PH1 (fold nodes and first-stage
       outputs shorted), so the open-loop gain into the output short falls to
       0.45 per mV of offset at ss_cold. Switching Cf's output plate to tap 8
       was the reviewer's alternative; it was not needed.
     - Project row stage_offset; residue bench
   * - R2
     - moderate
     - The comparator bench costs 6 to 12 times its plan when every bisection
       step is a whole conversion.
     - The 15 thresholds are searched together: each of 4 bisection runs holds
       15 short strobe cycles, one a threshold, with bench-made phases, and a
       bracket left at its edge is widened and searched again in short runs
       that probe only those comparators. A sample still takes about 5 minutes,
       because a timepoint costs about ten times the plan's figure (design
       notes, section 3.5); the README records the CPU time.
     - Comparator bench; CPU times in the README
   * - R3
     - minor
     - The worst single-ended step at X is 47 mV (DAC common mode plus the
       full redundancy), not 31 mV.
     - The linear model of X is evaluated at 47 mV; the bench takes the
       largest steps that the comparators make. The bench shows a larger
       common-mode step from comparator kickback (design notes, X settling).
     - Design notes, section on X settling
   * - R4
     - minor
     - At 500 uA the references drop 10 mV at each end, so the span is
       0.48 V; a full-scale input then leaves 13 mV of redundancy at the end
       codes.
     - Full scale is stated as the ladder span in the datasheet; the sine run
       at -1 dBFS stays clear of it.
     - Datasheet; sine rows
   * - R5
     - minor
     - At 0.11% sigma a segment, the worst DAC INL is 0.25 mV at 3 sigma,
       over its 0.2 mV share.
     - Segments enlarged to 368 um2 (0.08% sigma).
     - Row residue_error (mismatch samples)
   * - R6
     - minor
     - Calibration levels on thresholds 7, 8 and 9 leave those comparators
       undecided, so the conversion waits for the timeout.
     - In calibration the comparators are not strobed and the select is
       enabled as PH2 rises.
     - Controller test calibration cases
   * - R7
     - minor
     - CAL_LEVEL 5 to 7 were undefined and a loose decode could short taps 7
       and 9 through X.
     - Levels 5 to 7 act as level 2; at most one calibration gate a side.
     - Controller test calibration cases

The reviewer also suspected that the tap switches' junctions, with the bulks on
the taps, are forward biased when X is far from a tap. A simulation of one
switch at ff_hot gave 5.5 nA for the NMOS at 0.47 V and 76 nA for the PMOS at
0.50 V of forward bias (schematic, ff, 85 C). With about 200 Ohm in the gate
this is under 20 uV at X, and while X floats before the decision it drifts
under 0.3 mV, so the bulks stay on the taps.

4. Review of the revision after the first cut
=============================================

The first cut missed X settling by a factor of 20, and the plan was revised
(held comparator inputs). One reviewer who had no part in the revision got the
specification, the whole plan and the first review, and worked concrete cases
by hand and with small linear models, without circuit simulation. Section 5
records how the built design departs from two of the fixes below.

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 30 20

   * - ID
     - Severity
     - Failing case
     - Fix or reason for none
     - Covered by
   * - DR11
     - serious
     - The revision budgeted X with Cs grounded. With the OTA in the loop
       (beta 0.07, 1.5 GHz), 500 Ohm, 1.1 pF, a 56 mV step and 1.9 ns from
       the decision to the gate, X is still 0.82 mV off at decision + 6 ns.
     - X budgeted with the OTA loop. As built: 270 Ohm at ss_cold, an OTA
       whose gain at 10 MHz gives 2.6 GHz, 0.92 pF on X besides Cs, and
       1.9 ns from the last decision to the gate (section 5, DR17 and C2).
     - Row x_settle at every corner on the extracted rdac; the model's
       figure beside the bench's in the design notes
   * - DR12
     - serious
     - A bus held through a 1.3 kOhm gate differs from the charge on Cs by 10
       to 19 mV at the zero crossing of the sine.
     - As built there is no bus: each comparator copies X through its own
       switch of 0.18 ns at ss_cold, while the samplers still hold X, within
       100 ps of the top plates opening.
     - Sine bench prints held_lag_mv (comparator 8's copy against X at
       PH1E's fall) and hold_lead_ps; row phase_order
   * - DR13
     - serious
     - In calibration the comparators were not strobed, so a forced-code
       settle case had no decision to count from.
     - Calibration strobes the comparators, and the forced code waits for
       all 15 or the timeout.
     - Settle bench forced-code cases; controller test (calibration with a
       late and with a stuck comparator)
   * - DR14
     - serious
     - A PMOS pair for the low end kicks its held reference the other way.
     - Every pair stays NMOS; comparators 1, 2, 14 and 15 have doubled pairs.
     - Rows comparator_threshold, comparator_threshold_tight and
       comparator_threshold_corners
   * - DR15
     - moderate
     - Held references of about 44 fF have 1.42 mV of kT/C at 3 sigma.
     - Noise line raised to 2.5 mV. As built each held node is about 65 fF a
       unit.
     - Redundancy budget in the datasheet
   * - DR16
     - moderate
     - With 66 comparator samples the 30-minute aim is out of reach.
     - Stated as missed; the comparator bench is cut to a few probe cycles a
       comparator, in one process a sample.
     - README CPU table and the CI log

5. Review of the built revision
===============================

The built revision departs from the plan in a few points: a 400 Ohm ladder
with substrate NMOS tap gates, a select path of about 1.9 ns at ss_cold in
place of 1.0 ns, a forced-code mode on a sampled input (CAL_LEVEL 7), a start
state for the common-mode loop, and, after the first round of this review,
per-comparator hold switches in place of the plan's shared bus. Two reviewers
who had no part in it got the specification, the plan and a list of these
changes, and worked cases by hand and with small numpy models, without circuit
simulation. The second one reviewed the per-comparator hold alone (DR29 to
DR31).

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 30 20

   * - ID
     - Severity
     - Failing case
     - Fix or reason for none
     - Covered by
   * - DR17
     - serious
     - The settle bench's forced steps of 56 mV a side put the residue at
       about 1 V, so the OTA saturates and X settles as a plain RC, which the
       row does not mean; in range no side moves more than about 45 mV. One
       instant at 6 ns also misses ringing.
     - Four forced-code cases leave the residue at +/-0.45 V, at mid-ladder
       and at both ends, beside the 56 mV cases; each side's error is its
       largest distance from the tap between decision + 6 ns and 0.5 ns
       before PH2 falls, at reltol 1e-5.
     - Row x_settle (settle bench)
   * - DR18
     - serious
     - The plan's power table with the new ladder adds to 4.56 mW.
     - No change: measured 2.75 mW at tt (1.36 mW ladder, 1.39 mW supply),
       before the controller's own power.
     - Row power
   * - DR19
     - serious
     - A capacitance-only extraction leaves out the ladder's wire
       resistance, which with 1.14 mA could add DAC error.
     - Sign-off stays capacitance-only, as the plan sets it. One resistance
       extraction of rdac gave tap levels within 0.15 mV of the capacitance
       one at tt, varying linearly from +0.15 mV at tap 1 to -0.15 mV at tap
       15: about 0.13 Ohm of metal at each end and none between segments.
     - Design notes, rdac wiring resistance
   * - DR20
     - moderate
     - The comparators see X later than Cs froze it, by the PH1E-to-PH1S gap
       and the bus lag.
     - The copies are taken while the samplers hold X to the input, 103, 162
       and 75 ps after the top plates open at tt, ss_cold and ff_hot (sine
       bench, hold_lead_ps, commit eea2ebd), so the gap to PH1S no longer
       counts. The held copy then lags X by up to 2.44 mV at tt.
     - Sine bench prints held_lag_mv and hold_lead_ps; row phase_order
   * - DR21
     - moderate
     - The OTA offset at 3 sigma times 1/(8 beta) is 6.7 mV against a 5 mV
       line, and three samples show little.
     - No change in circuit. The stage offset row stays at 7.5 mV on three
       samples at each corner; the sum of the redundancy lines with every row
       at its limit exceeds 31.25 mV, so the datasheet's budget uses measured
       figures.
     - Row stage_offset; sine rows
   * - DR22
     - moderate
     - With 20 Ohm references the 400 Ohm ladder spans 0.455 V, so a 1 Vpp
       input clips at the top codes.
     - The full scale is the measured span (plan, section 2). The datasheet's
       ports table gives the ladder current and the full scale both with the
       ladder ends at the pins and through 20 Ohm references. A larger ladder
       would cost X settling.
     - Datasheet; sine rows at -1 dBFS
   * - DR23
     - moderate
     - On a shared bus the other comparators' decisions kick a comparator
       near its threshold, most at the ends.
     - Confirmed by the bench (42.6 mV at tt without mismatch, design notes
       1.11). Each comparator now has its own hold switches.
     - Comparator rows
   * - DR24
     - moderate
     - While X floats before the select the feedback factor rises, and the
       phase margin falls.
     - Measured as a side figure: 59.2, 59.5 and 59.9 degrees at tt,
       ss_cold and ff_hot with the select off, against 66.3, 68.8 and 65.5
       with it on (stability bench, CI run of commit a9eccde), and 56.3
       degrees off at the crossed corner ff_cold_high ("Basrel at the
       crossed corners", section 2.2). The row keeps the amplifying
       configuration with the DAC connected, in which the residue forms.
     - Stability bench prints dm_margin_floating_deg
   * - DR25
     - moderate
     - A stale start state for the common-mode loop survives two warm-up
       conversions.
     - The start-up bench starts from 0 V without it; the table's figures
       name the run they come from.
     - Row startup
   * - DR26
     - minor
     - Terminal voltages are checked at ff_hot only.
     - The stress bench runs at each crossed corner in make crossings.
     - Crossings record
   * - DR27
     - minor
     - Counting residue inputs by code fails a good design.
     - They are counted by position in the span.
     - Residue measurement test
   * - DR28
     - minor
     - A race between all-done and the decode; forward-biased PMOS drains
       into low taps' wells at 85 C; isolated p-wells missing from schematics.
     - The decode is monotonic and the gate-level run with unit delays checks
       one-hot selects; the junctions are simulated in every stage bench; the
       hold switches now sit on the supplies and rdac has no isolated p-well.
     - Controller test; residue and settle rows at ff_hot
   * - DR29
     - moderate
     - The order check at half the supply does not cover calibration, PH2
       or the switch thresholds.
     - The hold now falls before the samplers open, so X is stiff at the
       hold; the row takes hold to PH1S and PH1S to the earlier of PH2 and
       STROBE with 100 ps of margin, and the calibration gates are timed two
       stages behind the hold.
     - Row phase_order; residue row (calibration)
   * - DR30
     - low
     - The end comparators take 1.1 to 1.5 mV of threshold per mV of common
       mode between held X and held references, and the sampler's charge
       reached only the X copies.
     - With the hold before the samplers open, the sampler's charge no
       longer reaches the copies; the linear threshold error seen with the
       late hold vanished (design notes 1.12).
     - Comparator rows
   * - DR31
     - low
     - The power table no longer closes.
     - As DR18.
     - Row power

6. Defects of the first cut
===========================

A review of the first cut's benches and measurement code found the defects
below. Each is repaired.

.. list-table::
   :header-rows: 1
   :widths: 34 40 26

   * - Defect
     - Repair
     - Covered by
   * - The settle bench had no step of 56 mV a side and took its start only
       from the last decision.
     - Forced-code cases at mid-ladder and both ends; the start is the earlier
       of the last decision and the tick-9 timeout.
     - Settle measurement tests
   * - The start-up bench accepted any settled residue, so a stage that never
       started or latched passed.
     - The settled code and residue must match the input's.
     - Start-up measurement tests
   * - Residue inputs sat at fractions of a 0.5 V span, so segments 1 and 14
       had one point and two points lay beyond the ladder.
     - Inputs at 1/4 and 3/4 of each segment of the corner's span; the
       measurement fails below two inputs a segment.
     - Residue measurement tests
   * - The stability bench drove X from an ideal 250 Ohm source at one residue,
       with ideal phases.
     - X through the rdac gate and ladder, phases from the drivers, residues
       of -500, 0 and +500 mV.
     - Rows ota_phase_margin and cm_loop_margin
   * - The clock reached the controller through a bridge, so PH1E's fall
       wandered by up to 231 ps.
     - A digital clock source.
     - Sine bench aperture_ps
   * - Comparator outputs carried their wire load only in one bench, and the
       power figure left out the controller without saying so.
     - Output loads in the sub-ADC; the power figure says so.
     - README and datasheet
   * - Twelve one-line slips in measure/ passed all 36 tests.
     - Tests with known answers for every measurement. Forty-six one-line
       slips of the kinds found, in every measurement module, are applied to
       a copy one at a time, and each must make a test fail; a slip that no
       test catches is listed as a miss.
     - Unit tests and the slip run (make slips)
   * - doc/results.py decided met or missed itself.
     - It takes each row's status from signoff's report.
     - Results table tests
