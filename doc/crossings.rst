.. ============================================================================
.. crossings.rst  Basrel at the crossed corners
.. ============================================================================

=================================
Basrel at the crossed corners
=================================

1. What was run
===============

CI judges the stage at tt, ss_cold and ff_hot, where process, supply,
temperature and passives move together. ``make crossings`` runs each block's
shortest bench once where they cross, from the configurations in
``crossings/``, which add these corners to those of ``signoff/``:

==============  =======  ======  ======  ==================
Corner          Process  Supply  Temp    Passives (res, cap)
==============  =======  ======  ======  ==================
ss_hot_low      ss       1.08 V  85 C    wcs
ff_hot_low      ff       1.08 V  85 C    bcs
ff_cold_high    ff       1.32 V  -10 C   bcs
ss_bcs          ss       1.08 V  -10 C   bcs
ff_wcs          ff       1.32 V  85 C    wcs
==============  =======  ======  ======  ==================

=============  ===========================  ==========================================
Block          Bench                        Netlist
=============  ===========================  ==========================================
rdac           rdac (crossings/rdac.toml)   extracted layout
OTA and CMFB   stability                    schematic, with the extracted rdac
every device   stress                       schematic, with the extracted rdac
comparators    comparator, no mismatch      schematic, with the extracted rdac
X settling     settle                       schematic, with the extracted rdac
=============  ===========================  ==========================================

The stage benches run at 20 MS/s only (``--at fs_msps=20``), since the
30 MS/s rows are stretch rows at tt. The comparator bench runs without
mismatch (``--samples 0``): thirty samples at each crossed corner would cost
more than the whole of CI. Every figure below comes from the five commands of
``make crossings``, run one after another with their own output folders, at
commit eea2ebd (the netlists and benches of that commit; the configuration
added two rows afterwards, section 3). The sample rate, mismatch and all
limits are those of the rows in ``signoff/basrel.toml`` and
``signoff/rdac.toml``.

2. Results
==========

2.1 rdac
--------

Source resistance of a tap, gate plus ladder plus reference, and the DC error
of the calibration levels (rdac bench, extracted layout):

==============  ==================  ===================
Corner          Source resistance   Level error
==============  ==================  ===================
ss_hot_low      231.8 Ohm           0.0080 mV
ff_hot_low      153.7 Ohm           0.0067 mV
ff_cold_high    134.0 Ohm           0.0001 mV
ss_bcs          251.5 Ohm           0.0001 mV
ff_wcs          154.5 Ohm           0.0045 mV
Limit           at most 300 Ohm     at most 1 mV
==============  ==================  ===================

Both rows are met at every crossed corner. The source resistance is worst at
ss with bcs passives, where the ladder is low but the tap gates are slow and
cold; it stays under the 300 Ohm of the settling plan.

2.2 OTA and common-mode loop
----------------------------

Worst phase margin of each loop over the residues -500, 0 and +500 mV, and
the side figures (stability bench, schematic with the extracted rdac):

==============  ============  ============  ========  ============
Corner          Differential  Common mode   OTA GBW   Differential
                margin        margin                  margin, X
                                                      floating
==============  ============  ============  ========  ============
ss_hot_low      71.0 deg      71.8 deg      1.92 GHz  63.1 deg
ff_hot_low      66.4 deg      70.1 deg      2.25 GHz  69.4 deg
ff_cold_high    62.6 deg      67.3 deg      3.46 GHz  56.3 deg
ss_bcs          64.4 deg      68.5 deg      2.96 GHz  57.0 deg
ff_wcs          68.9 deg      70.5 deg      2.19 GHz  62.0 deg
Limit           at least 60   at least 60   --        no row
==============  ============  ============  ========  ============

Both rows are met at every crossed corner. The margins fall as the OTA gets
faster: ff at -10 C has the highest unity gain (3.46 GHz) and the least
margin. At ff_hot_low the differential margin is lowest at zero residue
(66.4 degrees against 75.6 and 75.3 at -500 and +500 mV). The margin with X
floating on its sample, which the bench prints beside the rows (the loop
between the strobe and the select, before the tap gate closes), is under 60
degrees at ff_cold_high (56.3) and ss_bcs (57.0). No row holds that figure:
the rows judge the amplifying configuration with the DAC connected, in which
the residue forms (design review, DR24). It is recorded here and left as it
is.

2.3 Terminal voltages
---------------------

Largest voltage across any terminal pair of the 849 MOS devices over three
conversions at the input extremes (stress bench, schematic with the extracted
rdac), limit 1.6 V:

==============  ==============
Corner          Largest pair
==============  ==============
ss_hot_low      1.340 V
ff_hot_low      1.285 V
ff_cold_high    1.568 V
ss_bcs          1.372 V
ff_wcs          1.567 V
==============  ==============

2.4 Comparators
---------------

Worst threshold error of the fifteen comparators without mismatch, and the
probe cycles the search took (comparator bench, schematic with the extracted
rdac, 20 MS/s). The rows judge 30 samples with mismatch at tt (at most 25 and
20 mV) and three at ss_cold and ff_hot (at most 20 mV); these figures are the
part of that budget that is not mismatch.

==============  ==============  ============
Corner          Worst error     Probe cycles
==============  ==============  ============
ss_hot_low      6.23 mV         40
ff_hot_low      5.50 mV         38
ff_cold_high    3.00 mV         33
ss_bcs          5.34 mV         37
ff_wcs          4.80 mV         35
==============  ==============  ============

Every threshold lies outside its tap difference, by an amount that grows
towards the ends of the ladder: comparator 1 reads -5.7 mV and comparator 15
+5.3 mV at ss_hot_low, and the errors at 85 C (ss_hot_low, ff_hot_low, ff_wcs)
are about 1.4% of the threshold at the ends. At ff_cold_high the shift is about half as
large. The search starts each comparator from its mirror's shift, which
only places its first probe; the threshold is the middle of a confirmed
bracket of at most 0.95 mV. At least 13.7 mV of the 20 mV
budget is left for mismatch at every crossed corner.

2.5 X settling
--------------

Largest distance of X from its tap, from 6 ns after the last comparator
decision (or the timeout) until 0.5 ns before PH2 falls, over the settle
cases (settle bench, schematic with the extracted rdac), limit 0.25 mV:

==============  ==============
Corner          X error
==============  ==============
ss_hot_low      0.102 mV
ff_hot_low      0.035 mV
ff_cold_high    0.086 mV
ss_bcs          0.061 mV
ff_wcs          0.149 mV
==============  ==============

The row is met at every crossed corner. The largest error, 0.149 mV at ff
with wcs passives, is 0.048 mV above the worst of the CI corners (0.101 mV at
ss_cold, settle bench at commit eea2ebd, schematic with the extracted rdac),
although rdac's source resistance there (154.5 Ohm, section 2.1) is lower
than at ss_bcs. Which case sets it was not looked into.

3. Failures and what was mended
===============================

Two crossed cases failed when ``make crossings`` first ran, and both blocks
were mended before the figures of section 2 were taken:

- Stress at ff_cold_high: the sampler's xpon, an NMOS, saw 1.6005 V from
  gate to source at turn-on, over the 1.6 V limit, because the boot capacitor's
  bottom plate went to -0.30 V (design notes, section 1.16). A 2 um NMOS now
  joins the bottom plate to the input while PH1S is high, and the worst pair
  is 1.568 V there. The case is kept as the project row
  terminal_voltage_ff_cold (ff_hot's process and passives at -10 C).
- Stability at ss_hot_low: the bench's transient operating point failed,
  because it started on 1 TOhm paths on the nodes that the open switches
  leave floating (design notes, section 3.15). The transient now starts on
  10 MOhm paths and raises them to 1 TOhm half a tick in; the margins there
  are 71.0 and 71.8 degrees. The case is kept as the project row
  ota_phase_margin_ss_hot (ss_cold's process and passives at 85 C).

4. Noticed and left alone
=========================

- The stage decks pick their start state (CMFB control level and refresh
  capacitors, benches/start_state.inc) by supply alone, so ff_hot_low, at
  1.08 V, starts from ss_cold's column. The two warm-up conversions then
  begin further from the settled state than at the CI corners. The settle and
  stress figures above come from such starts.
- The comparator errors without mismatch grow in proportion to the threshold
  (section 2.4), most at 85 C, as a gain error of about 1.4% would. At tt the
  same shift came with the later hold line (design notes, section 1.17); the
  crossed corners were not run again with the earlier one.
