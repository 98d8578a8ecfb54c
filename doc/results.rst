.. Written by doc/results.py from the whole signoff run of .ci/run on a fresh clone of commit a9eccde (2026-12-21, schematic with the extracted rdac).

The rows below are the worst value at each corner, from the whole signoff run of .ci/run on a fresh clone of commit a9eccde (2026-12-21, schematic with the extracted rdac), with the status that signoff gave each.

============================  ====================  =========  =========  =========  ==================  =======================  ============================
Row                           Limit                 tt         ss_cold    ff_hot     Status              Worst at                 Source
============================  ====================  =========  =========  =========  ==================  =======================  ============================
residue_error                 at most 0.49 mV       0.2843     0.4273     0.2473     met                 ss_cold sample 1         schematic, 3 samples
x_settle                      at most 0.25 mV       0.08511    0.1007     0.08131    met                 ss_cold                  schematic
comparator_threshold          at most 25 mV         20.33      n/a        n/a        met                 tt sample 23             schematic, 30 samples
sine_codes_typical            at most 62.5 mV       32.51      n/a        n/a        met                 tt                       schematic
sine_range_typical            at most 500 mV        263.9      n/a        n/a        met                 tt                       schematic
sine_codes                    at most 62.5 mV       32.51      33.3       34.6       met                 ff_hot                   schematic
sine_range                    at most 500 mV        263.9      259.6      261.4      met                 tt                       schematic
ota_phase_margin              at least 60 deg       66.28      68.75      65.49      met                 ff_hot                   schematic
cm_loop_margin                at least 60 deg       69.36      69.96      69.49      met                 tt                       schematic
startup                       at most 20 cycles     4          5          4          met                 ss_cold                  schematic
power                         at most 4.5 mW        2.768      n/a        n/a        met                 tt                       schematic
sndr                          at least 56 dB        no figure  no figure  no figure  pending, no figure  ..                       none
model_agreement               at most 4 mV          no figure  no figure  no figure  pending, no figure  ..                       none
logic_bench                   at most 0 checks      no figure  n/a        n/a        pending, no figure  ..                       none
logic_reset                   at most 0 outputs     0          n/a        n/a        met                 tt                       Icarus, RTL and gate netlist
flow_routing                  at most 0 violations  no figure  n/a        n/a        pending, no figure  ..                       none
flow_setup_slow               at least 0 ns         no figure  n/a        n/a        pending, no figure  ..                       none
flow_hold_slow                at least 0 ns         no figure  n/a        n/a        pending, no figure  ..                       none
flow_setup_fast               at least 0 ns         no figure  n/a        n/a        pending, no figure  ..                       none
flow_hold_fast                at least 0 ns         no figure  n/a        n/a        pending, no figure  ..                       none
sfdr                          at least 70 dB        no figure  no figure  no figure  stretch, no figure  ..                       none
residue_error_30msps          at most 0.49 mV       0.2979     n/a        n/a        stretch, met        tt fs_msps=30 sample 1   schematic, 3 samples
x_settle_30msps               at most 0.25 mV       0.08328    n/a        n/a        stretch, met        tt fs_msps=30            schematic
comparator_threshold_30msps   at most 25 mV         20.11      n/a        n/a        stretch, met        tt fs_msps=30 sample 23  schematic, 30 samples
sine_codes_30msps             at most 62.5 mV       31.81      n/a        n/a        stretch, met        tt fs_msps=30            schematic
sine_range_30msps             at most 500 mV        254.5      n/a        n/a        stretch, met        tt fs_msps=30            schematic
power_30msps                  at most 4.5 mW        2.874      n/a        n/a        stretch, met        tt fs_msps=30            schematic
terminal_voltage              at most 1.6 V         1.456      1.386      1.549      met                 ff_hot                   schematic
comparator_threshold_tight    at most 20 mV         20.33      n/a        n/a        missed              tt sample 23             schematic, 30 samples
comparator_threshold_corners  at most 20 mV         n/a        14.03      13.24      met                 ss_cold sample 1         schematic, 3 samples
phase_order                   at least 100 ps       174.2      174.8      182.5      met                 tt                       schematic
stage_offset                  at most 7.5 mV        3.048      2.328      3.261      met                 ff_hot sample 2          schematic, 3 samples
terminal_voltage_ff_cold      at most 1.6 V         n/a        n/a        1.568      met                 ff_hot temp=-10          schematic
ota_phase_margin_ss_hot       at least 60 deg       n/a        71.03      n/a        met                 ss_cold temp=85          schematic
============================  ====================  =========  =========  =========  ==================  =======================  ============================

The same runs print these figures beside the rows, as ranges over the mismatch samples.

========================  ====================================================  ================  ================  ================
Figure                    Meaning                                               tt                ss_cold           ff_hot
========================  ====================================================  ================  ================  ================
residue.offset_mv         stage offset before calibration, input-referred (mV)  0.04606 to 3.048  0.6644 to 2.328   0.403 to 3.261
residue.gain_error_pct    span against 0.5 V (%)                                -9.081 to -9.079  -8.391 to -8.389  -9.871 to -9.869
residue.span_mv           measured ladder span (mV)                             454.6             458 to 458.1      450.6 to 450.7
residue.mdac_gain         fitted MDAC gain                                      7.946 to 7.98     7.95 to 8.007     7.937 to 7.971
sine.aperture_ps          top-plate gate lead on the sampler gate (ps)          281               345               260
sine.bus_lag_mv           bus at PH1H's fall against X at PH1E's fall (mV)      no figure         no figure         no figure
startup.residue_error_mv  settled residue against the ideal stage's (mV)        0.1802            -0.1823           -0.2688
power.supply_mw           VDD power (mW)                                        1.404             not run           not run
power.ladder_mw           ladder current times VDD (mW)                         1.364             not run           not run
comparator.resolution_mv  final bisection bracket (mV)                          0.95 to 0.9635    0.95              0.95
comparator.undecided      undecided comparator reads                            0                 0                 0
comparator.gear_runs      runs repeated with Gear's method                      no figure         no figure         no figure
========================  ====================================================  ================  ================  ================

The redundancy of 31.25 mV, input-referred, is used at each corner as follows (mV).

===================================================  =====  =======  ======
Error                                                tt     ss_cold  ff_hot
===================================================  =====  =======  ======
Comparator offset and kickback, worst sample         20.33  14.03    13.24
OTA offset and charge injection, worst sample        3.05   2.33     3.26
Aperture at the largest input slope                  7.59   9.32     7.02
Comparator noise, 3 sigma (estimate, not simulated)  1.00   1.00     1.00
Spare of 31.25 mV                                    -0.71  4.57     6.73
===================================================  =====  =======  ======
