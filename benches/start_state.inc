* ==============================================================================
* start_state.inc  Per-corner ladder span and settled MDAC levels
* ==============================================================================
* Only .param vdd tells the corners apart in a deck, so it picks the column:
* ss_cold below 1.14 V, ff_hot above 1.26 V and tt between.

* Ladder span with 20 Ohm references, as sizing/rdac.py prints it, for inputs
* placed at fractions of a segment. The residue measure checks the placement
* against the span it measures.
*                            ss_cold   tt       ff_hot
.param ladder_span    = {vdd < 1.14 ? 0.4581 : vdd > 1.26 ? 0.4503 : 0.4546}

* From the operating point, with the controller in reset and every switch
* open, the CMFB control node and refresh capacitors start anywhere, and the
* common-mode loop then takes four to eight conversions to settle. A run may
* start them instead at the levels they hold at the start of a conversion
* once settled (settle run, schematic with the extracted rdac, tt, ss_cold and
* ff_hot), so that two warm-up conversions suffice.
*                            ss_cold   tt       ff_hot
.param ctrl_start     = {vdd < 1.14 ? 0.3436 : vdd > 1.26 ? 0.6854 : 0.5068}
.param refresh_a      = {vdd < 1.14 ? 0.4768 : vdd > 1.26 ? 0.4338 : 0.4643}
.param refresh_b      = {vdd < 1.14 ? 0.2151 : vdd > 1.26 ? 0.5027 : 0.3608}
