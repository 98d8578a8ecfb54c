# Basrel

Basrel is the first stage of a 10-bit, 20 MS/s pipelined ADC in IHP SG13G2. It
samples a 1 Vpp differential input at 0.6 V common mode (the full scale with
the ladder ends at 0.85 V and 0.35 V at the pins, narrower through a reference
source resistance) with bootstrapped switches, resolves a 4-bit code with one
bit of redundancy in fifteen StrongArm comparators, and returns the residue
amplified by 8. Its DAC is a precharged resistor ladder: node X, the bottom
plate of the sampling capacitor, holds the sampled input, so when one
transmission gate a side closes, the ladder only settles the difference
between the input and its tap. Calibration fits one gain and one offset from
five levels that the ladder itself applies (CAL_LEVEL), so errors are stated
in units of the stage's own span.

```
            PH1S (boot)       X_p/X_n                 PH2
 INP/INN ──[bootstrap]──●──────────┬──||── Cs ──┬──||── Cf ──┐
                        │          │            └──[ OTA + SC CMFB ]──┴── OUTP/OUTN ──> back end
                        │   [32 tap gates, 6 cal gates]
                        │          │ boosted selects
                        └─>[15 comparators]<── taps 1-15 ──[ rppd ladder 16 x 62.5 Ohm ]── VREFP/VREFN
                                   │ dual-rail                           ▲ tap 8 = VCM
                                   ▼                                     │
                           [ controller (SystemVerilog) ] ── phases, strobe, selects ──> [ CMOS drivers ]
```

## Results

<!-- RESULTS: written by doc/results.py -->
Worst value of each row at each corner, from the whole signoff run of .ci/run on a fresh clone of commit a9eccde (2026-12-21, schematic with the extracted rdac), with the status that signoff gave each, written by `doc/results.py`.

| Row | Limit | tt | ss_cold | ff_hot | Status | Worst at | Source |
|---|---|---|---|---|---|---|---|
| residue_error | at most 0.49 mV | 0.2843 | 0.4273 | 0.2473 | met | ss_cold sample 1 | schematic, 3 samples |
| x_settle | at most 0.25 mV | 0.08511 | 0.1007 | 0.08131 | met | ss_cold | schematic |
| comparator_threshold | at most 25 mV | 20.33 | n/a | n/a | met | tt sample 23 | schematic, 30 samples |
| sine_codes_typical | at most 62.5 mV | 32.51 | n/a | n/a | met | tt | schematic |
| sine_range_typical | at most 500 mV | 263.9 | n/a | n/a | met | tt | schematic |
| sine_codes | at most 62.5 mV | 32.51 | 33.3 | 34.6 | met | ff_hot | schematic |
| sine_range | at most 500 mV | 263.9 | 259.6 | 261.4 | met | tt | schematic |
| ota_phase_margin | at least 60 deg | 66.28 | 68.75 | 65.49 | met | ff_hot | schematic |
| cm_loop_margin | at least 60 deg | 69.36 | 69.96 | 69.49 | met | tt | schematic |
| startup | at most 20 cycles | 4 | 5 | 4 | met | ss_cold | schematic |
| power | at most 4.5 mW | 2.768 | n/a | n/a | met | tt | schematic |
| sndr | at least 56 dB | no figure | no figure | no figure | pending, no figure |  | none |
| model_agreement | at most 4 mV | no figure | no figure | no figure | pending, no figure |  | none |
| logic_bench | at most 0 checks | no figure | n/a | n/a | pending, no figure |  | none |
| logic_reset | at most 0 outputs | 0 | n/a | n/a | met | tt | Icarus, RTL and gate netlist |
| flow_routing | at most 0 violations | no figure | n/a | n/a | pending, no figure |  | none |
| flow_setup_slow | at least 0 ns | no figure | n/a | n/a | pending, no figure |  | none |
| flow_hold_slow | at least 0 ns | no figure | n/a | n/a | pending, no figure |  | none |
| flow_setup_fast | at least 0 ns | no figure | n/a | n/a | pending, no figure |  | none |
| flow_hold_fast | at least 0 ns | no figure | n/a | n/a | pending, no figure |  | none |
| sfdr | at least 70 dB | no figure | no figure | no figure | stretch, no figure |  | none |
| residue_error_30msps | at most 0.49 mV | 0.2979 | n/a | n/a | stretch, met | tt fs_msps=30 sample 1 | schematic, 3 samples |
| x_settle_30msps | at most 0.25 mV | 0.08328 | n/a | n/a | stretch, met | tt fs_msps=30 | schematic |
| comparator_threshold_30msps | at most 25 mV | 20.11 | n/a | n/a | stretch, met | tt fs_msps=30 sample 23 | schematic, 30 samples |
| sine_codes_30msps | at most 62.5 mV | 31.81 | n/a | n/a | stretch, met | tt fs_msps=30 | schematic |
| sine_range_30msps | at most 500 mV | 254.5 | n/a | n/a | stretch, met | tt fs_msps=30 | schematic |
| power_30msps | at most 4.5 mW | 2.874 | n/a | n/a | stretch, met | tt fs_msps=30 | schematic |
| terminal_voltage | at most 1.6 V | 1.456 | 1.386 | 1.549 | met | ff_hot | schematic |
| comparator_threshold_tight | at most 20 mV | 20.33 | n/a | n/a | missed | tt sample 23 | schematic, 30 samples |
| comparator_threshold_corners | at most 20 mV | n/a | 14.03 | 13.24 | met | ss_cold sample 1 | schematic, 3 samples |
| phase_order | at least 100 ps | 174.2 | 174.8 | 182.5 | met | tt | schematic |
| stage_offset | at most 7.5 mV | 3.048 | 2.328 | 3.261 | met | ff_hot sample 2 | schematic, 3 samples |
| terminal_voltage_ff_cold | at most 1.6 V | n/a | n/a | 1.568 | met | ff_hot temp=-10 | schematic |
| ota_phase_margin_ss_hot | at least 60 deg | n/a | 71.03 | n/a | met | ss_cold temp=85 | schematic |
<!-- /RESULTS -->

rdac, the ladder with its tap and calibration gates, is drawn
(`layout/rdac.py`), and every stage bench and the comparator bench simulate
its capacitance extraction, with the parallel fingers of each transistor
merged; `signoff/rdac.toml` judges its DRC, LVS and its own rows on the
extraction. The other blocks are simulated from their schematics, so each
stage figure above comes from the schematic with the extracted rdac, and
x_settle is met there at every corner. The project's own comparator budget
(comparator_threshold_tight, 20 mV) is missed by 0.33 mV in one of the 30
mismatch samples at tt, on end comparator 15, while the locked 25 mV row is
met; it stands in `signoff/pending` with its figure. The real-number model is not built
yet, so no figure comes from the model. The power row counts the supply and
the ladder current; the controller's own power is not in it until its flow
reports it. Errors are input-referred and given after the stage's gain and
offset calibration. The datasheet (`doc/datasheet.rst`) adds the side
figures, the redundancy budget at each corner and the plots, and
`doc/crossings.rst` gives each block's shortest bench at the five crossed
corners (`make crossings`).

`signoff` judges the project, and only `SIGNOFF PASS`, the last line of a
`signoff run`, means signed off. While rows and parts stand in
`signoff/pending`, each with its reason, a run ends in `SIGNOFF OPEN` at best.

## Use

`make` builds what the benches need and runs the sine bench at the typical
corner (`signoff sim`), printing its figures. `make test` is what CI runs: it
builds everything from source, then, side by side, runs the unit tests of the
measurement code, checks that they fail on each one-line slip of
`tests/cases/measure_slips.txt` (`make slips`, which applies every slip to a
copy of the tree), runs the controller testbench and runs `signoff run` whole
on each configuration in `signoff/`, printing each one's output once it ends,
and then prints the pending list. `.ci/run` installs the Python packages
into `build/venv` and calls `make test`. After a whole run,
`python3 doc/results.py build/signoff/basrel/spec "RUN NAME"` rewrites the
results and CPU tables and `doc/results.rst`, and `python3 doc/plots.py` redraws
the datasheet's plots (it needs matplotlib). `make layout` draws rdac into
`build/gds/rdac.gds`, and `make layout-picture` also redraws
`doc/rdac_layout.png`. `make crossings`, outside CI, runs each block's
shortest bench at the crossed corners into `build/crossings/`.

The project needs these tools, which this machine provides:

| Tool | Used for |
|---|---|
| `signoff` | the project's sign-off, which judges every row of `signoff/basrel.limits.toml` |
| ngspice 45 with XSPICE and d_cosim | every bench; the controller runs in it under Icarus |
| Icarus Verilog 13 | the controller's testbench and its cosimulation image |
| Yosys with read_slang | the controller's gate-level test |
| KLayout 0.30 | the rdac layout script, with the kit's PCells, and its picture |
| IHP SG13G2 kit under `$PDK_ROOT` | device models (sg13_lv MOS, rppd, cap_cmim, isolbox) |
| Python 3 with NumPy and pytest | measurement code and its tests; matplotlib only for `doc/plots.py` |

## CPU time

<!-- CPU: written by doc/results.py -->
Elapsed minutes of each run in the whole signoff run of .ci/run on a fresh clone of commit a9eccde (2026-12-21, schematic with the extracted rdac), written by `doc/results.py`.

| Bench | Runs | Median | Longest | Sum |
|---|---|---|---|---|
| comparator | 66 | 5.0 | 6.4 | 332 |
| logic | 1 | 0.0 | 0.0 | 0 |
| power | 2 | 3.3 | 3.3 | 7 |
| residue | 12 | 9.9 | 10.5 | 118 |
| settle | 4 | 15.2 | 15.6 | 61 |
| sine | 4 | 28.0 | 28.1 | 107 |
| stability | 4 | 3.7 | 4.5 | 15 |
| startup | 3 | 7.7 | 7.7 | 23 |
| stress | 4 | 1.1 | 1.1 | 4 |
<!-- /CPU -->

Each run is one single-threaded ngspice process (or the controller's Icarus
runs for logic), and signoff runs eight at once on eight cores. A run's
elapsed time is taken from the first to the last file written in its folder,
so it is the CPU time of a run that shares the machine with seven others: one
comparator sample alone took 4.5 minutes (sample 1 at tt, same netlist), and
eight at once run about 1.2 times slower each. The runs above add up to 667
minutes; the three runs of the planted OTA fault, after them, took 3 minutes
of wall time.

The whole `.ci/run` of that run, on a fresh clone with an empty HOME, took
100 minutes (6025 s) on eight cores: under the 120 minutes that CI allows,
and over both the 60-minute ceiling and the 30 minutes aimed at. The
comparator bench takes half of the CPU time: 66 mismatch samples (30 at tt,
30 at 30 MS/s for the stretch row, 3 at each extreme corner), each of about
54 probe cycles of the whole sub-ADC and MDAC front end at about 130
timepoints a cycle. The sine runs set the end of the run: the one at 30 MS/s
starts only after the 30 MS/s comparator samples, 73 minutes in, and takes
about 27 minutes. A conversion of the whole stage costs about 11 s of one
core alone (a four-conversion power deck at tt: about 300 timepoints a
conversion at 3.5 Newton iterations each, 83% of the time in loading the
device models), so the four 102-conversion sine runs, twelve 39-conversion
residue runs and four settle runs at reltol 1e-5 cost what they cost. The
design notes (section 3.20) record the three attempts to bring the
comparator bench down and why the 60 minutes stay out of reach; the
pending list names the ceiling.

## Folders

| Folder | Contents |
|---|---|
| `circuit/` | one block a file, hand-written SPICE with a reason beside each device |
| `sizing/` | gm/ID tables from kit sweeps and one sizing script a block |
| `rtl/` | the conversion controller and its cosimulation wrapper |
| `benches/` | ngspice decks, the stage harness, the controller's d_cosim view and the stimulus generator |
| `measure/` | measurement code that the benches call |
| `signoff/` | the configuration, the locked limits and the pending list |
| `tests/` | tests of the measurement code (`tests/`), the controller testbench (`tests/rtl/`) |
| `doc/` | datasheet, design review, design notes and plots |
